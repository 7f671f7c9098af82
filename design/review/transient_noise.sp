* Second review, case 1: transistors make no noise in a transient
* An inverter at ss, -20 C and 0.9 V is driven at 1 MHz from a clean source
* and from one carrying trnoise; the rms spread of its 30 rising-edge delays is
* printed for both. Only the second can be non-zero.

vdd vdd 0 0.9
vclean clean 0 pulse(0 0.9 0 20n 20n 480n 1u)
vnoisy noisy clean trnoise(2m 1n 0 0)
xpclean outc clean vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xnclean outc clean 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xpnoisy outn noisy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xnnoisy outn noisy 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
cc outc 0 5f
cn outn 0 5f

.control
tran 0.1n 32u
let clean_delay = vector(30)
let noisy_delay = vector(30)
let k = 0
while k < 30
  let edge = k + 2
  meas tran tin when v(clean)=0.45 rise=$&edge
  meas tran tc when v(outc)=0.45 fall=$&edge
  meas tran tn when v(outn)=0.45 fall=$&edge
  let clean_delay[k] = tc - tin
  let noisy_delay[k] = tn - tin
  let k = k + 1
end
let clean_rms_ps = sqrt(mean((clean_delay - mean(clean_delay))^2))*1e12
let noisy_rms_ps = sqrt(mean((noisy_delay - mean(noisy_delay))^2))*1e12
echo "clean_rms_ps = $&clean_rms_ps"
echo "noisy_rms_ps = $&noisy_rms_ps"
.endc
.end

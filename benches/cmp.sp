* pauta_cmp: delay, hysteresis, supply current and input noise

* Every quantity is measured on two copies side by side, one at 0.9 VDD and
* one at 1.1 VDD, so that the change of delay over supply comes from one run.
.param vlo={0.9*vdd} vhi={1.1*vdd}

* Bias: 25 nA at both supplies for the comparator's own rows; pauta cmptiming sets ibiaslo
* and ibiashi to the bias that the oscillator's beta multiplier gives there
.param ibias0=25n
.param ibiaslo={ibias0} ibiashi={ibias0}

* Load: 15 fF, the estimate made for the comparator's rows, about 9 fF of gate and 5 fF of
* wiring. In the oscillator out drives the pulse generator's inverter, nand and nor and the
* two charge-current switches, about 13 fF of gate at tt, 27 C (cgg from the device tables)
.param cload=15f

* Ramp at VDD x 1 MHz through VDD/2, spanning 100 mV either side. pauta cmptiming moves the
* common mode and the ramp rate to the oscillator's V_ref and I_c / C
.param vcmlo={vlo/2} vcmhi={vhi/2}
.param ratelo={vlo*1e6} ratehi={vhi*1e6}
.param span=100m
.param tramplo={2*span/ratelo} tramphi={2*span/ratehi}
.param thold=300n
.param tend={3*thold+2*tramplo}

* Supplies, references and bias
vsuplo slo 0 {vlo}
vsuphi shi 0 {vhi}
vstaticlo sslo 0 {vlo}
vstatichi sshi 0 {vhi}
vinnlo innlo 0 {vcmlo}
vinnhi innhi 0 {vcmhi}
ibiaslo biaslo 0 {ibiaslo}
ibiashi biashi 0 {ibiashi}

* Delay: ramp up, hold, ramp down
vinplo inplo 0 pwl(0 {vcmlo-span} {thold} {vcmlo-span} {thold+tramplo} {vcmlo+span}
+ {2*thold+tramplo} {vcmlo+span} {2*thold+2*tramplo} {vcmlo-span})
vinphi inphi 0 pwl(0 {vcmhi-span} {thold} {vcmhi-span} {thold+tramphi} {vcmhi+span}
+ {2*thold+tramphi} {vcmhi+span} {2*thold+2*tramphi} {vcmhi-span})
xlo slo 0 inplo innlo biaslo outlo pauta_cmp
xhi shi 0 inphi innhi biashi outhi pauta_cmp
cloadlo outlo 0 {cload}
cloadhi outhi 0 {cload}

* Trip points: the output is held, which opens the hysteresis loop, and a
* servo moves inp until the gain node n2, which rises with inp, sits at VDD/2
vheldlo0 heldlo0 0 0
vheldlo1 heldlo1 0 {vlo}
vheldhi0 heldhi0 0 0
vheldhi1 heldhi1 0 {vhi}
* The servo is a transconductor into 1 Mohm and 1 nF, so it holds still in the transient
bupl 0 upinlo i={1e-4*(vlo/2-v(xuplo.n2))}
bdnl 0 dninlo i={1e-4*(vlo/2-v(xdnlo.n2))}
buph 0 upinhi i={1e-4*(vhi/2-v(xuphi.n2))}
bdnh 0 dninhi i={1e-4*(vhi/2-v(xdnhi.n2))}
rupl upinlo innlo 1meg
rdnl dninlo innlo 1meg
ruph upinhi innhi 1meg
rdnh dninhi innhi 1meg
cupl upinlo 0 1n
cdnl dninlo 0 1n
cuph upinhi 0 1n
cdnh dninhi 0 1n
xuplo sslo 0 upinlo innlo biasuplo heldlo0 pauta_cmp
xdnlo sslo 0 dninlo innlo biasdnlo heldlo1 pauta_cmp
xuphi sshi 0 upinhi innhi biasuphi heldhi0 pauta_cmp
xdnhi sshi 0 dninhi innhi biasdnhi heldhi1 pauta_cmp
ibiasuplo biasuplo 0 {ibiaslo}
ibiasdnlo biasdnlo 0 {ibiaslo}
ibiasuphi biasuphi 0 {ibiashi}
ibiasdnhi biasdnhi 0 {ibiashi}

* Noise: output held low, inp set to the rising trip point found above
vnoiselo noiselo 0 {vcmlo} ac 1
vnoisehi noisehi 0 {vcmhi} ac 1
xnoiselo sslo 0 noiselo innlo biasnoiselo heldlo0 pauta_cmp
xnoisehi sshi 0 noisehi innhi biasnoisehi heldhi0 pauta_cmp
ibiasnoiselo biasnoiselo 0 {ibiaslo}
ibiasnoisehi biasnoisehi 0 {ibiashi}

.csparam vlo={vlo}
.csparam vcmlo={vcmlo}
.csparam vcmhi={vcmhi}
.csparam vhi={vhi}
.csparam tend={tend}
.control
* Find the trip points and the hysteresis
op
set up_lo = $&v(upinlo)
set dn_lo = $&v(dninlo)
set up_hi = $&v(upinhi)
set dn_hi = $&v(dninhi)
let hyst_lo = (v(upinlo) - v(dninlo))*1e3
let hyst_hi = (v(upinhi) - v(dninhi))*1e3
let offset_lo = ((v(upinlo) + v(dninlo))/2 - vcmlo)*1e3
let offset_hi = ((v(upinhi) + v(dninhi))/2 - vcmhi)*1e3
echo "hyst_mv = $&hyst_lo"
echo "hyst_mv = $&hyst_hi"
echo "offset_mv = $&offset_lo"
echo "offset_mv = $&offset_hi"

* Input-referred noise from 10 kHz to 10 MHz at the rising trip point
alter vnoiselo dc = $up_lo
alter vnoisehi dc = $up_hi
noise v(xnoiselo.n2) vnoiselo dec 10 10k 10meg
let noise_lo = inoise_total*1e3
echo "noise_mv = $&noise_lo"
noise v(xnoisehi.n2) vnoisehi dec 10 10k 10meg
let noise_hi = inoise_total*1e3
echo "noise_mv = $&noise_hi"

* Delay from each trip point to out at VDD/2, and the mean supply current
tran 0.2n $&tend
let half = vlo/2
meas tran tin_up_lo when v(inplo)=$up_lo rise=1
meas tran tout_up_lo when v(outlo)=half rise=1
meas tran tin_dn_lo when v(inplo)=$dn_lo fall=1
meas tran tout_dn_lo when v(outlo)=half fall=1
let half = vhi/2
meas tran tin_up_hi when v(inphi)=$up_hi rise=1
meas tran tout_up_hi when v(outhi)=half rise=1
meas tran tin_dn_hi when v(inphi)=$dn_hi fall=1
meas tran tout_dn_hi when v(outhi)=half fall=1
meas tran iavg_lo avg i(vsuplo) from=0 to=$&tend
meas tran iavg_hi avg i(vsuphi) from=0 to=$&tend
let delay_rise_lo = (tout_up_lo - tin_up_lo)*1e9
let delay_rise_hi = (tout_up_hi - tin_up_hi)*1e9
let delay_fall_lo = (tout_dn_lo - tin_dn_lo)*1e9
let delay_fall_hi = (tout_dn_hi - tin_dn_hi)*1e9
let ddelay_rise = abs(delay_rise_hi - delay_rise_lo)
let ddelay_fall = abs(delay_fall_hi - delay_fall_lo)
* Dead time of one period, a rising and a falling decision, as a share of 1 us
let dead_lo = (delay_rise_lo + delay_fall_lo)/10
let dead_hi = (delay_rise_hi + delay_fall_hi)/10
let ddead = abs(dead_hi - dead_lo)
let idd_lo = -iavg_lo*1e6
let idd_hi = -iavg_hi*1e6
echo "delay_rise_ns = $&delay_rise_lo"
echo "delay_rise_ns = $&delay_rise_hi"
echo "delay_fall_ns = $&delay_fall_lo"
echo "delay_fall_ns = $&delay_fall_hi"
echo "ddelay_rise_ns = $&ddelay_rise"
echo "ddelay_fall_ns = $&ddelay_fall"
echo "dead_pct = $&dead_lo"
echo "dead_pct = $&dead_hi"
echo "ddead_pct = $&ddead"
echo "idd_ua = $&idd_lo"
echo "idd_ua = $&idd_hi"
.endc
.end

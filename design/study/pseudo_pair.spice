* pauta_cmp input study, tail-less nfet_01v8_lvt pair

* Supply, reference and input ramp
vdd vdd 0 {vdd}
vinn inn 0 {vdd/2}
vinp inp 0 dc {vdd/2} ac 1 pwl(0 0 200n 0 1.2u {vdd} 2.2u {vdd} 3.2u 0 4u 0)
vdelay delay 0 {delay}

* Input pair with both sources on vss
xinp a inp 0 0 sky130_fd_pr__nfet_01v8_lvt w={win} l={lin}
+ ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58}
xinn b inn 0 0 sky130_fd_pr__nfet_01v8_lvt w={win} l={lin}
+ ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58}

* Mirror load
xlda a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload}
+ ad={wload*0.29} as={wload*0.29} pd={2*wload+0.58} ps={2*wload+0.58}
xldb b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l={lload}
+ ad={wload*0.29} as={wload*0.29} pd={2*wload+0.58} ps={2*wload+0.58}

* Output inverter
xon out b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
cout out 0 5f

.control
* Bias point with both inputs at VDD/2
op
let vdsin = 1000*min(v(a), v(b))
let vdsatin = 1000*@m.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let istage = 1e9*(@m.xinp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xinn.msky130_fd_pr__nfet_01v8_lvt[id])
let gm = 1e6*@m.xinp.msky130_fd_pr__nfet_01v8_lvt[gm]
let vb = 1000*v(b)
echo "vds_in_mv = $&vdsin"
echo "vdsat_in_mv = $&vdsatin"
echo "istage_na = $&istage"
echo "gm_us = $&gm"
echo "vb_mv = $&vb"

* Delay from the VDD/2 crossing of inp to that of out, skipped when the
* driver sets delay=0 for a stage that has no gain to switch the inverter
let rundelay = v(delay)
if rundelay > 0.5
  tran 0.5n 4u 0 1n
  let half = v(vdd)[0]/2
  meas tran tdrise trig v(inp) val=$&half rise=1 targ v(out) val=$&half fall=1
  meas tran tdfall trig v(inp) val=$&half fall=1 targ v(out) val=$&half rise=1
  let tdrise = 1e9*tdrise
  let tdfall = 1e9*tdfall
  echo "td_rise_ns = $&tdrise"
  echo "td_fall_ns = $&tdfall"
end

* Gain at 100 Hz and input capacitance at 1 MHz
ac lin 1 100 100
let gain = mag(v(b))
echo "gain = $&gain"
ac lin 1 1meg 1meg
let cin = 1e15*abs(imag(i(vinp)))/(2*pi*1e6)
echo "cin_ff = $&cin"
.endc
.end

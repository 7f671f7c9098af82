* pauta_osc: free-running frequency, the mean of a few periods after settling

* The supply rises over about one period, so the operating point holds no charge.
.param tnom=1u

* The mean runs from rising edge SETTLE to edge SETTLE + PERIODS, counted from the first one
* after the ramp. make study-counts puts its error against the mean from edge 30 to edge 70 at
* 0.018 % or less at three points. With the default reltol the 5 ns step moved the period by
* 0.3 % at tt, 27 C, 1.0 V and made it jitter by 0.35 % from period to period
.param settle=3 periods=4
.option reltol=1e-4

* The stop time allows for a start up to START after the ramp and for the counts at 0.7 MHz
.param start=15u
.param tstop={tnom + start + (settle+periods+1)/0.7meg}

* Load: the level shifter's input and about 5 fF of wiring
.param cload=10f

vsup vdd 0 pwl(0 0 {tnom} {vdd})
xosc vdd 0 vc out pauta_osc
cload out 0 {cload}

.csparam vdd={vdd}
.csparam tnom={tnom}
.csparam tstop={tstop}
.csparam settle={settle}
.csparam periods={periods}
.control
tran 5n $&tstop
let half = vdd/2
let last = settle + periods
meas tran tstart when v(out)=half rise=1 td=$&tnom
meas tran tfirst when v(out)=half rise=$&settle td=$&tnom
meas tran tlast when v(out)=half rise=$&last td=$&tnom
let f = periods/(tlast - tfirst)/1e6
let start = (tstart - tnom)*1e6
echo "f_mhz = $&f"
echo "t_start_us = $&start"
.endc
.end

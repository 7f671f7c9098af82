* pauta_osc: mean supply current over whole periods

* The supply rises over about one period, so the operating point holds no charge.
.param tnom=1u

* The mean runs from rising edge SETTLE to edge SETTLE + PERIODS, counted from the first one
* after the ramp. make study-counts puts its error against the mean from edge 30 to edge 70 at
* 0.23 % or less at three points, where the charge of single periods scatters by 0.8 %. With the
* default reltol the 5 ns step lowered the current by 4.8 % at tt, 27 C, 1.0 V and scattered the
* charge of single periods by 6 %
.param settle=4 periods=8
.option reltol=1e-4

* The stop time allows for a start up to START after the ramp and for the counts at 0.7 MHz
.param start=15u
.param tstop={tnom + start + (settle+periods+1)/0.7meg}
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
meas tran tfirst when v(out)=half rise=$&settle td=$&tnom
meas tran tlast when v(out)=half rise=$&last td=$&tnom
meas tran iavg avg i(vsup) from=tfirst to=tlast
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end

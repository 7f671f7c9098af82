* pauta_osc: frequency change as VDD steps through 0.9 V, 1.0 V and 1.1 V

* Each level holds for settle + periods of the slowest frequency of the row, 0.7 MHz,
* and its frequency is the mean of the periods after the first settle edges
.param tnom=1u
.param settle=3 periods=6
.param hold={(settle+periods+2)*tnom/0.7}
.param v1={0.9*vdd} v2={vdd} v3={1.1*vdd}
.param t1={tnom} t2={tnom+hold} t3={tnom+2*hold}
.param tstop={tnom+3*hold}
.param cload=10f

vsup vdd 0 pwl(0 0 {t1} {v1} {t2} {v1} {t2+10n} {v2} {t3} {v2} {t3+10n} {v3})
xosc vdd 0 vc out pauta_osc
cload out 0 {cload}

.csparam tstop={tstop}
.csparam settle={settle}
.csparam periods={periods}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam v1={v1}
.csparam v2={v2}
.csparam v3={v3}
.control
tran 5n $&tstop
let last = settle + periods
let half = v1/2
meas tran a1 when v(out)=half rise=$&settle td=$&t1
meas tran b1 when v(out)=half rise=$&last td=$&t1
let half = v2/2
meas tran a2 when v(out)=half rise=$&settle td=$&t2
meas tran b2 when v(out)=half rise=$&last td=$&t2
let half = v3/2
meas tran a3 when v(out)=half rise=$&settle td=$&t3
meas tran b3 when v(out)=half rise=$&last td=$&t3
let f1 = periods/(b1 - a1)
let f2 = periods/(b2 - a2)
let f3 = periods/(b3 - a3)
let fmax = max(f1, max(f2, f3))
let fmin = min(f1, min(f2, f3))
let dfreq = (fmax - fmin)/f2*100
let f1_mhz = f1/1e6
let f2_mhz = f2/1e6
let f3_mhz = f3/1e6
echo "f1_mhz = $&f1_mhz"
echo "f2_mhz = $&f2_mhz"
echo "f3_mhz = $&f3_mhz"
echo "dfreq_pct = $&dfreq"
.endc
.end

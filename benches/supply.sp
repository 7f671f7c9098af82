* pauta_osc: frequency change as VDD steps through 0.9 V, 1.0 V and 1.1 V

* Each level holds for settle + periods + 2 periods of the slowest frequency of the row,
* 0.7 MHz, and the first holds START longer, as much as bench freq allows for the start
* after the supply ramp. A level's frequency is the mean of its periods from rising edge
* SETTLE to edge SETTLE + PERIODS, counted from the level's start, and each measure must
* find its edge before the level ends, so no level is read from the periods of the next
.param tnom=1u
.param start=15u
.param settle=3 periods=6
.param hold={(settle+periods+2)/0.7meg}
.param v1={0.9*vdd} v2={vdd} v3={1.1*vdd}
.param t1={tnom} t2={tnom+start+hold} t3={t2+hold}
.param tstop={t3+hold}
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
meas tran a1 when v(out)=half rise=$&settle td=$&t1 to=$&t2
meas tran b1 when v(out)=half rise=$&last td=$&t1 to=$&t2
let half = v2/2
meas tran a2 when v(out)=half rise=$&settle td=$&t2 to=$&t3
meas tran b2 when v(out)=half rise=$&last td=$&t2 to=$&t3
let half = v3/2
meas tran a3 when v(out)=half rise=$&settle td=$&t3 to=$&tstop
meas tran b3 when v(out)=half rise=$&last td=$&t3 to=$&tstop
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

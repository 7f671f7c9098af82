* pauta_osc: lock to a current of m = 0.2 injected into vc at 0.98 f0 and 1.02 f0

* The supply rises over about one period, so the operating point holds no charge.
.param tnom=1u

* Free run: the mean of edges SETTLE to SETTLE + PERIODS, as in bench freq
.param settle=3 periods=4
.param start=15u
.param tfree={tnom + start + (settle+periods+1)/0.7meg}

* Charge current: the slope of RAMPS charging ramps between two levels under V_ref, before
* and after an extra current IX into vc from tfree on, gives C and then I_c = C times the slope
.param ix=40n ramps=4
.param tslope={tfree + (ramps+2)/0.7meg}

* Injection: each frequency for HOLD, then the mean frequency over COUNT periods
.param m=0.2 hold=100u count=20
.param amp=0 flow=1meg fhigh=1meg tswitch=1 extra=1

* With the default reltol and a 10 ns step the locked period scattered by 4.2 ns from one
* period to the next and the error over 20 periods read up to 0.035 %; with reltol=1e-4 the
* periods scatter by 0.3 ns and the error reads 0.003 % (tt, 27 C, 1.0 V)
.option reltol=1e-4
.param cload=10f

vsup vdd 0 pwl(0 0 {tnom} {vdd})
xosc vdd 0 vc out pauta_osc
cload out 0 {cload}
iextra 0 vc pwl(0 0 {tfree} 0 {tfree+10n} {extra*ix})
binj 0 vc i = {amp} * (time < {tswitch} ? sin(2*pi*{flow}*(time - {tnom})) : sin(2*pi*{fhigh}*(time - {tswitch}) + 2*pi*{flow}*({tswitch} - {tnom})))

.csparam vdd={vdd}
.csparam tnom={tnom}
.csparam tfree={tfree}
.csparam tslope={tslope}
.csparam settle={settle}
.csparam periods={periods}
.csparam ix={ix}
.csparam ramps={ramps}
.csparam m={m}
.csparam hold={hold}
.csparam count={count}
.control
* Free run and the charging slope with and without the extra current
tran 5n $&tslope
let half = const.vdd/2
let last = settle + periods
meas tran tfirst when v(out)=half rise=$&settle td=$&tnom
meas tran tlast when v(out)=half rise=$&last td=$&tnom
let f0 = periods/(tlast - tfirst)
meas tran vr avg v(xosc.vref) from=$&tfirst to=$&tlast
let low = 0.2*vr
let high = 0.8*vr
let before = 0
let after = 0
* Each count of ramps starts at a rising edge of out, where the reset ends and vc leaves 0 V
let tafter = tfree + 1/0.7e6
meas tran tanchor when v(out)=half rise=1 td=$&tafter
let ramp = 1
while ramp <= ramps
  meas tran ta when v(vc)=low rise=$&ramp td=$&tfirst
  meas tran tb when v(vc)=high rise=$&ramp td=$&tfirst
  let before = before + (high - low)/(tb - ta)/ramps
  meas tran ta when v(vc)=low rise=$&ramp td=$&tanchor
  meas tran tb when v(vc)=high rise=$&ramp td=$&tanchor
  let after = after + (high - low)/(tb - ta)/ramps
  let ramp = ramp + 1
end
let cvc = ix/(after - before)
let ic = cvc*before

* Both injections in one transient, the higher frequency from tswitch on. A reset starts
* a new plot, so the figures that the second transient needs are kept as variables
let amp = m*ic
let flow = 0.98*f0
let fhigh = 1.02*f0
let tswitch = tnom + hold + (count + 2)/flow
let tstop = tswitch + hold + (count + 2)/fhigh
let f0_mhz = f0/1e6
let ic_na = ic*1e9
let c_ff = cvc*1e15
set f0_mhz = "$&f0_mhz"
set ic_na = "$&ic_na"
set c_ff = "$&c_ff"
set flow = "$&flow"
set fhigh = "$&fhigh"
set tlow = "$&tnom"
set tswitch = "$&tswitch"
alterparam amp = $&amp
alterparam flow = $&flow
alterparam fhigh = $&fhigh
alterparam tswitch = $&tswitch
alterparam extra = 0
reset
* Step at most 10 ns. After a 20 ns step Newton sometimes settled at a comparator decision on
* a false root, with an xhigh_po resistor near the 0.5 kV to 1 kV at which the kit's voltage
* coefficient takes its resistance through zero, and the oscillator stopped
tran 5n $&tstop 0 10n
let half = const.vdd/2
let edge = count + 1
let tlow = $tlow + hold
let thigh = $tswitch + hold
meas tran la when v(out)=half rise=1 td=$&tlow
meas tran lb when v(out)=half rise=$&edge td=$&tlow
meas tran ha when v(out)=half rise=1 td=$&thigh
meas tran hb when v(out)=half rise=$&edge td=$&thigh
let errlow = abs(count/(lb - la)/$flow - 1)*100
let errhigh = abs(count/(hb - ha)/$fhigh - 1)*100
echo "f0_mhz = $f0_mhz"
echo "ic_na = $ic_na"
echo "c_ff = $c_ff"
echo "err_low_pct = $&errlow"
echo "err_high_pct = $&errhigh"
.endc
.end

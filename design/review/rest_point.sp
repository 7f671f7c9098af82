* Second review, case 2: no rest point at V_ref
* The comparator closes the loop that would rest at V_ref without hysteresis:
* 150 nA charges 150 fF on vc while out is low and discharges it while out is
* high, with no set or reset pulse. VDD ramps from 0 V over 100 us with no
* initial condition, and the tenth rising edge of out after the ramp is timed.
* A comparator with a rest point would leave vc at V_ref, out at mid level and
* no edge, so the measure would fail.

.include ../../cells/pauta_cmp.spice

vdd vdd 0 pwl(0 0 100u 0.9 120u 0.9)
einn inn 0 vdd 0 0.5
ibias ibias 0 25n
bcharge 0 vc i = {150n*(1 - 2*v(out)/max(v(vdd), 0.1))}
cvc vc 0 150f
x1 vdd 0 vc inn ibias out pauta_cmp

.control
tran 2n 120u
meas tran first_rise when v(out)=0.45 rise=1 from=100u
meas tran tenth_rise when v(out)=0.45 rise=10 from=100u
let tenth_rise_us = tenth_rise*1e6
let period_ns = (tenth_rise - first_rise)/9*1e9
echo "tenth_rise_us = $&tenth_rise_us"
echo "period_ns = $&period_ns"
.endc
.end

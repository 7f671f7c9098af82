* Stand-in for pauta_osc in bench supply's tests: a square wave on out that starts at time
* standin_start, with frequency standin_f09 while VDD is under 0.95 V, standin_f10 up to
* 1.05 V and standin_f11 above. The test sets these parameters. The phase is counted in
* volts on 1 pF charged with 1 pA a hertz, and out rises where the phase passes 0.25
* plus a whole number, so the first rising edge comes a quarter period after the start

.subckt pauta_osc vdd vss vc out
bfreq vss ph i = 1e-12 * u(time - {standin_start})
+ * (v(vdd, vss) < 0.95 ? {standin_f09} : (v(vdd, vss) < 1.05 ? {standin_f10} : {standin_f11}))
cph ph vss 1p
rph ph vss 1e15
bout out vss v = v(vdd, vss) * 0.5 * (1 + tanh(20 * sin(2 * pi * (v(ph, vss) - 0.25))))
rvc vc vss 1meg
.ends

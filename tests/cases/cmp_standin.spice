* Behavioural stand-in for pauta_cmp with known figures, for the testbench's own test
* Trip points at inn + 10 mV (rising) and inn - 6 mV (falling), so 16 mV of
* hysteresis and 2 mV of offset. The gain node n2 rises with inp, as the
* comparator's does. The output edge is an RC whose resistance
* follows the supply: 20 kohm per volt rising and 30 kohm per volt falling,
* into 1 pF. The only noise is the thermal noise of the 1 Mohm input resistor,
* and the supply draws VDD / 2 Mohm plus the bias current.
.subckt pauta_cmp vdd vss inp inn ibias out
rin inp sense 1meg
bn2 n2 vss v = {max(0, min(v(vdd,vss), v(vdd,vss)/2 + 1000*(v(sense,vss) - v(inn,vss) - (v(out,vss) > v(vdd,vss)/2 ? -0.006 : 0.010))))}
bpre pre vss v = {0.5*v(vdd,vss)*(1 + tanh((v(n2,vss) - v(vdd,vss)/2)/0.005))}
bedge pre out i = {(v(pre,vss) - v(out,vss)) / ((v(pre,vss) > v(out,vss) ? 20k : 30k)*v(vdd,vss))}
cedge out vss 1p
rload vdd vss 2meg
rbias vdd ibias 1k
.ends pauta_cmp

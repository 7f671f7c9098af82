* pauta_osc stand-in for the lockedge tests

* Out is a sine through VDD/2 at standin_fn, or, while an injection at flow lies within
* standin_low to standin_high of standin_fn, at flow times 1 + standin_offset. With
* standin_slip at 1 its phase slips a cycle ahead at cycle standin_ahead and back at
* cycle standin_back after the supply ramp. Vc integrates standin_ic on standin_c and is
* reset over the last 5 % of each cycle, so bench lock reads a charge current.
.subckt pauta_osc vdd vss vc out
.param fo = {(amp > 0 && flow >= standin_fn*(1 + standin_low) && flow <= standin_fn*(1 + standin_high)) ? flow*(1 + standin_offset) : standin_fn}
bphase phase vss v = {fo}*(time - {tnom}) + 0.25
+ + {standin_slip}*0.5*(tanh(({fo}*(time - {tnom}) - {standin_ahead})/2) - tanh(({fo}*(time - {tnom}) - {standin_back})/2))
bout out vss v = v(vdd)/2*(1 + sin(2*pi*v(phase)))
vreference vref vss 0.5

* Ramp and reset
icharge vss vc {standin_ic}
cramp vc vss {standin_c}
bhold hold vss v = v(phase) - floor(v(phase)) > 0.95 ? 1 : 0
sreset vc vss hold vss standin_switch
.model standin_switch sw vt=0.5 vh=0 ron=1k roff=1e15
.ends pauta_osc

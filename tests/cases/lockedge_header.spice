* lockedge stand-in corner: no kit models
.temp 27
.param vdd=1.0

* The stand-in locks from 5.5 % under to 6.5 % over its own 1 MHz
.param standin_fn=1meg standin_low=-0.055 standin_high=0.065 standin_offset=0
.param standin_slip=0 standin_ahead=40 standin_back=50
.param standin_ic=100n standin_c=100f

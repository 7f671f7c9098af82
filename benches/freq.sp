* pauta_osc: free-running frequency, the mean of 20 periods after settling

* The supply rises over about one period, so the operating point holds no charge.
* The stop time allows for the slowest frequency of the row, 0.7 MHz, with margin
.param tnom=1u
.param settle=4 periods=20
.param tstop={(settle+periods+2)*tnom/0.6}

* Load: the level shifter's input and about 5 fF of wiring
.param cload=10f

vsup vdd 0 pwl(0 0 {tnom} {vdd})
xosc vdd 0 vc out pauta_osc
cload out 0 {cload}

.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam settle={settle}
.csparam periods={periods}
.control
tran 5n $&tstop
let half = vdd/2
let last = settle + periods
meas tran tfirst when v(out)=half rise=$&settle
meas tran tlast when v(out)=half rise=$&last
let f = periods/(tlast - tfirst)/1e6
echo "f_mhz = $&f"
.endc
.end

* pauta_osc: mean supply current over 10 whole periods

.param tnom=1u
.param settle=4 periods=10
.param tstop={(settle+periods+2)*tnom/0.6}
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
meas tran iavg avg i(vsup) from=tfirst to=tlast
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end

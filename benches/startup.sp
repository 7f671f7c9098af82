* pauta_osc: full periods on out in the 20 us after VDD has ramped from 0 V over 100 us

* No initial conditions: the operating point at 0 V holds every node at 0 V
.param tramp=100u twindow=20u
.param cload=10f

vsup vdd 0 pwl(0 0 {tramp} {vdd})
xosc vdd 0 vc out pauta_osc
cload out 0 {cload}

.csparam vdd={vdd}
.csparam tramp={tramp}
.csparam tend={tramp+twindow}
.control
tran 5n $&tend
* Rising edges of out inside the window; the full periods lie between the first and the last
let high = v(out) gt vdd/2
let count = length(time)
let edges = 0
let index = 1
while index < count
  if time[index] > tramp
    if high[index] > high[index-1]
      let edges = edges + 1
    end
  end
  let index = index + 1
end
let periods = edges - 1
if periods < 0
  let periods = 0
end
echo "periods = $&periods"
.endc
.end

load resistor set by a parameter
.param rload=1k
V1 a 0 1
R1 a 0 {rload}
.control
op
let i_ma = -i(v1)*1000
print i_ma
.endc
.end

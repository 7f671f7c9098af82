resistor with a temperature coefficient
V1 a 0 1
R1 a 0 1k tc1=0.01
.control
op
let r_kohm = -1/i(v1)/1000
print r_kohm
.endc
.end

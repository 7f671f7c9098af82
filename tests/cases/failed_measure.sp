measure that cannot find its crossing
V1 a 0 1
R1 a 0 1k
.control
tran 1n 1u
meas tran tcross when v(a)=5
print v(a)[0]
.endc
.end

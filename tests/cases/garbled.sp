divider printing a garbled figure
V1 in 0 1.0
R1 in 0 1k
.control
op
print v(in)
echo "f_mhz = 1.2.3"
.endc
.end

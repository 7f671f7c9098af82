divider with print, echo and meas figures
V1 in 0 1.0
R1 in mid 1k
R2 mid 0 3k
.control
op
print v(mid)
let vmid_mv = v(mid)*1000
echo "vmid_mv = $&vmid_mv"
tran 1u 10u
meas tran vavg avg v(mid) from=1u to=9u
.endc
.end

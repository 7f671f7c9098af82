divider printing a figure that is not a number
V1 in 0 1.0
R1 in 0 1k
.control
op
echo "f_mhz = nan"
.endc
.end

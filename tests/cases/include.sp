divider whose lower resistor comes from an include file
.include include/load.inc
V1 in 0 1.0
R1 in mid 1k
.control
op
print v(mid)
.endc
.end

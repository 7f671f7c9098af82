# Small inverter pair for the netlist writer tests

cell netlist_small {vdd vss in out}

set unit_w [expr {0.1 + 0.2}]

device mn1 nfet_01v8 {mid in vss vss} -w 0.42 -l 0.15
device mp1 pfet_01v8_lvt {mid in vdd vdd} -w $unit_w -l 0.35 -units 3
device mn2 nfet_03v3_nvt {out mid vss vss} -w 1 -l 0.5 -units 2
device mp2 pfet_01v8 {out mid vdd vdd} -w 1.5e0 -l 1.0

# Two gain nodes for the local wiring tests

cell local_small {vdd vss inp ibias out}

# Input stage into a diode load
device mbias pfet_01v8_lvt {ibias ibias vdd vdd} -w 1 -l 1
device min pfet_01v8_lvt {a inp vdd vdd} -w 1 -l 0.5
device mla nfet_01v8_lvt {a a vss vss} -w 0.5 -l 0.5

# Gain node and output inverter
device mca nfet_01v8_lvt {c a vss vss} -w 0.5 -l 0.5
device mpc pfet_01v8_lvt {c ibias vdd vdd} -w 1 -l 1
device mon nfet_01v8_lvt {out c vss vss} -w 0.42 -l 0.35
device mop pfet_01v8_lvt {out c vdd vdd} -w 0.42 -l 0.35

local a c

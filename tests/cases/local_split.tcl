# Two local nets on one two-finger device, which can wire only one of them beside its row

cell local_split {vdd vss in out}

device mn nfet_01v8_lvt {x in y vss} -w 0.5 -l 0.5 -units 2
device mp pfet_01v8_lvt {x x vdd vdd} -w 1 -l 1
device mon nfet_01v8_lvt {out y vss vss} -w 0.42 -l 0.35
device mop pfet_01v8_lvt {out y vdd vdd} -w 0.42 -l 0.35

local x y

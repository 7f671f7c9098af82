# pauta_cmp design intent

cell pauta_cmp {vdd vss inp inn ibias out}

# Bias and tail
device mbias nfet_01v8_lvt {ibias ibias vss vss} -w 4 -l 1
device mtail nfet_01v8_lvt {tail ibias vss vss} -w 4 -l 1

# Input pair in weak inversion
device min1 nfet_01v8_lvt {a inp tail vss} -w 5 -l 0.5 -units 4
device min2 nfet_01v8_lvt {b inn tail vss} -w 5 -l 0.5 -units 4

# Diode loads and cross-coupled pair for the hysteresis
device mda pfet_01v8_lvt {a a vdd vdd} -w 1.5 -l 1 -units 3
device mxa pfet_01v8_lvt {a b vdd vdd} -w 1.5 -l 1 -units 4
device mxb pfet_01v8_lvt {b a vdd vdd} -w 1.5 -l 1 -units 4
device mdb pfet_01v8_lvt {b b vdd vdd} -w 1.5 -l 1 -units 3

# Output stage
device mca pfet_01v8_lvt {c a vdd vdd} -w 1.5 -l 1 -units 3
device mcb pfet_01v8_lvt {o b vdd vdd} -w 1.5 -l 1 -units 3
device mnc nfet_01v8_lvt {c c vss vss} -w 2 -l 1
device mno nfet_01v8_lvt {o c vss vss} -w 2 -l 1

# Output inverter
device mon nfet_01v8_lvt {out o vss vss} -w 0.42 -l 0.35
device mop pfet_01v8_lvt {out o vdd vdd} -w 0.84 -l 0.35

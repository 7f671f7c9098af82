# pauta_cmp with its high-impedance nets wired locally

cell pauta_cmp {vdd vss inp inn ibias out}

# Bias mirror
device mbias pfet_01v8_lvt {ibias ibias vdd vdd} -w 1 -l 2 -units 2
device mtail pfet_01v8_lvt {tail ibias vdd vdd} -w 1 -l 2 -units 5
device mhys pfet_01v8_lvt {hys ibias vdd vdd} -w 0.46 -l 2

# Input pair with diode loads
device min1 pfet_01v8_lvt {a inp tail vdd} -w 4 -l 0.35 -units 2
device min2 pfet_01v8_lvt {b inn tail vdd} -w 4 -l 0.35 -units 2
device mla nfet_01v8_lvt {a a vss vss} -w 0.5 -l 0.35
device mlb nfet_01v8_lvt {b b vss vss} -w 0.5 -l 0.35

# Hysteresis current steered by the output
device msa pfet_01v8_lvt {a out hys vdd} -w 0.42 -l 0.35
device msb pfet_01v8_lvt {b outb hys vdd} -w 0.42 -l 0.35

# Push-pull gain stage
# The pfet mirror is 1:2 so that the a-side copy burns only one unit of current.
device mca nfet_01v8_lvt {c a vss vss} -w 0.5 -l 0.35
device mpc pfet_01v8_lvt {c c vdd vdd} -w 0.5 -l 1
device mpo pfet_01v8_lvt {n2 c vdd vdd} -w 0.5 -l 1 -units 2
device mnb nfet_01v8_lvt {n2 b vss vss} -w 0.5 -l 0.35 -units 2

# Output inverter and its complement
device mon nfet_01v8_lvt {out n2 vss vss} -w 0.42 -l 0.35
device mop pfet_01v8_lvt {out n2 vdd vdd} -w 0.42 -l 0.6
device mbn nfet_01v8_lvt {outb out vss vss} -w 0.42 -l 0.35
device mbp pfet_01v8_lvt {outb out vdd vdd} -w 0.42 -l 1

# High-impedance nodes
local a b c n2

# First pauta_cmp design intent, design/pauta_cmp.tcl at commit 054d2d7, with its pairs

cell pauta_cmp {vdd vss inp inn ibias out}

# Bias mirror; the reference sinks a constant 25 nA from ibias at every supply, so that the
# decision stages do not slow down as VDD falls
device mbias pfet_01v8_lvt {ibias ibias vdd vdd} -w 1 -l 2
device mtail pfet_01v8_lvt {tail ibias vdd vdd} -w 1 -l 2 -units 5
device mhys pfet_01v8_lvt {hys ibias vdd vdd} -w 0.46 -l 2

# Input pair with diode loads
device min1 pfet_01v8_lvt {a inp tail vdd} -w 4 -l 0.35 -units 2
device min2 pfet_01v8_lvt {b inn tail vdd} -w 4 -l 0.35 -units 2
device mla nfet_01v8_lvt {a a vss vss} -w 0.42 -l 0.35
device mlb nfet_01v8_lvt {b b vss vss} -w 0.42 -l 0.35

# Hysteresis current steered by the output
device msa pfet_01v8_lvt {a out hys vdd} -w 0.42 -l 0.35
device msb pfet_01v8_lvt {b outb hys vdd} -w 0.42 -l 0.35

# Push-pull gain node, rising with inp
device mcb nfet_01v8_lvt {c b vss vss} -w 0.42 -l 0.35
device mpc pfet_01v8_lvt {c c vdd vdd} -w 0.42 -l 1
device mpo pfet_01v8_lvt {n2 c vdd vdd} -w 0.42 -l 1 -units 3
device mna nfet_01v8_lvt {n2 a vss vss} -w 0.42 -l 0.35 -units 3

# Output buffer for the oscillator's load, and the complement for the hysteresis switch
device mxn nfet_01v8_lvt {x n2 vss vss} -w 0.42 -l 0.35
device mxp pfet_01v8_lvt {x n2 vdd vdd} -w 0.42 -l 0.6
device mon nfet_01v8_lvt {out x vss vss} -w 0.84 -l 0.35
device mop pfet_01v8_lvt {out x vdd vdd} -w 1 -l 1
device mbn nfet_01v8_lvt {outb out vss vss} -w 0.42 -l 0.35
device mbp pfet_01v8_lvt {outb out vdd vdd} -w 0.42 -l 1

# High-impedance nodes, wired beside their devices rather than on the channel
local a b c n2 x

# Pairs whose mismatch moves the decision, for pauta decision
pair min1 min2
pair mla mlb
pair mla mna
pair mlb mcb
pair mpc mpo
pair mbias mtail
pair mbias mhys
decision n2 out

# pauta_cmp design intent

cell pauta_cmp {vdd vss inp inn ibias out}

# Bias mirror from the oscillator's beta multiplier. The mirrors are long and wide, so that the
# tail, the sinks and the hysteresis current keep their ratios in every mismatch sample
device mbias pfet_01v8_lvt {ibias ibias vdd vdd} -w 2 -l 4
device mtail pfet_01v8_lvt {tail ibias vdd vdd} -w 2 -l 4 -units 7
device mhys pfet_01v8_lvt {hys ibias vdd vdd} -w 0.9 -l 4
device mrs pfet_01v8_lvt {ns ibias vdd vdd} -w 2 -l 4
device mds nfet_01v8_lvt {ns ns vss vss} -w 0.42 -l 4
device mrc pfet_01v8_lvt {nc ibias vdd vdd} -w 2 -l 4
device mdc nfet_01v8_lvt {nc nc vss vss} -w 0.42 -l 16

# Input pair folded into sinks at a low drain voltage, so that it still steers with inp at 0 V
device min1 pfet_01v8_lvt {fa inp tail vdd} -w 4 -l 0.35 -units 2
device min2 pfet_01v8_lvt {fb inn tail vdd} -w 4 -l 0.35 -units 2
device mfa nfet_01v8_lvt {fa ns vss vss} -w 0.42 -l 4 -units 7
device mfb nfet_01v8_lvt {fb ns vss vss} -w 0.42 -l 4 -units 7

# Cascodes hold the fold nodes low; the long diode mdc sets their gates above the sinks' own
device mca nfet_01v8_lvt {at nc fa vss} -w 1 -l 0.35
device mcb nfet_01v8_lvt {n2 nc fb vss} -w 1 -l 0.35

# Mirror 1:2 into the gain node, rising with inp
device mta pfet_01v8_lvt {at at vdd vdd} -w 0.84 -l 1.5
device mtb pfet_01v8_lvt {n2 at vdd vdd} -w 0.84 -l 1.5 -units 2

# Hysteresis current steered by the output
device msa pfet_01v8_lvt {fa out hys vdd} -w 0.42 -l 0.35
device msb pfet_01v8_lvt {fb outb hys vdd} -w 0.42 -l 0.35

# Output buffer for the oscillator's load, and the complement for the hysteresis switch
device mxn nfet_01v8_lvt {x n2 vss vss} -w 0.42 -l 0.35
device mxp pfet_01v8_lvt {x n2 vdd vdd} -w 0.42 -l 0.6
device mon nfet_01v8_lvt {out x vss vss} -w 0.84 -l 0.35
device mop pfet_01v8_lvt {out x vdd vdd} -w 1 -l 1
device mbn nfet_01v8_lvt {outb out vss vss} -w 0.42 -l 0.35
device mbp pfet_01v8_lvt {outb out vdd vdd} -w 0.42 -l 1

# High-impedance nodes, wired beside their devices rather than on the channel
local at n2 x

# Pairs whose mismatch moves the decision at vc = 0 V and at V_s, for pauta decision
pair min1 min2
pair mta mtb
pair mds mfa
pair mds mfb
pair mtail mrs
pair mtail mhys
pair mca mcb
decision n2 out

# pauta_osc design intent

# Band of the frequency rows. The corrected frequency with the extracted comparator is centred
# in it over all 27 points, because the resistor coefficients are exactly 1 at 27 C and move
# the two ends of the row unequally
set band {low_mhz 0.7 high_mhz 1.3}

# Reference: a pfet diode into the resistor, so that I_c follows V_g = VDD - V_SG. The
# capacitor swings from 0 V to a set level that follows V_g, which cancels V_SG from the
# period to first order.
set reference {w 4 l 2 units 4}
set reference_current_na 150

# Reference resistor in equal segments of res_xhigh_po_0p35; V_ref is taken after the
# lowest tap_segments, 0.4 of V_g, where the comparator's input pair keeps its headroom at ss, -20 C
set resistor {segments 10 tap_segments 4}

# The charge mirror is 1:1 with the reference diode. The copy into the nmos diode carries
# half the reference current, and the discharge mirror doubles it back, to save current
set nmos_diode {w 2 l 4 units 2}
set copy_units 2
set discharge_units 4

# Comparator bias: a constant current from a beta multiplier in weak inversion, K times
# the width in its source-degenerated device, I = n V_T ln(K) / R_b. It is started by a
# pfet that a copy of its own current turns off, against a sink copied from the reference
set comparator_bias_na 25
set bias {k 4 w 0.42 l 2 rb_segments 4 start_w 0.42 start_l 1 sense_l 2 sink_l 4}

# Steering switches into vc, driven by the comparator output
set charge_switch {w 0.42 l 1}
set discharge_switch {w 0.42 l 0.35}

# Set path: a switch and a replica of the reference diode, so that vc is set to about V_g
set set_switch {w 2 l 1}
set set_diode {w 4 l 2 units 1}
set reset_switch {w 0.42 l 1}

# Pulse width from one resistor segment of pulse_r_um and a MIM square of pulse_c_side_um.
# The set pulse lasts long enough for the replica diode to take vc close to V_g, so that
# V_s follows V_g over supply
set pulse {r_um 116 c_side_um 6.2}

# Logic of the pulse generator and the output buffer's second stage; pfets at L 1 um limit the
# leakage and the crowbar current at ff, 85 C
set logic {nw 0.42 nl 0.35 pw 0.84 pl 1}

# The output buffer's first stage sees the slow RC edge of d, so it is long to limit crowbar current
set buffer {nw 0.42 nl 2 pw 0.42 pl 2}

# Timing capacitor: the MIM is sized by the run, on top of the node's own capacitance. The
# schematic has no wiring until the oscillator's layout exists. The junctions are the drains on
# vc and the set diode's floating source; in bench freq at tt, 27 C, 1.0 V the node carried
# 166 fF in all on a MIM of 158.4 fF, of which the input pair's gate is 4.7 fF
set timing_capacitor {wiring_ff 0 junction_ff 3}

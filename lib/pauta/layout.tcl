# Magic layout generator

namespace eval ::pauta::layout {
    # Magic internal units after the kit's scalegrid 1 2, in um
    variable grid 0.005

    # Row of each model that has a generator here
    variable rows {
        nfet_01v8_lvt n
        nfet_01v8 n
        pfet_01v8_lvt p
        pfet_01v8 p
        nfet_03v3_nvt n
    }

    # Dimensions in internal units
    variable sizes {
        ring_diff 88
        ring_metal 68
        ring_cut 34
        ring_corner 40
        well_enclosure 60
        tap_space 30
        clearance 60
        gap 70
        gap_mixed 120
        gate_offset 100
        finger_clearance 84
        via1 52
        via1_pad 64
        stub 56
        stub_space 28
        via2 56
        via2_pad 74
        track 68
        track_space 60
        pitch 130
        track_end 40
        track_min 160
        join_reach 260
        label 68
    }

    # Weights of the placement cost, against one internal unit of sensitive wire, and the numbers
    # of restarts of the channel and placement searches. A local net that cannot be wired beside
    # its rows pays local_break on top of its weight.
    variable costs {
        quiet_weight 0.3
        driven_weight 0.5
        local_weight 20
        local_break 20000
        terminal_cost 500
        parallel_reach 400
        parallel_cost 4
        density_cost 2000
        conflict_cost 400
        channel_kicks 20
        local_kicks 12
    }

    # Wiring capacitance in fF per internal unit of length, from Magic's extraction of lone wires
    # in this kit: a metal3 track, a metal2 stub, and tracks one, two and three rows apart. Two
    # stubs side by side couple by pair_cap over their distance apart. A stub that passes under a
    # track couples cross_cap to it, and every stub runs stub_base beyond the rows it crosses.
    variable wiring {
        track_cap 0.00035
        stub_cap 0.000415
        row_caps {0.00052 0.00027 0.000185}
        shielded 0.3
        cross_cap 0.05
        pair_cap 0.0485
        stub_base 250
        pair_limit 0.4
        pair_penalty 20
        worst_weight 2
        row 0.05
    }

    # Gate length in um below which devices are drawn one finger an instance
    variable shortGate 0.26

    # Magic command and its time-out in seconds
    variable magic magic
    variable timeout 300
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries layout "draw a design in Magic to build/mag and build/gds: pauta layout DESIGN.tcl"
}

# Load the generator's steps
apply {{folder} {
    foreach path [lsort [glob -directory $folder *.tcl]] {
        uplevel #0 [list source $path]
    }
}} [file join [file dirname [file normalize [info script]]] layout]

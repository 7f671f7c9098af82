# Local nets wired beside their rows instead of on the channel

# Find where a local net sits in one row, given as {x net} sorted by x: the number of runs that
# other nets split it into, its leftmost and rightmost x, and the stretch in which a wire may leave
# it and stay the reach clear of every other net ("" where nothing bounds it)
proc ::pauta::layout::LocalReach {list net reach} {
    set runs 0
    set lo ""
    set hi ""
    set left ""
    set right ""
    set previous ""
    foreach entry $list {
        lassign $entry x other
        if {$other eq $net} {
            if {$previous ne $net} {
                incr runs
            }
            if {$lo eq ""} {
                set lo $x
            }
            set hi $x
            set right ""
        } elseif {$lo eq ""} {
            set left $x
        } elseif {$right eq ""} {
            set right $x
        }
        set previous $other
    }
    if {!$runs} {
        return {0 {} {} {} {}}
    }
    set from [expr {$left eq "" ? "" : $left + $reach}]
    set to [expr {$right eq "" ? "" : $right - $reach}]
    return [list $runs $lo $hi $from $to]
}

# Decide which local nets can be wired beside their rows. Each row is a list of {x net} sorted by
# x. A net qualifies when other nets leave it one run in each row it reaches, and when it reaches
# both, one metal2 wire can join them across the channel at least the reach from every other net's
# terminal. Its wire beside a row then runs from its terminals out to the crossing, and must also
# stay the reach clear of the wire of every local net before it. Returns the crossing x of each net
# that qualifies ("" for a net in one row), and {net kind detail} for each that does not: split
# {row runs}, miss {distance} or meet {row net distance short}.
proc ::pauta::layout::localWiring {lists locals reach} {
    set crossings [dict create]
    set failures {}
    set taken [dict create n {} p {}]
    foreach net $locals {
        set found [dict create]
        set failure ""
        foreach row {n p} {
            set place [LocalReach [dict get $lists $row] $net $reach]
            if {[lindex $place 0] > 1} {
                set failure [list $net split [list $row [lindex $place 0]]]
            } elseif {[lindex $place 0]} {
                dict set found $row $place
            }
        }
        if {$failure ne ""} {
            lappend failures $failure
            continue
        }
        if {[dict size $found] == 0} {
            continue
        }
        set x ""
        if {[dict size $found] == 2} {
            lassign [Crossing [dict get $found n] [dict get $found p]] miss x
            if {$miss > 0} {
                lappend failures [list $net miss $miss]
                continue
            }
        }

        # Keep clear of the wires of the local nets already taken
        set spans [dict create]
        dict for {row place} $found {
            lassign $place -> lo hi
            set span [list [expr {$x eq "" ? $lo : min($lo, $x)}] [expr {$x eq "" ? $hi : max($hi, $x)}]]
            foreach other [dict get $taken $row] {
                lassign $other otherNet otherLo otherHi
                set distance [expr {max([lindex $span 0] - $otherHi, $otherLo - [lindex $span 1])}]
                if {$distance < $reach && $failure eq ""} {
                    set failure [list $net meet [list $row $otherNet [expr {$reach - $distance}]]]
                }
            }
            dict set spans $row $span
        }
        if {$failure ne ""} {
            lappend failures $failure
            continue
        }
        dict for {row span} $spans {
            dict lappend taken $row [list $net {*}$span]
        }
        dict set crossings $net $x
    }
    return [list $crossings $failures]
}

# Choose the x of the metal2 wire that joins a local net's two rows, from what LocalReach found in
# each. Returns how far the rows miss a shared stretch (0 when they meet) and the x, as near the
# middle of where the net's own terminals overlap as that stretch allows.
proc ::pauta::layout::Crossing {first second} {
    lassign $first -> firstLo firstHi firstFrom firstTo
    lassign $second -> secondLo secondHi secondFrom secondTo
    set from [lsort -integer [lsearch -all -inline -not -exact [list $firstFrom $secondFrom] ""]]
    set to [lsort -integer [lsearch -all -inline -not -exact [list $firstTo $secondTo] ""]]
    set x [expr {(max($firstLo, $secondLo) + min($firstHi, $secondHi)) / 2}]
    if {[llength $to] && $x > [lindex $to 0]} {
        set x [lindex $to 0]
    }
    if {[llength $from] && $x < [lindex $from end]} {
        set x [lindex $from end]
    }
    set miss 0
    if {[llength $from] && [llength $to]} {
        set miss [expr {max(0, [lindex $from end] - [lindex $to 0])}]
    }
    return [list $miss $x]
}

# Decide how to wire each local net from the runs of both rows. Returns the crossing x of each net
# drawn beside its rows ("" for a net in one row), and {net reason} for each that needs a track.
proc ::pauta::layout::localRoutes {runs local reach} {
    variable grid
    set lists [dict create]
    foreach row {n p} {
        set list {}
        foreach run [dict get $runs $row] {
            foreach via $run {
                lappend list [list [lindex $via 0] [lindex $via 2]]
            }
        }
        dict set lists $row [lsort -integer -index 0 $list]
    }
    lassign [localWiring $lists $local $reach] crossings failures
    set channelled {}
    foreach failure $failures {
        lassign $failure net kind detail
        switch -- $kind {
            split {
                set reason "other nets split its [lindex $detail 0]fet terminals into [lindex $detail 1] runs"
            }
            miss {
                set reason [format "its nfet and pfet terminals miss one crossing by %.2f um" [expr {$detail * $grid}]]
            }
            meet {
                lassign $detail row other short
                set reason [format "its wire beside the %sfet row comes %.2f um too near that of net %s" \
                    $row [expr {$short * $grid}] $other]
            }
        }
        lappend channelled [list $net $reason]
    }
    return [list $crossings $channelled]
}

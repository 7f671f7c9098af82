# Channel between the rows: a row of tracks for every net, and its capacitance estimate

# Give every routed net a row of the channel, bottom row 0. Each net is a dict of lo, hi, weight,
# sensitive, n and p (its stub counts from each device row); below lists {lower upper} pairs whose
# stubs would meet; parallels lists {net net row} for neighbouring stubs of sensitive nets; floor is
# the lowest row that the pfet ring may sit on; crossing is the summed weight of the local nets that
# cross the whole channel on metal2. Returns the rows, bottom first, each a list of nets; a row may
# be empty to space its neighbours apart.
proc ::pauta::layout::channel {nets below parallels floor {crossing 0}} {
    variable sizes
    variable costs
    dict with sizes {}

    # Fill rows from the bottom, left edge first, taking a net once every net that must sit below it is placed
    set rows [packRows $nets $below]

    # Improve from there, then from shaken copies of the best, with a fixed seed
    lassign [ChannelDescend $nets $below $parallels $floor $rows $crossing] best rows
    set seed 1
    set netList [dict keys $nets]
    for {set kick 0} {$kick < [dict get $costs channel_kicks]} {incr kick} {
        set trial $rows
        for {set change 0} {$change < 2} {incr change} {
            set net [lindex $netList [Random seed [llength $netList]]]
            set from [lsearch -index 0 [lmap row $trial {list [expr {$net in $row}]}] 1]
            set trial [lreplace $trial $from $from [lsearch -all -inline -not -exact [lindex $trial $from] $net]]
            set to [Random seed [expr {[llength $trial] + 1}]]
            if {$to < [llength $trial] && [Random seed 2]} {
                lset trial $to [concat [lindex $trial $to] $net]
            } else {
                set trial [linsert $trial $to [list $net]]
            }
        }
        if {![ChannelLegal $nets $below $trial]} {
            continue
        }
        lassign [ChannelDescend $nets $below $parallels $floor $trial $crossing] cost trial
        if {$cost < $best - 1e-6} {
            set best $cost
            set rows $trial
        }
    }

    # Drop empty rows at either end
    while {[llength $rows] && ![llength [lindex $rows 0]]} {
        set rows [lrange $rows 1 end]
    }
    while {[llength $rows] && ![llength [lindex $rows end]]} {
        set rows [lrange $rows 0 end-1]
    }
    return $rows
}

# Move one net, or add or drop an empty row, while that lowers the cost. Returns the cost and rows.
proc ::pauta::layout::ChannelDescend {nets below parallels floor rows {crossing 0}} {
    set best [ChannelCost $nets $rows $parallels $floor $crossing]
    set improved 1
    while {$improved} {
        set improved 0
        set candidates {}
        set count [llength $rows]
        for {set from 0} {$from < $count} {incr from} {
            foreach net [lindex $rows $from] {
                set without [lreplace $rows $from $from [lsearch -all -inline -not -exact [lindex $rows $from] $net]]
                for {set to 0} {$to < $count} {incr to} {
                    if {$to != $from} {
                        lappend candidates [lreplace $without $to $to [concat [lindex $without $to] $net]]
                    }
                }
                for {set to 0} {$to <= $count} {incr to} {
                    lappend candidates [linsert $without $to [list $net]]
                }
            }
        }
        for {set at 0} {$at <= $count} {incr at} {
            lappend candidates [linsert $rows $at {}]
            if {$at < $count && ![llength [lindex $rows $at]]} {
                lappend candidates [lreplace $rows $at $at]
            }
        }
        foreach candidate $candidates {
            set candidate [lmap row $candidate {lsort $row}]
            if {![ChannelLegal $nets $below $candidate]} {
                continue
            }
            set cost [ChannelCost $nets $candidate $parallels $floor $crossing]
            if {$cost < $best - 1e-6} {
                set best $cost
                set rows $candidate
                set improved 1
            }
        }
    }
    return [list $best $rows]
}

# Tell whether channel rows keep every net clear of its row mates and under the nets it must be below
proc ::pauta::layout::ChannelLegal {nets below rows} {
    variable sizes
    set space [dict get $sizes track_space]
    set index 0
    foreach row $rows {
        foreach net $row {
            set at($net) $index
        }
        set spans [lsort -integer -index 0 [lmap net $row {list [dict get $nets $net lo] [dict get $nets $net hi]}]]
        set end ""
        foreach span $spans {
            if {$end ne "" && [lindex $span 0] < $end + $space} {
                return 0
            }
            set end [lindex $span 1]
        }
        incr index
    }
    foreach pair $below {
        lassign $pair lower upper
        if {$at($lower) >= $at($upper)} {
            return 0
        }
    }
    return 1
}

# Cost of channel rows: the estimated wiring capacitance of every net, weighted, plus the worst
# one of a sensitive net, every coupling between sensitive nets above the limit, and the metal2 of
# the local nets that cross the channel, which grows with its height
proc ::pauta::layout::ChannelCost {nets rows parallels floor {crossing 0}} {
    lassign [ChannelEstimate $nets $rows $parallels $floor] capacitance couplings
    variable sizes
    variable wiring
    variable costs
    set cost [expr {[dict get $wiring row] * [llength $rows]}]
    if {$crossing} {
        set top [expr {max([llength $rows] - 1, $floor)}]
        set cost [expr {$cost + $crossing * [dict get $wiring stub_cap] * [dict get $sizes pitch] * $top}]
    }
    set worst 0.0
    dict for {net value} $capacitance {
        set weight [dict get $nets $net weight]
        set cost [expr {$cost + $weight * $value}]
        if {$weight == 1} {
            set worst [expr {max($worst, $value)}]
        }
    }
    set cost [expr {$cost + [dict get $wiring worst_weight] * $worst}]
    dict for {pair value} $couplings {
        set cost [expr {$cost + [dict get $wiring pair_penalty] * max(0, $value - [dict get $wiring pair_limit])}]
    }
    return $cost
}

# Estimate the wiring capacitance of each net in fF, and the couplings between sensitive nets
proc ::pauta::layout::ChannelEstimate {nets rows parallels floor} {
    variable sizes
    variable wiring
    set pitch [dict get $sizes pitch]
    set stubBase [dict get $wiring stub_base]
    set top [expr {max([llength $rows] - 1, $floor)}]

    # Price each net's track and stubs
    set capacitance [dict create]
    set couplings [dict create]
    set rowOf [dict create]
    set tracks {}
    set index 0
    foreach row $rows {
        foreach net $row {
            dict set rowOf $net $index
            set route [dict get $nets $net]
            set length [expr {[dict get $route n] * ($stubBase + $index * $pitch)
                + [dict get $route p] * ($stubBase + ($top - $index) * $pitch)}]
            dict set capacitance $net [expr {[dict get $wiring track_cap] * ([dict get $route hi] - [dict get $route lo])
                + [dict get $wiring stub_cap] * $length}]
            lappend tracks [list $net $index [dict get $route lo] [dict get $route hi]]
        }
        incr index
    }

    # Add the couplings, and keep those between sensitive nets
    CoupleStubs capacitance couplings $parallels $rowOf $top
    CoupleCrossings capacitance couplings $nets $tracks
    CoupleTracks capacitance couplings $nets $rows $tracks
    dict for {key value} $couplings {
        lassign $key first second
        if {![dict get $nets $first sensitive] || ![dict get $nets $second sensitive]} {
            dict unset couplings $key
        }
    }
    return [list $capacitance $couplings]
}

# Couple neighbouring stubs side by side, over the shorter of the two
proc ::pauta::layout::CoupleStubs {capacitanceName couplingsName parallels rowOf top} {
    upvar 1 $capacitanceName capacitance $couplingsName couplings
    variable sizes
    variable wiring
    set pitch [dict get $sizes pitch]
    set stubBase [dict get $wiring stub_base]
    foreach entry $parallels {
        lassign $entry first second row distance
        set lengths [lmap net [list $first $second] {
            expr {$stubBase + $pitch * ($row eq "n" ? [dict get $rowOf $net] : $top - [dict get $rowOf $net])}
        }]
        Couple capacitance couplings $first $second \
            [expr {[dict get $wiring pair_cap] / double($distance) * [tcl::mathfunc::min {*}$lengths]}]
    }
}

# Couple each stub to the tracks that it passes under on its way
proc ::pauta::layout::CoupleCrossings {capacitanceName couplingsName nets tracks} {
    upvar 1 $capacitanceName capacitance $couplingsName couplings
    variable wiring
    foreach track $tracks {
        lassign $track net row
        foreach side {n p} {
            foreach x [dict get $nets $net xs $side] {
                foreach other $tracks {
                    lassign $other otherNet otherRow otherLo otherHi
                    if {$otherNet ne $net && $x > $otherLo && $x < $otherHi
                            && ($side eq "n" ? $otherRow < $row : $otherRow > $row)} {
                        Couple capacitance couplings $net $otherNet [dict get $wiring cross_cap]
                    }
                }
            }
        }
    }
}

# Couple tracks up to three rows apart, less where tracks between them shield them
proc ::pauta::layout::CoupleTracks {capacitanceName couplingsName nets rows tracks} {
    upvar 1 $capacitanceName capacitance $couplingsName couplings
    variable wiring
    set rowCaps [dict get $wiring row_caps]
    foreach first $tracks {
        lassign $first net row lo hi
        foreach second $tracks {
            lassign $second other otherRow otherLo otherHi
            set distance [expr {$otherRow - $row}]
            set from [expr {max($lo, $otherLo)}]
            set to [expr {min($hi, $otherHi)}]
            if {$distance < 1 || $distance > [llength $rowCaps] || $to <= $from} {
                continue
            }
            set covered 0
            for {set between [expr {$row + 1}]} {$between < $otherRow} {incr between} {
                foreach middle [lindex $rows $between] {
                    set shieldFrom [expr {max($from, [dict get $nets $middle lo])}]
                    set shieldTo [expr {min($to, [dict get $nets $middle hi])}]
                    if {$shieldTo > $shieldFrom} {
                        incr covered [expr {$shieldTo - $shieldFrom}]
                    }
                }
            }
            set covered [expr {min($covered, $to - $from)}]
            set length [expr {$to - $from - (1 - [dict get $wiring shielded]) * $covered}]
            Couple capacitance couplings $net $other [expr {[lindex $rowCaps $distance-1] * $length}]
        }
    }
}

proc ::pauta::layout::Couple {capacitanceName couplingsName first second value} {
    upvar 1 $capacitanceName capacitance $couplingsName couplings
    dict set capacitance $first [expr {[dict get $capacitance $first] + $value}]
    dict set capacitance $second [expr {[dict get $capacitance $second] + $value}]
    set pair [lsort [list $first $second]]
    dict set couplings $pair [expr {([dict exists $couplings $pair] ? [dict get $couplings $pair] : 0) + $value}]
}

# Pack spans into rows, left edge first; nets is a dict of net -> {lo hi ...}, and below lists
# {lower upper} pairs, where upper waits until lower sits in an earlier row
proc ::pauta::layout::packRows {nets {below {}}} {
    variable sizes
    set rows {}
    set placed {}
    set waiting [lmap entry [lsort -integer -index 1 [lmap {net route} $nets {list $net [dict get $route lo]}]] {
        lindex $entry 0
    }]
    while {[llength $waiting]} {
        set row {}
        set end ""
        foreach net $waiting {
            set ready 1
            foreach pair $below {
                if {[lindex $pair 1] eq $net && [lindex $pair 0] ni $placed} {
                    set ready 0
                }
            }
            if {$ready && ($end eq "" || [dict get $nets $net lo] >= $end + [dict get $sizes track_space])} {
                lappend row $net
                set end [dict get $nets $net hi]
            }
        }
        if {![llength $row]} {
            return -code error -errorcode {PAUTA LAYOUT CHANNEL} \
                "the channel cannot route [join $waiting {, }]: their stubs block each other"
        }
        lappend rows $row
        lappend placed {*}$row
        set waiting [lmap net $waiting {expr {$net in $row ? [continue] : $net}}]
    }
    return $rows
}

# Routes: via runs, stubs to the channel, ties, via2s and tracks

# Split one row's vias, each {x y net}, into runs of one net whose neighbours along the row are at
# most reach apart; only another net's via splits a run of a net in free. The first via of a run
# carries the stub to the channel, and the others are joined to it on metal2 beside the row.
proc ::pauta::layout::runs {vias reach {free {}}} {
    set result {}
    set run {}
    foreach via [lsort -integer -index 0 $vias] {
        lassign $via x -> net
        if {[llength $run] && [lindex $run end 2] eq $net && ($x - [lindex $run end 0] <= $reach || $net in $free)} {
            lappend run $via
            continue
        }
        if {[llength $run]} {
            lappend result $run
        }
        set run [list $via]
    }
    if {[llength $run]} {
        lappend result $run
    }
    return $result
}

# Order and place both rows, then give each net a channel row over the rings and between them.
# Stubs of two nets that meet force one track under the other; when such rules form a loop, the
# rows are arranged again with a dearer price on stubs that meet. Returns the arrangement, the via
# runs of each row, the outer nets' vias, the local nets' crossings and those sent to the channel,
# the channel nets and the channel rows.
proc ::pauta::layout::routeRows {items blocks routes classes frame} {
    variable sizes
    variable costs
    set weights [dict get $classes weights]
    set local [dict get $classes local]
    set reach [expr {[dict get $sizes stub] + [dict get $sizes stub_space]}]
    set floor [expr {([dict get $frame ringGap] + [dict get $sizes pitch] - 1) / [dict get $sizes pitch]}]
    foreach factor {1 10 100} {
        set arrangement [arrange $items $blocks $weights [dict get $frame rowLeft] \
            [expr {$factor * [dict get $costs conflict_cost]}] $local]

        # Join neighbouring vias of one net, and keep the local nets that can be wired beside
        # their rows off the channel
        lassign [PlacedVias $items $arrangement [dict get $classes outer]] vias outerVias
        set runs [dict create]
        foreach row {n p} {
            dict set runs $row [runs [dict get $vias $row] [dict get $sizes join_reach] $local]
        }
        lassign [localRoutes $runs $local $reach] crossings channelled

        # Find each channel net's span, the stubs that would meet and the stubs side by side
        set stubs [ChannelStubs $runs $crossings $routes [dict get $frame left]]
        lassign [ChannelNets $stubs $weights] nets below
        set parallels [Parallels $runs $nets]
        try {
            set channelRows {}
            if {[dict size $nets]} {
                set channelRows [channel $nets [lsort -unique $below] $parallels $floor [CrossingWeight $crossings $weights]]
            }
            set failure ""
            break
        } trap {PAUTA LAYOUT CHANNEL} {message} {
            set failure $message
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    return [list $arrangement $runs $outerVias $crossings $channelled $nets $channelRows]
}

# Collect the vias of the placed items in each row, each {x y net item}, the outer nets' apart
proc ::pauta::layout::PlacedVias {items arrangement outer} {
    set vias [dict create n {} p {}]
    set outerVias [dict create n {} p {}]
    set index 0
    foreach item $items placement $arrangement {
        lassign $placement variant dx
        foreach via [dict get [lindex [dict get $item variants] $variant] vias] {
            lassign $via net x y
            set row [dict get $item row]
            dict lappend [expr {$net in [dict get $outer $row] ? "outerVias" : "vias"}] $row \
                [list [expr {$x + $dx}] $y $net $index]
        }
        incr index
    }
    return [list $vias $outerVias]
}

# Collect the stubs of every channel net as {row x}: the first via of each run, and a tie at the
# left side of the rings
proc ::pauta::layout::ChannelStubs {runs crossings routes left} {
    set stubs [dict create]
    foreach row {n p} {
        foreach run [dict get $runs $row] {
            if {![dict exists $crossings [lindex $run 0 2]]} {
                dict lappend stubs [lindex $run 0 2] [list $row [lindex $run 0 0]]
            }
        }
    }
    dict for {net route} [dict get $routes nets] {
        if {[dict get $route tie] ne ""} {
            dict lappend stubs $net [list [dict get $route tie] $left]
        }
    }
    return $stubs
}

# Find each channel net's span, weight and stubs, and the pairs {lower upper} of nets whose nfet
# and pfet stubs would meet
proc ::pauta::layout::ChannelNets {stubs weights} {
    variable sizes
    variable costs
    dict with sizes {}
    set reach [expr {$stub + $stub_space}]
    set nets [dict create]
    set below {}
    dict for {net list} $stubs {
        set xs [lmap entry $list {lindex $entry 1}]
        set lo [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
        set hi [expr {max([tcl::mathfunc::max {*}$xs] + $track_end, $lo + $track_min)}]
        set xs [dict create n {} p {}]
        foreach entry $list {
            dict lappend xs {*}$entry
        }
        dict set nets $net [dict create lo $lo hi $hi weight [dict get $weights $net] \
            sensitive [expr {[dict get $weights $net] > [dict get $costs quiet_weight]}] \
            n [llength [dict get $xs n]] p [llength [dict get $xs p]] xs $xs]
        foreach entry $list {
            lassign $entry row x
            if {$row ne "n"} {
                continue
            }
            dict for {other otherList} $stubs {
                foreach otherEntry $otherList {
                    lassign $otherEntry otherRow otherX
                    if {$other ne $net && $otherRow eq "p" && abs($otherX - $x) < $reach} {
                        lappend below [list $net $other]
                    }
                }
            }
        }
    }
    return [list $nets $below]
}

# List neighbouring stubs of sensitive nets as {net net row distance}
proc ::pauta::layout::Parallels {runs nets} {
    variable costs
    set parallels {}
    foreach row {n p} {
        set previous ""
        foreach run [lsort -integer -index {0 0} [dict get $runs $row]] {
            lassign [lindex $run 0] x -> net
            if {![dict exists $nets $net]} {
                continue
            }
            if {$previous ne ""} {
                lassign $previous lastX lastNet
                if {$net ne $lastNet && $x - $lastX < [dict get $costs parallel_reach]
                        && [dict get $nets $net sensitive] && [dict get $nets $lastNet sensitive]} {
                    lappend parallels [list $lastNet $net $row [expr {$x - $lastX}]]
                }
            }
            set previous [list $x $net]
        }
    }
    return $parallels
}

# Sum the weights of the local nets that cross the whole channel on metal2
proc ::pauta::layout::CrossingWeight {crossings weights} {
    set crossing 0
    dict for {net x} $crossings {
        if {$x ne ""} {
            incr crossing [dict get $weights $net]
        }
    }
    return $crossing
}

# Give the outer nets rows beyond the rings, the first over the ring itself. Returns the outer
# runs of each row, and the nets and track heights with the outer nets added.
proc ::pauta::layout::outerTracks {outerVias nets trackY frame} {
    variable sizes
    dict with sizes {}
    set halfDiff [expr {$ring_diff / 2}]
    set outerRuns [dict create]
    foreach row {n p} {
        dict set outerRuns $row [runs [dict get $outerVias $row] $join_reach]
        set spans [dict create]
        foreach run [dict get $outerRuns $row] {
            dict lappend spans [lindex $run 0 2] [lindex $run 0 0]
        }
        dict for {net xs} $spans {
            set lo [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
            dict set nets $net [dict create lo $lo hi [expr {max([tcl::mathfunc::max {*}$xs] + $track_end, $lo + $track_min)}]]
        }
        set index 0
        foreach outerRow [packRows [dict filter $nets script {net route} {dict exists $spans $net}]] {
            foreach net $outerRow {
                dict set trackY $net [expr {$row eq "n" ? $halfDiff - $index * $pitch : [dict get $frame ringTop p] + $index * $pitch}]
            }
            incr index
        }
    }
    return [list $outerRuns $nets $trackY]
}

# Take the first via of each run to its track, and join the others to it beside the row. Returns
# the shapes, the x of each net's stubs where they meet its track, and the y of each local net's
# join in each row.
proc ::pauta::layout::drawRuns {runs outerRuns shifts crossings trackY} {
    variable sizes
    dict with sizes {}
    set shapes {}
    set ends [dict create]
    set localJoins [dict create]
    foreach row {n p n p} list [list {*}[dict values $runs] {*}[dict values $outerRuns]] {
        foreach run $list {
            set run [lmap via $run {
                lassign $via x y net item
                list $x [expr {$y + [lindex $shifts $item]}] $net
            }]
            lassign [lindex $run 0] anchorX anchorY net
            if {[dict exists $crossings $net]} {
                lassign [LocalJoin $run $row [dict get $crossings $net]] joinShapes joinY
                lappend shapes {*}$joinShapes
                dict set localJoins $net $row $joinY
                continue
            }
            set ys [lmap via $run {lindex $via 1}]
            set toward [expr {[dict get $trackY $net] > $anchorY}]
            set joinY [expr {$toward ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
            lappend shapes {*}[Stub $anchorX $anchorY [dict get $trackY $net]]
            dict lappend ends $net $anchorX
            foreach via [lrange $run 1 end] {
                lassign $via x y
                lappend shapes {*}[Stub $x $y $joinY] \
                    [list m2 [expr {$anchorX - $stub / 2}] [expr {$joinY - $stub / 2}] \
                        [expr {$x + $stub / 2}] [expr {$joinY + $stub / 2}]]
            }
        }
    }
    return [list $shapes $ends $localJoins]
}

# Join a local net's vias on the channel side of its row, out to its crossing. The join is as tall
# as a via pad and no stub passes it, so that a crossing beside a stub leaves no notch. Returns the
# shapes and the join's y.
proc ::pauta::layout::LocalJoin {run row crossing} {
    variable sizes
    dict with sizes {}
    set ys [lmap via $run {lindex $via 1}]
    set joinY [expr {$row eq "n" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
    set xs [lmap via $run {lindex $via 0}]
    lappend xs {*}$crossing
    set shapes {}
    foreach via $run {
        lassign $via x y
        lappend shapes [list via1 [expr {$x - $via1 / 2}] [expr {$y - $via1 / 2}] [expr {$x + $via1 / 2}] [expr {$y + $via1 / 2}]] \
            [list m2 [expr {$x - $stub / 2}] [expr {min($y, $joinY) - $via1_pad / 2}] \
                [expr {$x + $stub / 2}] [expr {max($y, $joinY) + $via1_pad / 2}]]
    }
    lappend shapes [list m2 [expr {[tcl::mathfunc::min {*}$xs] - $stub / 2}] [expr {$joinY - $via1_pad / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $stub / 2}] [expr {$joinY + $via1_pad / 2}]]
    return [list $shapes $joinY]
}

# Cross the channel on metal2 under the tracks
proc ::pauta::layout::drawCrossings {crossings localJoins} {
    variable sizes
    set half [expr {[dict get $sizes stub] / 2}]
    set shapes {}
    dict for {net x} $crossings {
        if {$x ne ""} {
            lappend shapes [list m2 [expr {$x - $half}] [dict get $localJoins $net n] \
                [expr {$x + $half}] [dict get $localJoins $net p]]
        }
    }
    return $shapes
}

# Tie a ring net's track to its ring at the left side. Returns the shapes and the stub ends with
# the ties added.
proc ::pauta::layout::drawTies {routes frame trackY ends} {
    variable sizes
    set pitch [dict get $sizes pitch]
    set left [dict get $frame left]
    set shapes {}
    dict for {net route} [dict get $routes nets] {
        set row [dict get $route tie]
        if {$row eq ""} {
            continue
        }
        if {$row eq "n"} {
            set ringY [expr {[dict get $frame ringTop n] - $pitch}]
        } else {
            set ringY [expr {[dict get $frame ringBottom p] + $pitch}]
        }
        lappend shapes {*}[Stub $left $ringY [dict get $trackY $net]]
        dict lappend ends $net $left
    }
    return [list $shapes $ends]
}

# Put one via2 where each stub meets its track. Stubs of one net that land too close for two vias
# share the via of the leftmost, joined to it on metal2.
proc ::pauta::layout::drawVias {ends trackY} {
    variable sizes
    dict with sizes {}
    set reach [expr {$stub + $stub_space}]
    set shapes {}
    dict for {net list} $ends {
        set y [dict get $trackY $net]
        set kept ""
        foreach x [lsort -integer -unique $list] {
            if {$kept ne "" && $x - $kept < $reach} {
                lappend shapes [list m2 [expr {$kept - $stub / 2}] [expr {$y - $via2_pad / 2}] \
                    [expr {$x + $stub / 2}] [expr {$y + $via2_pad / 2}]]
                continue
            }
            lappend shapes [list via2 [expr {$x - $via2 / 2}] [expr {$y - $via2 / 2}] \
                [expr {$x + $via2 / 2}] [expr {$y + $via2 / 2}]]
            set kept $x
        }
    }
    return $shapes
}

# Draw the tracks on metal3. Returns the shapes and each net's track box.
proc ::pauta::layout::drawTracks {trackY nets} {
    variable sizes
    set half [expr {[dict get $sizes track] / 2}]
    set shapes {}
    set trackBoxes [dict create]
    dict for {net y} $trackY {
        set box [list [dict get $nets $net lo] [expr {$y - $half}] [dict get $nets $net hi] [expr {$y + $half}]]
        lappend shapes [list m3 {*}$box]
        dict set trackBoxes $net $box
    }
    return [list $shapes $trackBoxes]
}

# Return the via1 and metal2 stub that take a terminal at (x, y) to a track
proc ::pauta::layout::Stub {x y trackCentre} {
    variable sizes
    dict with sizes {}
    set low [expr {min($y - $via1_pad / 2, $trackCentre - $via2_pad / 2)}]
    set high [expr {max($y + $via1_pad / 2, $trackCentre + $via2_pad / 2)}]
    list [list via1 [expr {$x - $via1 / 2}] [expr {$y - $via1 / 2}] [expr {$x + $via1 / 2}] [expr {$y + $via1 / 2}]] \
        [list m2 [expr {$x - $stub / 2}] $low [expr {$x + $stub / 2}] $high]
}

# Placement search over the blocks of both rows

# Order and place the blocks of both rows so that every net spans as little as it can. The wider
# row is packed from the left; blocks of the narrower row are slid under their connections.
# Returns {variant dx} for each item.
proc ::pauta::layout::arrange {items blocks weights left conflictCost {locals {}}} {
    # Number the nets and lay out every block in each of its states
    lassign [NumberNets $weights $locals] numbers weightList localNumbers
    lassign [BlockShapes $items $blocks $numbers] shapes widths
    set widerRow [expr {[dict get $widths p] > [dict get $widths n] ? "p" : "n"}]
    set narrowerRow [expr {$widerRow eq "p" ? "n" : "p"}]
    set search [dict create \
        cost [list ArrangementCost $shapes $weightList $localNumbers $widerRow $narrowerRow $left $conflictCost] \
        widerCounts [lmap states [dict get $shapes $widerRow] {llength $states}] \
        narrowerCounts [lmap states [dict get $shapes $narrowerRow] {llength $states}] \
        movers [Movers [dict get $shapes $widerRow] $localNumbers]]

    # Improve from the design order. Without local nets, restarts from shaken orders are left out
    # because this cost ranked some of them better although they extracted worse.
    set widerOrder {}
    for {set block 0} {$block < [llength [dict get $blocks $widerRow]]} {incr block} {
        lappend widerOrder [list $block 0]
    }
    set narrowerStates [lrepeat [llength [dict get $blocks $narrowerRow]] 0]
    lassign [Descend $search $widerOrder $narrowerStates] best placed widerOrder narrowerStates
    if {[llength [dict get $search movers]]} {
        set placed [lindex [Shake $search $widerOrder $narrowerStates $best $placed] 1]
    }
    return [ItemPlacements $items $shapes $placed]
}

# Number the nets in the order of their weights. Returns the numbers, the weight of each number
# and the numbers of the local nets.
proc ::pauta::layout::NumberNets {weights locals} {
    set numbers [dict create]
    set weightList {}
    set localNumbers {}
    dict for {net weight} $weights {
        if {$net in $locals} {
            lappend localNumbers [llength $weightList]
        }
        dict set numbers $net [llength $weightList]
        lappend weightList $weight
    }
    return [list $numbers $weightList $localNumbers]
}

# Lay out every block of each row in each of its states. Returns, for each row, a list for each
# block of {width first last terminals placements} for each state, and the width of each row.
proc ::pauta::layout::BlockShapes {items blocks numbers} {
    set shapes [dict create]
    set widths [dict create]
    foreach row {n p} {
        set total 0
        set rowShapes {}
        foreach block [dict get $blocks $row] {
            set states {}
            set count [lindex [BlockStates $items $block] 0]
            for {set state 0} {$state < $count} {incr state} {
                lassign [BlockShape $items $block $state] width first last terminals placements
                set numbered {}
                foreach {net x} $terminals {
                    lappend numbered [dict get $numbers $net] $x
                }
                lappend states [list $width $first $last $numbered $placements]
            }
            lappend rowShapes $states
            incr total [lindex $states 0 0]
        }
        dict set shapes $row $rowShapes
        dict set widths $row $total
    }
    return [list $shapes $widths]
}

# Return the wider row's blocks on local nets, which may move and turn in one step
proc ::pauta::layout::Movers {widerShapes localNumbers} {
    set movers {}
    set block 0
    foreach states $widerShapes {
        foreach state $states {
            foreach {net x} [lindex $state 3] {
                if {$net in $localNumbers && $block ni $movers} {
                    lappend movers $block
                }
            }
        }
        incr block
    }
    return $movers
}

# Shake the wider row while local nets still miss their wiring, three blocks at a time and with a
# fixed seed, and keep what descends lower. Returns the cost, the placement, the wider row's order
# and the narrower row's states.
proc ::pauta::layout::Shake {search widerOrder narrowerStates best placed} {
    variable costs
    set widerCounts [dict get $search widerCounts]
    set widerCount [llength $widerOrder]
    set localCost [lindex [{*}[dict get $search cost] $widerOrder $narrowerStates] 2]
    set seed 1
    for {set kick 0} {$kick < [dict get $costs local_kicks] && $localCost > 0} {incr kick} {
        set order $widerOrder
        for {set change 0} {$change < 3} {incr change} {
            set block [Random seed $widerCount]
            set from [lsearch -index 0 $order $block]
            set order [lreplace $order $from $from]
            set order [linsert $order [Random seed [expr {[llength $order] + 1}]] \
                [list $block [Random seed [lindex $widerCounts $block]]]]
        }
        lassign [Descend $search $order $narrowerStates] cost layout order states
        if {$cost < $best - 1e-6} {
            set best $cost
            set localCost [lindex [{*}[dict get $search cost] $order $states] 2]
            set placed $layout
            set widerOrder $order
            set narrowerStates $states
        }
    }
    return [list $best $placed $widerOrder $narrowerStates]
}

# Give each item its variant and shift from the placed blocks
proc ::pauta::layout::ItemPlacements {items shapes placed} {
    set result [lrepeat [llength $items] {}]
    dict for {row list} $placed {
        foreach entry $list {
            lassign $entry block state start
            foreach placement [lindex [dict get $shapes $row] $block $state 4] {
                lassign $placement item variant shift
                lset result $item [list $variant [expr {$start + $shift}]]
            }
        }
    }
    return $result
}

# Return a number from 0 to limit - 1 and advance the seed (a linear congruential generator)
proc ::pauta::layout::Random {seedName limit} {
    upvar 1 $seedName seed
    set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
    expr {($seed >> 16) % $limit}
}

# Change one block's state or place, one mover's place and state together, the place of a run of
# blocks that holds a mover, or one slid block's state, while that lowers the cost.
# Returns the cost, the placement, the wider row's order and the narrower row's states.
proc ::pauta::layout::Descend {search widerOrder narrowerStates} {
    set costOf [dict get $search cost]
    lassign [{*}$costOf $widerOrder $narrowerStates] best placed
    set improved 1
    while {$improved} {
        set improved 0
        set candidates {}
        foreach order [WiderCandidates $search $widerOrder] {
            lappend candidates [list $order $narrowerStates]
        }
        set narrowerCounts [dict get $search narrowerCounts]
        for {set i 0} {$i < [llength $narrowerStates]} {incr i} {
            for {set state 0} {$state < [lindex $narrowerCounts $i]} {incr state} {
                if {$state != [lindex $narrowerStates $i]} {
                    lappend candidates [list $widerOrder [lreplace $narrowerStates $i $i $state]]
                }
            }
        }
        foreach candidate $candidates {
            lassign $candidate order states
            lassign [{*}$costOf $order $states] cost layout
            if {$cost < $best - 1e-6} {
                set best $cost
                set placed $layout
                set widerOrder $order
                set narrowerStates $states
                set improved 1
            }
        }
    }
    return [list $best $placed $widerOrder $narrowerStates]
}

# List the wider row's orders one step from the given one: each block in another state, moved to
# another place, moved and turned if it is a mover, or swapped with a later block, and each run
# of two or three blocks that holds a mover moved to another place
proc ::pauta::layout::WiderCandidates {search widerOrder} {
    set widerCounts [dict get $search widerCounts]
    set movers [dict get $search movers]
    set count [llength $widerOrder]
    set candidates {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $widerOrder $i] block current
        for {set state 0} {$state < [lindex $widerCounts $block]} {incr state} {
            if {$state != $current} {
                lappend candidates [lreplace $widerOrder $i $i [list $block $state]]
            }
        }
        for {set j 0} {$j < $count} {incr j} {
            if {$j == $i} {
                continue
            }
            set moved [lreplace $widerOrder $i $i]
            lappend candidates [linsert $moved $j [lindex $widerOrder $i]]
            if {$block in $movers} {
                for {set state 0} {$state < [lindex $widerCounts $block]} {incr state} {
                    if {$state != $current} {
                        lappend candidates [linsert $moved $j [list $block $state]]
                    }
                }
            }
            if {$j > $i + 1} {
                set swapped $widerOrder
                lset swapped $i [lindex $widerOrder $j]
                lset swapped $j [lindex $widerOrder $i]
                lappend candidates $swapped
            }
        }
        if {[llength $movers]} {
            lappend candidates {*}[RunCandidates $widerOrder $i $movers]
        }
    }
    return $candidates
}

# List the orders that move the run of two or three blocks from position i, if it holds a mover
proc ::pauta::layout::RunCandidates {widerOrder i movers} {
    set candidates {}
    foreach length {2 3} {
        set last [expr {$i + $length - 1}]
        if {$last >= [llength $widerOrder]
                || ![llength [lmap entry [lrange $widerOrder $i $last] {expr {[lindex $entry 0] in $movers ? 1 : [continue]}}]]} {
            continue
        }
        set rest [lreplace $widerOrder $i $last]
        for {set j 0} {$j <= [llength $rest]} {incr j} {
            if {$j != $i} {
                lappend candidates [linsert $rest $j {*}[lrange $widerOrder $i $last]]
            }
        }
    }
    return $candidates
}

# Cost one arrangement: the packed wider row in the given order, the narrower row slid under its
# connections. Nets are numbered; weights holds the weight of each, and locals the numbers of the
# local nets. Returns the cost, each row's blocks as {block state x}, and the part of the cost that
# the local nets pay.
proc ::pauta::layout::ArrangementCost {shapes weights locals widerRow narrowerRow left conflictCost widerOrder narrowerStates} {
    variable sizes
    set passing [expr {[dict get $sizes stub] + [dict get $sizes stub_space]}]
    set widerShapes [dict get $shapes $widerRow]
    set narrowerShapes [dict get $shapes $narrowerRow]

    # Pack the wider row, then slide the narrower one under it
    lassign [PackWider $widerShapes $widerOrder $left [llength $weights]] widerPlaced widerTotal widerCount right
    set starts [SlideNarrower $narrowerShapes $narrowerStates $weights $widerTotal $widerCount $left $right]
    set narrowerPlaced {}
    foreach state $narrowerStates start $starts {
        lappend narrowerPlaced [list [llength $narrowerPlaced] $state $start]
    }
    set lists [dict create \
        $widerRow [lsort -integer -index 0 [TerminalList $widerShapes $widerPlaced]] \
        $narrowerRow [lsort -integer -index 0 [TerminalList $narrowerShapes $narrowerPlaced]]]

    # Add up spans, the most spans over one place, terminals, neighbouring stubs of different
    # sensitive nets, and stubs that meet
    set cost [SpanCost 0.0 $weights $locals [dict values $lists]]
    set cost [NeighbourCost $cost $weights $locals [dict values $lists]]
    set conflicts [Conflicts [dict get $lists n] [dict get $lists p] $passing]
    set cost [expr {$cost + $conflictCost * $conflicts}]

    # Price the local nets that cannot be wired beside their rows
    set localCost 0.0
    if {[llength $locals]} {
        set localCost [LocalCost [localWiring $lists $locals $passing]]
    }
    return [list [expr {$cost + $localCost}] [dict create $widerRow $widerPlaced $narrowerRow $narrowerPlaced] $localCost]
}

# Pack the wider row's blocks from the left in the given order. Returns each block as
# {block state x}, the summed x and the count of the terminals of each net, and the row's right end.
proc ::pauta::layout::PackWider {widerShapes widerOrder left netCount} {
    set cursor $left
    set previous ""
    set placed {}
    set total [lrepeat $netCount 0.0]
    set count [lrepeat $netCount 0]
    foreach entry $widerOrder {
        lassign $entry block state
        lassign [lindex $widerShapes $block $state] width first last terminals
        if {$previous ne ""} {
            incr cursor [Gap $previous $first]
        }
        lappend placed [list $block $state $cursor]
        foreach {net x} $terminals {
            lset total $net [expr {[lindex $total $net] + $x + $cursor}]
            lset count $net [expr {[lindex $count $net] + 1}]
        }
        set cursor [expr {$cursor + $width}]
        set previous $last
    }
    return [list $placed $total $count $cursor]
}

# Slide the narrower row's blocks to the mean of the terminals they connect to, first those of
# the wider row, then those of both rows. Returns the start of each block.
proc ::pauta::layout::SlideNarrower {narrowerShapes narrowerStates weights widerTotal widerCount left right} {
    set chosen {}
    set starts {}
    set cursor $left
    set previous ""
    foreach states $narrowerShapes state $narrowerStates {
        set shape [lindex $states $state]
        lappend chosen $shape
        lassign $shape width first last
        if {$previous ne ""} {
            incr cursor [Gap $previous $first]
        }
        lappend starts $cursor
        set cursor [expr {$cursor + $width}]
        set previous $last
    }
    set right [expr {max($right, $cursor)}]
    foreach round {wider both} {
        set total $widerTotal
        set count $widerCount
        if {$round eq "both"} {
            foreach shape $chosen start $starts {
                foreach {net x} [lindex $shape 3] {
                    lset total $net [expr {[lindex $total $net] + $x + $start}]
                    lset count $net [expr {[lindex $count $net] + 1}]
                }
            }
        }
        set entries [lsort -real -index 0 [SlideTargets $chosen $starts $weights $total $count [expr {$round eq "both"}]]]
        foreach entry $entries start [clump [lmap entry $entries {lreplace $entry 1 1}] $left $right] {
            lset starts [lindex $entry 1] $start
        }
    }
    return $starts
}

# Return {target block width first last} for each slid block, its target the weighted mean of the
# terminals that its nets reach, leaving out its own terminals when own is set
proc ::pauta::layout::SlideTargets {chosen starts weights total count own} {
    set entries {}
    set block 0
    foreach shape $chosen start $starts {
        lassign $shape width first last terminals
        set pull 0.0
        set weight 0.0
        foreach {net x} $terminals {
            set netTotal [lindex $total $net]
            set others [lindex $count $net]
            if {$own} {
                foreach {other otherX} $terminals {
                    if {$other == $net} {
                        set netTotal [expr {$netTotal - $otherX - $start}]
                        incr others -1
                    }
                }
            }
            if {$others > 0} {
                set netWeight [lindex $weights $net]
                set pull [expr {$pull + $netWeight * ($netTotal / $others - $x)}]
                set weight [expr {$weight + $netWeight}]
            }
        }
        lappend entries [list [expr {$weight > 0 ? $pull / $weight : $start}] $block $width $first $last]
        incr block
    }
    return $entries
}

# List the terminals of a row's placed blocks as {x net}
proc ::pauta::layout::TerminalList {rowShapes placed} {
    set list {}
    foreach entry $placed {
        lassign $entry block state start
        foreach {net x} [lindex $rowShapes $block $state 3] {
            lappend list [list [expr {$x + $start}] $net]
        }
    }
    return $list
}

# Add to a cost the weighted span of every net over both rows' terminal lists, and the price of the
# most spans of non-local nets over one place
proc ::pauta::layout::SpanCost {cost weights locals lists} {
    variable sizes
    variable costs
    set trackGap [expr {2 * [dict get $sizes track_end] + [dict get $sizes track_space]}]
    set netCount [llength $weights]
    set low [lrepeat $netCount ""]
    set high [lrepeat $netCount ""]
    set count [lrepeat $netCount 0]
    foreach list $lists {
        foreach entry $list {
            lassign $entry x net
            if {[lindex $low $net] eq "" || $x < [lindex $low $net]} {
                lset low $net $x
            }
            if {[lindex $high $net] eq "" || $x > [lindex $high $net]} {
                lset high $net $x
            }
            lset count $net [expr {[lindex $count $net] + 1}]
        }
    }
    set events {}
    set net 0
    foreach weight $weights lo $low hi $high number $count {
        if {$number} {
            set cost [expr {$cost + $weight * ($hi - $lo)}]
            if {$net ni $locals} {
                lappend events [list $lo 1] [list [expr {$hi + $trackGap}] -1]
            }
        }
        incr net
    }
    set depth 0
    set deepest 0
    foreach event [lsort -integer -index 0 [lsort -integer -index 1 $events]] {
        incr depth [lindex $event 1]
        set deepest [expr {max($deepest, $depth)}]
    }
    return [expr {$cost + [dict get $costs density_cost] * $deepest}]
}

# Add to a cost, along each row's terminals sorted by x, a price for every terminal that starts a
# new run of its net, and one for neighbouring terminals of different sensitive nets that stand
# closer than the reach
proc ::pauta::layout::NeighbourCost {cost weights locals lists} {
    variable sizes
    variable costs
    set terminalCost [dict get $costs terminal_cost]
    set quiet [dict get $costs quiet_weight]
    set parallelCost [dict get $costs parallel_cost]
    set reach [dict get $costs parallel_reach]
    set joinReach [dict get $sizes join_reach]
    foreach list $lists {
        set lastX ""
        foreach entry $list {
            lassign $entry x net
            if {$lastX eq "" || $net != $lastNet || ($x - $lastX > $joinReach && $net ni $locals)} {
                set cost [expr {$cost + [lindex $weights $net] * $terminalCost}]
            }
            if {$lastX ne "" && $net != $lastNet && [lindex $weights $net] > $quiet && [lindex $weights $lastNet] > $quiet} {
                set cost [expr {$cost + $parallelCost * max(0, $reach - ($x - $lastX))}]
            }
            set lastX $x
            set lastNet $net
        }
    }
    return $cost
}

# Price the failures of local wiring: each extra run of a split net, and each net that misses its
# crossing or meets another, by how far
proc ::pauta::layout::LocalCost {wiring} {
    variable costs
    set localBreak [dict get $costs local_break]
    set localCost 0.0
    foreach failure [lindex $wiring 1] {
        lassign $failure net kind detail
        switch -- $kind {
            split {
                set localCost [expr {$localCost + $localBreak * ([lindex $detail 1] - 1)}]
            }
            miss {
                set localCost [expr {$localCost + $localBreak + $detail}]
            }
            meet {
                set localCost [expr {$localCost + $localBreak + [lindex $detail 2]}]
            }
        }
    }
    return $localCost
}

# Count the pairs of an nfet stub and a pfet stub of different nets that stand too close to pass
# each other. Both lists hold {x net} sorted by x.
proc ::pauta::layout::Conflicts {lower upper reach} {
    set count 0
    set start 0
    foreach entry $lower {
        lassign $entry x net
        while {$start < [llength $upper] && [lindex $upper $start 0] <= $x - $reach} {
            incr start
        }
        for {set index $start} {$index < [llength $upper]} {incr index} {
            lassign [lindex $upper $index] otherX otherNet
            if {$otherX >= $x + $reach} {
                break
            }
            if {$otherNet ne $net} {
                incr count
            }
        }
    }
    return $count
}

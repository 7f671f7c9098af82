# Devices into rows: pairs, nests and blocks

# Find the differential pairs: equal devices of one row whose common source is not a rail
proc ::pauta::layout::pairs {design routes} {
    set devices [dict get $design devices]
    set rails [dict values [dict get $routes rings]]
    set taken {}
    set found {}
    dict for {first one} $devices {
        lassign [dict get $one pins] drain -> source
        if {$first in $taken || $source in $rails} {
            continue
        }
        dict for {second other} $devices {
            if {$second eq $first || $second in $taken
                    || [dict get $routes rows $second] ne [dict get $routes rows $first]
                    || [lindex [dict get $other pins] 2] ne $source
                    || [lindex [dict get $other pins] 0] eq $drain
                    || [dict get $other model] ne [dict get $one model]} {
                continue
            }
            if {[dict get $other w] == [dict get $one w] && [dict get $other l] == [dict get $one l]
                    && [dict get $other units] == [dict get $one units]} {
                lappend found [list $first $second]
                lappend taken $first $second
                break
            }
        }
    }
    return $found
}

# Find the pairs that wrap another pair of their row: each side shares a local net with one side
# of the other pair, and the other pair is wider, or as wide and named first. Returns {outer inner}
# for each, with outer turned so that its first device shares with the first of inner.
proc ::pauta::layout::nests {design routes pairs local widths} {
    if {![llength $local]} {
        return {}
    }
    set devices [dict get $design devices]
    set sides [dict create]
    foreach pair $pairs {
        lassign $pair first second
        set firstNets [lmap net [lrange [dict get $devices $first pins] 0 2] {expr {$net in $local ? $net : [continue]}}]
        set secondNets [lmap net [lrange [dict get $devices $second pins] 0 2] {expr {$net in $local ? $net : [continue]}}]
        dict set sides $first [lmap net $firstNets {expr {$net in $secondNets ? [continue] : $net}}]
        dict set sides $second [lmap net $secondNets {expr {$net in $firstNets ? [continue] : $net}}]
    }
    set result {}
    set used {}
    foreach outer $pairs {
        lassign $outer outerFirst outerSecond
        set outerWidth [expr {[dict get $widths $outerFirst] + [dict get $widths $outerSecond]}]
        foreach inner $pairs {
            lassign $inner innerFirst innerSecond
            set innerWidth [expr {[dict get $widths $innerFirst] + [dict get $widths $innerSecond]}]
            if {$inner eq $outer || $outerFirst in $used || $innerFirst in $used
                    || [dict get $routes rows $outerFirst] ne [dict get $routes rows $innerFirst]
                    || $outerWidth > $innerWidth
                    || ($outerWidth == $innerWidth && [lsearch $pairs $outer] < [lsearch $pairs $inner])} {
                continue
            }
            set shares [lmap {one other} [list $outerFirst $innerFirst $outerSecond $innerSecond \
                    $outerSecond $innerFirst $outerFirst $innerSecond] {
                expr {[llength [lmap net [dict get $sides $one] {expr {$net in [dict get $sides $other] ? $net : [continue]}}]] > 0}
            }]
            if {[lindex $shares 0] && [lindex $shares 1]} {
                lappend result [list $outer $inner]
            } elseif {[lindex $shares 2] && [lindex $shares 3]} {
                lappend result [list [lreverse $outer] $inner]
            } else {
                continue
            }
            lappend used {*}$outer {*}$inner
        }
    }
    return $result
}

# Collect every generated instance with its ways to connect. Returns the items and the item
# numbers of each device.
proc ::pauta::layout::collectItems {design routes devices outer} {
    set rings [dict get $routes rings]
    set items {}
    set copiesOf [dict create]
    dict for {device properties} [dict get $design devices] {
        set row [dict get $routes rows $device]
        set generator sky130::sky130_fd_pr__[dict get $properties model]
        set parameters [generatorParameters $properties $row]
        if {![dict exists $devices [list $generator $parameters]]} {
            error "the device probe has no cell for $device ($generator $parameters)"
        }
        set geometry [dict get $devices [list $generator $parameters]]
        set ringNet [expr {[dict exists $rings $row] ? [dict get $rings $row] : ""}]
        set choices [variants $geometry [dict get $properties pins] $ringNet $row [dict get $outer $row]]
        set copies [expr {[dict get $properties units] / [fingers $properties]}]
        for {set copy 1} {$copy <= $copies} {incr copy} {
            dict lappend copiesOf $device [llength $items]
            lappend items [dict create name [expr {$copies > 1 ? "${device}_$copy" : $device}] \
                row $row model [dict get $properties model] fingers [fingers $properties] \
                properties $properties generator $generator parameters $parameters \
                geometry $geometry variants $choices]
        }
    }
    return [list $items $copiesOf]
}

# Keep each pair side by side, the second mirrored, and wrap a pair that shares local nets with a
# wider one around it. Returns the blocks of each row, each block a list of {item mirrored group}.
proc ::pauta::layout::groupBlocks {design routes items copiesOf pairs local} {
    set nested [nests $design $routes $pairs $local [DeviceWidths $items $copiesOf]]
    set seconds [lmap pair $pairs {lindex $pair 1}]
    set blocks [dict create n {} p {}]
    set done {}
    dict for {device properties} [dict get $design devices] {
        set row [dict get $routes rows $device]
        if {$device in $done} {
            continue
        }
        set nest ""
        foreach entry $nested {
            if {$device in [concat {*}$entry]} {
                set nest $entry
            }
        }
        if {$nest ne ""} {
            dict lappend blocks $row [NestedBlock $nest $copiesOf]
            lappend done {*}[concat {*}$nest]
            continue
        }
        set pair [lsearch -inline -index 0 $pairs $device]
        if {$pair ne ""} {
            set block [lmap item [dict get $copiesOf $device] {list $item 0}]
            foreach item [lreverse [dict get $copiesOf [lindex $pair 1]]] {
                lappend block [list $item 1]
            }
            dict lappend blocks $row $block
        } elseif {$device ni $seconds} {
            foreach item [dict get $copiesOf $device] {
                dict lappend blocks $row [list [list $item 0]]
            }
        }
    }
    return $blocks
}

# Return the drawn width of each device, all its items side by side
proc ::pauta::layout::DeviceWidths {items copiesOf} {
    set widths [dict create]
    dict for {device copies} $copiesOf {
        set width 0
        foreach item $copies {
            lassign [dict get [lindex [dict get [lindex $items $item] variants] 0] footprint] x0 -> x1
            incr width [expr {$x1 - $x0}]
        }
        dict set widths $device $width
    }
    return $widths
}

# Return the block of a nest {outer inner}: the outer pair's first device, the inner pair, then the
# outer pair's second device mirrored. The outer pair turns as group 1, the inner as group 0.
proc ::pauta::layout::NestedBlock {nest copiesOf} {
    lassign $nest around within
    set block {}
    foreach {member mirrored group} [list [lindex $around 0] 0 1 [lindex $within 0] 0 0 \
            [lindex $within 1] 1 0 [lindex $around 1] 1 1] {
        set copies [dict get $copiesOf $member]
        foreach item [expr {$mirrored ? [lreverse $copies] : $copies}] {
            lappend block [list $item $mirrored $group]
        }
    }
    return $block
}

# Return the space between neighbouring devices of two models
proc ::pauta::layout::Gap {previous next} {
    variable sizes
    expr {$previous eq $next ? [dict get $sizes gap] : [dict get $sizes gap_mixed]}
}

# Count the states of a block: each of its groups of items, {item mirrored group} with group 0 if
# left out, turns on its own, so the counts of the groups multiply
proc ::pauta::layout::BlockStates {items block} {
    set counts [dict create]
    foreach entry $block {
        lassign $entry item -> group
        if {$group eq ""} {
            set group 0
        }
        if {![dict exists $counts $group]} {
            dict set counts $group [llength [dict get [lindex $items $item] variants]]
        }
    }
    set total 1
    foreach group [lsort -integer [dict keys $counts]] {
        set total [expr {$total * [dict get $counts $group]}]
    }
    return [list $total $counts]
}

# Lay out one block in one state from x = 0: width, first and last model, terminals, placements
proc ::pauta::layout::BlockShape {items block state} {
    set cursor 0
    set previous ""
    set terminals {}
    set placements {}

    # Split the state into one for each group, group 0 turning fastest
    set counts [lindex [BlockStates $items $block] 1]
    set rest $state
    set states [dict create]
    foreach group [lsort -integer [dict keys $counts]] {
        dict set states $group [expr {$rest % [dict get $counts $group]}]
        set rest [expr {$rest / [dict get $counts $group]}]
    }
    foreach entry $block {
        lassign $entry item mirrored group
        if {$group eq ""} {
            set group 0
        }
        set record [lindex $items $item]
        set own [dict get $states $group]
        set variant [expr {$mirrored ? [dict get [lindex [dict get $record variants] $own] mirror] : $own}]
        set chosen [lindex [dict get $record variants] $variant]
        lassign [dict get $chosen footprint] x0 -> x1
        set model [dict get $record model]
        if {$previous ne ""} {
            incr cursor [Gap $previous $model]
        }
        set shift [expr {$cursor - $x0}]
        lappend placements [list $item $variant $shift]
        foreach {net x} [dict get $chosen terminals] {
            lappend terminals $net [expr {$x + $shift}]
        }
        set cursor [expr {$x1 + $shift}]
        set previous $model
    }
    set first [dict get [lindex $items [lindex $block 0 0]] model]
    return [list $cursor $first $previous $terminals $placements]
}

# Place clusters of blocks as near their targets as the row allows, keeping their order.
# Each entry is {target width first last}; the result is the left edge of each.
proc ::pauta::layout::clump {entries left right} {
    set clusters {}
    set index 0
    foreach entry $entries {
        lassign $entry target width first last
        set cluster [list $target 1 $width $first $last [list [list $index 0]]]
        incr index
        while {[llength $clusters]} {
            lassign [lindex $clusters end] sum count span head tail members
            set spacing [Gap $tail [lindex $cluster 3]]
            if {[ClusterStart [lindex $clusters end] $left $right] + $span + $spacing
                    <= [ClusterStart $cluster $left $right]} {
                break
            }
            set shift [expr {$span + $spacing}]
            lassign $cluster otherSum otherCount otherSpan -> otherTail otherMembers
            foreach member $otherMembers {
                lassign $member position offset
                lappend members [list $position [expr {$offset + $shift}]]
            }
            set cluster [list [expr {$sum + $otherSum - $otherCount * $shift}] [expr {$count + $otherCount}] \
                [expr {$shift + $otherSpan}] $head $otherTail $members]
            set clusters [lrange $clusters 0 end-1]
        }
        lappend clusters $cluster
    }
    set starts [lrepeat $index 0]
    foreach cluster $clusters {
        set start [ClusterStart $cluster $left $right]
        foreach member [lindex $cluster 5] {
            lassign $member position offset
            lset starts $position [expr {$start + $offset}]
        }
    }
    return $starts
}

# Return where a cluster starts: the mean of its members' targets, kept inside the row
proc ::pauta::layout::ClusterStart {cluster left right} {
    lassign $cluster sum count span
    set start [expr {round(double($sum) / $count)}]
    expr {max($left, min($start, $right - $span))}
}

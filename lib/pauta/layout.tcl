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

# Map each net to its terminals, as {device pin} pairs in design order
proc ::pauta::layout::terminals {design} {
    set nets [dict create]
    dict for {device properties} [dict get $design devices] {
        foreach pin {d g s b} net [dict get $properties pins] {
            dict lappend nets $net [list $device $pin]
        }
    }
    return $nets
}

# Check a design against what the generator can draw and return its routes
proc ::pauta::layout::routes {design} {
    variable rows
    set bulks [dict create n {} p {}]
    set rowOf [dict create]
    dict for {device properties} [dict get $design devices] {
        set model [dict get $properties model]
        if {![dict exists $rows $model]} {
            error "device $device: model $model has no layout generator (supported: [dict keys $rows])"
        }
        set row [dict get $rows $model]
        dict set rowOf $device $row
        set bulk [lindex [dict get $properties pins] 3]
        if {$bulk ni [dict get $bulks $row]} {
            dict lappend bulks $row $bulk
        }
    }

    # Find the ring net of each row
    set rings [dict create]
    foreach row {n p} tap {p-tap n-tap} {
        set found [dict get $bulks $row]
        if {[llength $found] > 1} {
            error "the ${row}fets sit on one $tap ring, so they need one bulk net, not [join $found {, }]"
        }
        if {[llength $found] == 1} {
            dict set rings $row [lindex $found 0]
        }
    }
    if {[dict size $rings] == 2 && [dict get $rings n] eq [dict get $rings p]} {
        error "nfet and pfet bulks are both [dict get $rings n]"
    }

    # Sort terminals into the two channels
    set ports [dict get $design ports]
    set nets [dict create]
    dict for {net pins} [terminals $design] {
        set channel [dict create n {} p {}]
        set terminalCount 0
        foreach pair $pins {
            lassign $pair device pin
            set row [dict get $rowOf $device]
            if {$pin eq "b"} {
                continue
            }
            incr terminalCount
            if {$pin ne "g" && $net eq [dict get $rings $row]} {
                continue
            }
            dict lappend channel $row $pair
        }
        set ringRows [lmap row {n p} {
            expr {[dict exists $rings $row] && [dict get $rings $row] eq $net ? $row : [continue]}
        }]
        if {$terminalCount < 2 && [llength $ringRows] == 0 && $net ni $ports} {
            error "net $net reaches only [join [lindex $pins 0] .], so it would float"
        }
        set tie ""
        set routed [expr {[llength [dict get $channel n]] + [llength [dict get $channel p]] > 0}]
        if {$routed && [llength $ringRows] == 1} {
            set tie [lindex $ringRows 0]
        }
        dict set nets $net [dict create n [dict get $channel n] p [dict get $channel p] tie $tie]
    }
    return [dict create rows $rowOf rings $rings nets $nets]
}


# Return the four sides of a ring around a centre-line rectangle, each side a band of the given width
proc ::pauta::layout::ringSides {left bottom right top width} {
    if {$right <= $left || $top <= $bottom || $width <= 0} {
        error "ring $left $bottom $right $top of width $width is empty"
    }
    set half [expr {$width / 2}]
    return [list \
        [list [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]] \
        [list [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]] \
        [list [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]] \
        [list [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]]]
}

# Tell whether four sides close a ring: each overlaps the next, and the last the first
proc ::pauta::layout::ringClosed {sides} {
    if {[llength $sides] != 4} {
        return 0
    }
    foreach index {0 1 2 3} {
        set next [expr {($index + 1) % 4}]
        if {![overlap [lindex $sides $index] [lindex $sides $next]]} {
            return 0
        }
    }
    return 1
}

# Tell whether two boxes share area
proc ::pauta::layout::overlap {first second} {
    lassign $first x0 y0 x1 y1
    lassign $second u0 v0 u1 v1
    expr {$x0 < $u1 && $u0 < $x1 && $y0 < $v1 && $v0 < $y1}
}

# Tell whether two boxes share area or an edge
proc ::pauta::layout::touch {first second} {
    lassign $first x0 y0 x1 y1
    lassign $second u0 v0 u1 v1
    expr {$x0 <= $u1 && $u0 <= $x1 && $y0 <= $v1 && $v0 <= $y1}
}

# Read the paint of a .mag file in internal units: a dict of layer -> boxes, and the generator parameters
proc ::pauta::layout::readMag {path} {
    if {![file readable $path]} {
        error "cell file $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic cell"
    }

    # Convert file units to internal ones. A file without magscale is in lambda, which is two internal units.
    set scale 2
    set layer ""
    set layers [dict create]
    set parameters ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            if {$layer ni {checkpaint error_p error_s error_ps}} {
                dict lappend layers $layer [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]
            }
        } elseif {[regexp {^string parameters (.*)$} $line -> parameters]} {
            continue
        }
    }
    return [dict create layers $layers parameters $parameters]
}

# Merge boxes that touch into groups and return each group's bounding box
proc ::pauta::layout::merge {boxes} {
    set count [llength $boxes]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $boxes $i] [lindex $boxes $j]]} {
                set root [Root $parent $i]
                set other [Root $parent $j]
                if {$root != $other} {
                    lset parent $other $root
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root [Root $parent $i]
        if {[dict exists $groups $root]} {
            dict set groups $root [bound [dict get $groups $root] [lindex $boxes $i]]
        } else {
            dict set groups $root [lindex $boxes $i]
        }
    }
    return [lsort -integer -index 0 [dict values $groups]]
}

proc ::pauta::layout::Root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# Return the bounding box of two boxes
proc ::pauta::layout::bound {first second} {
    if {$first eq ""} {
        return $second
    }
    lassign $first x0 y0 x1 y1
    lassign $second u0 v0 u1 v1
    list [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]
}

# Find the terminals of one generated device: bounding box, drain and source strips, gate pads
proc ::pauta::layout::deviceGeometry {mag fingers} {
    set layers [dict get $mag layers]
    set box ""
    set diffusion ""
    set metal {}
    dict for {layer boxes} $layers {
        foreach one $boxes {
            set box [bound $box $one]
        }
        if {[regexp {diff|diffc$} $layer] && ![regexp {sub|res} $layer]} {
            foreach one $boxes {
                set diffusion [bound $diffusion $one]
            }
        }
        if {$layer in {metal1 viali via1}} {
            lappend metal {*}$boxes
        }
    }
    if {$diffusion eq ""} {
        error "generated device has no diffusion"
    }
    lassign $diffusion -> bottom -> top
    set strips {}
    set gates {}
    foreach group [merge $metal] {
        lassign $group -> y0 -> y1
        if {$y0 < $top && $y1 > $bottom} {
            lappend strips $group
        } else {
            lappend gates $group
        }
    }
    set above [llength [lmap gate $gates {expr {[lindex $gate 1] >= $top ? 1 : [continue]}}]]
    if {$above != 0 && $above != [llength $gates]} {
        error "generated device has gate contacts on both sides of its diffusion"
    }
    if {[llength $strips] != $fingers + 1 || [llength $gates] != $fingers} {
        error "generated device with $fingers fingers has [llength $strips] diffusion strips\
            and [llength $gates] gate pads on metal1"
    }
    set gateBox ""
    foreach gate $gates {
        set gateBox [bound $gateBox $gate]
    }
    return [dict create box $box strips $strips gate $gateBox]
}

# Return the number of fingers of each generated instance of a device
proc ::pauta::layout::fingers {properties} {
    variable shortGate

    # Split short devices into single-finger instances, because below this length
    # the kit generator alternates gate contacts between top and bottom
    if {[dict get $properties l] < $shortGate} {
        return 1
    }
    return [dict get $properties units]
}

# Return the kit generator's parameters for one instance of a device
proc ::pauta::layout::generatorParameters {properties row} {
    set contacts [expr {$row eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    return [list w [Number [dict get $properties w]] l [Number [dict get $properties l]] \
        nf [fingers $properties] m 1 guard 0 {*}$contacts]
}

proc ::pauta::layout::Number {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    if {$text in {"" 0}} {
        error "size $value um is too small"
    }
    return $text
}

# Write the Magic script that draws each distinct device once and lists the cells it made
proc ::pauta::layout::probeScript {design routes} {
    set lines [list "# Generated by pauta layout for [dict get $design name]: device probe" \
        "units internal" "snap internal" "load pauta_probe" \
        "set listing \[open devices.txt w\]"]
    set seen [dict create]
    dict for {device properties} [dict get $design devices] {
        set row [dict get $routes rows $device]
        set generator sky130::sky130_fd_pr__[dict get $properties model]
        set parameters [generatorParameters $properties $row]
        set key [list $generator $parameters]
        if {[dict exists $seen $key]} {
            continue
        }
        set instance probe[dict size $seen]
        dict set seen $key $instance
        lappend lines "box values 0 0 0 0" \
            "magic::gencell $generator $instance $parameters" \
            "set cell \[instance list celldef $instance\]" \
            "select cell $instance" \
            "puts \$listing \[list [list $key] \$cell \[box values\]\]" \
            "writeall force \$cell"
    }
    lappend lines "close \$listing" "quit -noprompt"
    return [join $lines \n]\n
}

# Read the probe's cell list into a dict of {generator parameters} -> geometry
proc ::pauta::layout::readProbe {folder} {
    set path [file join $folder devices.txt]
    if {![file readable $path]} {
        error "the device probe wrote no $path"
    }
    set channel [open $path]
    set entries [split [string trim [read $channel]] \n]
    close $channel
    set devices [dict create]
    foreach entry $entries {
        lassign $entry key cell placed
        if {$cell eq ""} {
            error "the kit generator made no cell for [lindex $key 0] [lindex $key 1]"
        }
        set mag [readMag [file join $folder $cell.mag]]
        lassign $key generator requested
        set made [dict get $mag parameters]
        foreach name {w l nf} {
            if {![dict exists $made $name] || [dict get $made $name] != [dict get $requested $name]} {
                error "the kit generator changed $name of $generator from\
                    [dict get $requested $name] to [expr {[dict exists $made $name] ? [dict get $made $name] : {nothing}}]"
            }
        }
        set geometry [deviceGeometry $mag [dict get $requested nf]]
        lassign [dict get $geometry box] x0 y0 x1 y1
        if {[list 0 0 [expr {$x1 - $x0}] [expr {$y1 - $y0}]] ne $placed} {
            error "cell $cell reads as [dict get $geometry box] but Magic placed it at $placed"
        }
        dict set geometry cell $cell
        dict set devices $key $geometry
    }
    return $devices
}

# Return the x of a device's gate via. It sits over a middle finger where the stubs beside it fit, and
# beside the outer strip on the given side otherwise. The right-hand choice mirrors the left-hand one.
proc ::pauta::layout::gateColumn {strips side} {
    variable sizes
    dict with sizes {}
    set centres [lmap strip $strips {Centre $strip}]
    set fingers [expr {[llength $centres] - 1}]
    set pitch [expr {$fingers ? [lindex $centres 1] - [lindex $centres 0] : 0}]
    if {$fingers && $pitch >= 2 * $finger_clearance} {
        if {$side eq "left"} {
            set finger [expr {($fingers - 1) / 2}]
        } else {
            set finger [expr {$fingers / 2}]
        }
        return [expr {([lindex $centres $finger] + [lindex $centres [expr {$finger + 1}]]) / 2}]
    }
    if {$side eq "left"} {
        return [expr {[lindex $centres 0] - $gate_offset}]
    }
    return [expr {[lindex $centres end] + $gate_offset}]
}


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

# Return the nets that barely move: rails, bias inputs (a port on the drain and gate of a device
# whose source is a rail) and the tail of an input pair (one whose gates are both ports)
proc ::pauta::layout::quietNets {design routes pairs} {
    set rails [dict values [dict get $routes rings]]
    set devices [dict get $design devices]
    set ports [dict get $design ports]
    set quiet $rails
    foreach pair $pairs {
        lassign $pair first second
        lassign [dict get $devices $first pins] -> firstGate source
        set secondGate [lindex [dict get $devices $second pins] 1]
        if {$firstGate in $ports && $secondGate in $ports} {
            lappend quiet $source
        }
    }
    dict for {device properties} $devices {
        lassign [dict get $properties pins] drain gate source
        if {$drain eq $gate && $drain in $ports && $source in $rails} {
            lappend quiet $drain
        }
    }
    return [lsort -unique $quiet]
}

# Return the logic nets: outputs of an inverter, an nfet and a pfet that share drain and gate
# with their sources on the rails. Their own capacitance costs less than that of an analogue node.
proc ::pauta::layout::drivenNets {design routes} {
    set rails [dict values [dict get $routes rings]]
    set found {}
    dict for {device properties} [dict get $design devices] {
        lassign [dict get $properties pins] drain gate source
        if {[dict get $routes rows $device] ne "n" || $source ni $rails} {
            continue
        }
        dict for {other otherProperties} [dict get $design devices] {
            lassign [dict get $otherProperties pins] otherDrain otherGate otherSource
            if {[dict get $routes rows $other] eq "p" && $otherDrain eq $drain && $otherGate eq $gate
                    && $otherSource in $rails && $drain ne $gate} {
                lappend found $drain
            }
        }
    }
    return [lsort -unique $found]
}

# Return the ways to connect one generated device: the drain on the even strips (swap 0) or the
# odd ones (swap 1), and the gate via over a middle finger or beside either outer strip. Each way
# names the way that mirrors it left to right. Terminals are {net x} and vias {net x y}, in the
# cell's own coordinates; nets in outerNets have vias at the far end of their strips and no terminal.
proc ::pauta::layout::variants {geometry pins ringNet row outerNets} {
    variable sizes
    dict with sizes {}
    lassign $pins drain gate source
    set strips [dict get $geometry strips]
    lassign [dict get $geometry box] boxX0 -> boxX1
    lassign [dict get $geometry gate] -> gateY0 -> gateY1
    set gateY [expr {($gateY0 + $gateY1) / 2}]
    set columns [lsort -integer -unique [list [gateColumn $strips left] [gateColumn $strips right] \
        [expr {[Centre [lindex $strips 0]] - $gate_offset}] [expr {[Centre [lindex $strips end]] + $gate_offset}]]]
    set result {}
    foreach swap {0 1} {
        foreach gateX $columns {
            set footprint [bound [dict get $geometry box] \
                [list [expr {$gateX - $via1_pad / 2}] [expr {$gateY - $via1 / 2}] \
                    [expr {$gateX + $via1_pad / 2}] [expr {$gateY + $via1 / 2}]]]
            set nets {}
            set terminals {}
            set vias {}
            foreach strip $strips {
                lassign $strip x0 y0 x1 y1
                set net [expr {[llength $nets] % 2 == $swap ? $drain : $source}]
                lappend nets $net
                set x [expr {($x0 + $x1) / 2}]
                if {$net in $outerNets} {
                    lappend vias [list $net $x [expr {$row eq "n" ? $y0 + $via1_pad / 2 : $y1 - $via1_pad / 2}]]
                } elseif {$net ne $ringNet} {
                    lappend terminals $net $x
                    lappend vias [list $net $x [expr {$row eq "n" ? $y1 - $via1_pad / 2 : $y0 + $via1_pad / 2}]]
                }
            }
            lappend terminals $gate $gateX
            lappend vias [list $gate $gateX $gateY]
            set mirrorSwap [expr {[llength $strips] % 2 ? $swap : 1 - $swap}]
            # Allow a unit either way, because strip centres are rounded down
            set mirrorX [expr {$boxX0 + $boxX1 - $gateX}]
            set mirrorColumn [lsearch -exact [lmap column $columns {expr {abs($column - $mirrorX) <= 1}}] 1]
            if {$mirrorColumn < 0} {
                error "generated device is not symmetric: no gate column mirrors $gateX in $boxX0 to $boxX1"
            }
            set mirrorIndex [expr {$mirrorSwap * [llength $columns] + $mirrorColumn}]
            lappend result [dict create nets $nets gateX $gateX gateY $gateY footprint $footprint \
                terminals $terminals vias $vias mirror $mirrorIndex]
        }
    }
    return $result
}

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

proc ::pauta::layout::ClusterStart {cluster left right} {
    lassign $cluster sum count span
    set start [expr {round(double($sum) / $count)}]
    expr {max($left, min($start, $right - $span))}
}

# Score one arrangement: the packed lead row in the given order, the other row slid under its
# connections. Nets are numbered; weights holds the weight of each, and locals the numbers of the
# local nets. Returns the cost, each row's blocks as {block state x}, and the part of the cost that
# the local nets pay.
proc ::pauta::layout::Score {shapes weights locals leadRow leadOrder followRow followStates left conflictCost} {
    variable sizes
    variable costs
    set terminalCost [dict get $costs terminal_cost]
    set localBreak [dict get $costs local_break]
    set reach [dict get $costs parallel_reach]
    set quiet [dict get $costs quiet_weight]
    set parallelCost [dict get $costs parallel_cost]
    set densityCost [dict get $costs density_cost]
    set trackGap [expr {2 * [dict get $sizes track_end] + [dict get $sizes track_space]}]
    set joinReach [dict get $sizes join_reach]
    set passing [expr {[dict get $sizes stub] + [dict get $sizes stub_space]}]
    set netCount [llength $weights]
    set leadShapes [dict get $shapes $leadRow]
    set followShapes [dict get $shapes $followRow]

    # Pack the lead row
    set cursor $left
    set previous ""
    set leadPlaced {}
    set leadTotal [lrepeat $netCount 0.0]
    set leadCount [lrepeat $netCount 0]
    foreach entry $leadOrder {
        lassign $entry block state
        lassign [lindex $leadShapes $block $state] width first last terminals
        if {$previous ne ""} {
            incr cursor [Gap $previous $first]
        }
        lappend leadPlaced [list $block $state $cursor]
        foreach {net x} $terminals {
            lset leadTotal $net [expr {[lindex $leadTotal $net] + $x + $cursor}]
            lset leadCount $net [expr {[lindex $leadCount $net] + 1}]
        }
        set cursor [expr {$cursor + $width}]
        set previous $last
    }
    set right $cursor

    # Slide the other row's blocks to the mean of the terminals they connect to, first those of
    # the lead row, then those of both rows
    set blockCount [llength $followStates]
    set starts {}
    set cursor $left
    set previous ""
    set chosen {}
    for {set block 0} {$block < $blockCount} {incr block} {
        set shape [lindex $followShapes $block [lindex $followStates $block]]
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
    foreach round {lead both} {
        set total $leadTotal
        set count $leadCount
        if {$round eq "both"} {
            foreach shape $chosen start $starts {
                foreach {net x} [lindex $shape 3] {
                    lset total $net [expr {[lindex $total $net] + $x + $start}]
                    lset count $net [expr {[lindex $count $net] + 1}]
                }
            }
        }
        set entries {}
        set block 0
        foreach shape $chosen start $starts {
            lassign $shape width first last terminals
            set pull 0.0
            set weight 0.0
            foreach {net x} $terminals {
                set netTotal [lindex $total $net]
                set others [lindex $count $net]
                if {$round eq "both"} {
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
        set entries [lsort -real -index 0 $entries]
        foreach entry $entries start [clump [lmap entry $entries {lreplace $entry 1 1}] $left $right] {
            lset starts [lindex $entry 1] $start
        }
    }

    # Add up spans, the most spans over one place, terminals, neighbouring stubs of different
    # sensitive nets, and stubs that meet
    set low [lrepeat $netCount ""]
    set high [lrepeat $netCount ""]
    set count [lrepeat $netCount 0]
    set followPlaced {}
    set leadList {}
    foreach entry $leadPlaced {
        lassign $entry block state start
        foreach {net x} [lindex $leadShapes $block $state 3] {
            lappend leadList [list [expr {$x + $start}] $net]
        }
    }
    set followList {}
    set block 0
    foreach shape $chosen start $starts {
        lappend followPlaced [list $block [lindex $followStates $block] $start]
        foreach {net x} [lindex $shape 3] {
            lappend followList [list [expr {$x + $start}] $net]
        }
        incr block
    }
    set cost 0.0
    foreach list [list $leadList $followList] {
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
    set cost [expr {$cost + $densityCost * $deepest}]
    set leadList [lsort -integer -index 0 $leadList]
    set followList [lsort -integer -index 0 $followList]
    foreach list [list $leadList $followList] {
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
    if {$leadRow eq "n"} {
        set conflicts [Conflicts $leadList $followList $passing]
    } else {
        set conflicts [Conflicts $followList $leadList $passing]
    }
    set cost [expr {$cost + $conflictCost * $conflicts}]

    # Price the local nets that cannot be wired beside their rows
    set localCost 0.0
    if {[llength $locals]} {
        set failures [lindex [localWiring [dict create $leadRow $leadList $followRow $followList] $locals $passing] 1]
        foreach failure $failures {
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
    }
    return [list [expr {$cost + $localCost}] [dict create $leadRow $leadPlaced $followRow $followPlaced] $localCost]
}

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

# Order and place the blocks of both rows so that every net spans as little as it can. The
# wider row is packed from the left; blocks of the other row are slid under their connections.
# Returns {variant dx} for each item.
proc ::pauta::layout::arrange {items blocks weights left conflictCost {locals {}}} {
    variable costs

    # Number the nets and lay out every block in each of its states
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
    set leadRow [expr {[dict get $widths p] > [dict get $widths n] ? "p" : "n"}]
    set followRow [expr {$leadRow eq "p" ? "n" : "p"}]
    set leadCount [llength [dict get $blocks $leadRow]]
    set followCount [llength [dict get $blocks $followRow]]
    set score [list Score $shapes $weightList $localNumbers $leadRow]
    set leadStates [lmap states [dict get $shapes $leadRow] {llength $states}]
    set followStateCounts [lmap states [dict get $shapes $followRow] {llength $states}]

    # Improve from the design order. Without local nets, restarts from shaken orders are left out
    # because this cost ranked some of them better although they extracted worse.
    set leadOrder {}
    for {set block 0} {$block < $leadCount} {incr block} {
        lappend leadOrder [list $block 0]
    }
    set followStates [lrepeat $followCount 0]

    # Let the lead blocks on local nets move and turn in one step
    set movers {}
    set block 0
    foreach states [dict get $shapes $leadRow] {
        foreach state $states {
            foreach {net x} [lindex $state 3] {
                if {$net in $localNumbers && $block ni $movers} {
                    lappend movers $block
                }
            }
        }
        incr block
    }
    lassign [Descend $score $leadStates $followStateCounts $leadOrder $followRow $followStates $left $conflictCost $movers] \
        best placed leadOrder followStates

    # Shake the lead row while local nets still miss their wiring, three blocks at a time and with
    # a fixed seed, and keep what descends lower
    if {[llength $movers]} {
        set localCost [lindex [{*}$score $leadOrder $followRow $followStates $left $conflictCost] 2]
        set seed 1
        for {set kick 0} {$kick < [dict get $costs local_kicks] && $localCost > 0} {incr kick} {
            set order $leadOrder
            for {set change 0} {$change < 3} {incr change} {
                set block [Random seed $leadCount]
                set from [lsearch -index 0 $order $block]
                set order [lreplace $order $from $from]
                set order [linsert $order [Random seed [expr {[llength $order] + 1}]] \
                    [list $block [Random seed [lindex $leadStates $block]]]]
            }
            lassign [Descend $score $leadStates $followStateCounts $order $followRow $followStates $left $conflictCost $movers] \
                cost layout order states
            if {$cost < $best - 1e-6} {
                set best $cost
                set localCost [lindex [{*}$score $order $followRow $states $left $conflictCost] 2]
                set placed $layout
                set leadOrder $order
                set followStates $states
            }
        }
    }

    # Give each item its variant and shift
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
# Returns the cost, the placement, the lead order and the slid blocks' states.
proc ::pauta::layout::Descend {score leadStates followStateCounts leadOrder followRow followStates left conflictCost {movers {}}} {
    lassign [{*}$score $leadOrder $followRow $followStates $left $conflictCost] best placed
    set leadCount [llength $leadOrder]
    set followCount [llength $followStates]
    set improved 1
    while {$improved} {
        set improved 0
        set candidates {}
        for {set i 0} {$i < $leadCount} {incr i} {
            for {set state 0} {$state < [lindex $leadStates [lindex $leadOrder $i 0]]} {incr state} {
                if {$state != [lindex $leadOrder $i 1]} {
                    lappend candidates [list [lreplace $leadOrder $i $i [list [lindex $leadOrder $i 0] $state]] $followStates]
                }
            }
            for {set j 0} {$j < $leadCount} {incr j} {
                if {$j == $i} {
                    continue
                }
                set moved [lreplace $leadOrder $i $i]
                lappend candidates [list [linsert $moved $j [lindex $leadOrder $i]] $followStates]
                lassign [lindex $leadOrder $i] block current
                if {$block in $movers} {
                    for {set state 0} {$state < [lindex $leadStates $block]} {incr state} {
                        if {$state != $current} {
                            lappend candidates [list [linsert $moved $j [list $block $state]] $followStates]
                        }
                    }
                }
                if {$j > $i + 1} {
                    set swapped $leadOrder
                    lset swapped $i [lindex $leadOrder $j]
                    lset swapped $j [lindex $leadOrder $i]
                    lappend candidates [list $swapped $followStates]
                }
            }

            # Move a run of two or three blocks that holds a mover
            if {![llength $movers]} {
                continue
            }
            foreach length {2 3} {
                set last [expr {$i + $length - 1}]
                if {$last >= $leadCount
                        || ![llength [lmap entry [lrange $leadOrder $i $last] {expr {[lindex $entry 0] in $movers ? 1 : [continue]}}]]} {
                    continue
                }
                set rest [lreplace $leadOrder $i $last]
                for {set j 0} {$j <= [llength $rest]} {incr j} {
                    if {$j != $i} {
                        lappend candidates [list [linsert $rest $j {*}[lrange $leadOrder $i $last]] $followStates]
                    }
                }
            }
        }
        for {set i 0} {$i < $followCount} {incr i} {
            for {set state 0} {$state < [lindex $followStateCounts $i]} {incr state} {
                if {$state != [lindex $followStates $i]} {
                    lappend candidates [list $leadOrder [lreplace $followStates $i $i $state]]
                }
            }
        }
        foreach candidate $candidates {
            lassign $candidate order states
            lassign [{*}$score $order $followRow $states $left $conflictCost] cost layout
            if {$cost < $best - 1e-6} {
                set best $cost
                set placed $layout
                set leadOrder $order
                set followStates $states
                set improved 1
            }
        }
    }
    return [list $best $placed $leadOrder $followStates]
}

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
    dict with wiring {}
    set top [expr {max([llength $rows] - 1, $floor)}]
    set capacitance [dict create]
    set couplings [dict create]
    set index 0
    set tracks {}
    foreach row $rows {
        foreach net $row {
            set at($net) $index
            set route [dict get $nets $net]
            set length [expr {[dict get $route n] * ($stub_base + $index * $pitch)
                + [dict get $route p] * ($stub_base + ($top - $index) * $pitch)}]
            dict set capacitance $net [expr {$track_cap * ([dict get $route hi] - [dict get $route lo]) + $stub_cap * $length}]
            lappend tracks [list $net $index [dict get $route lo] [dict get $route hi]]
        }
        incr index
    }

    # Stubs side by side
    foreach entry $parallels {
        lassign $entry first second row distance
        set lengths [lmap net [list $first $second] {
            expr {$stub_base + $pitch * ($row eq "n" ? $at($net) : $top - $at($net))}
        }]
        Couple capacitance couplings $first $second [expr {$pair_cap / double($distance) * [tcl::mathfunc::min {*}$lengths]}]
    }

    # Stubs that pass under other tracks on their way
    foreach track $tracks {
        lassign $track net row
        foreach side {n p} {
            foreach x [dict get $nets $net xs $side] {
                foreach other $tracks {
                    lassign $other otherNet otherRow otherLo otherHi
                    if {$otherNet ne $net && $x > $otherLo && $x < $otherHi
                            && ($side eq "n" ? $otherRow < $row : $otherRow > $row)} {
                        Couple capacitance couplings $net $otherNet $cross_cap
                    }
                }
            }
        }
    }

    # Tracks up to three rows apart, less where tracks between them shield them
    foreach first $tracks {
        lassign $first net row lo hi
        foreach second $tracks {
            lassign $second other otherRow otherLo otherHi
            set distance [expr {$otherRow - $row}]
            set from [expr {max($lo, $otherLo)}]
            set to [expr {min($hi, $otherHi)}]
            if {$distance < 1 || $distance > [llength $row_caps] || $to <= $from} {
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
            set length [expr {$to - $from - (1 - $shielded) * $covered}]
            Couple capacitance couplings $net $other [expr {[lindex $row_caps $distance-1] * $length}]
        }
    }
    dict for {key value} $couplings {
        lassign $key first second
        if {![dict get $nets $first sensitive] || ![dict get $nets $second sensitive]} {
            dict unset couplings $key
        }
    }
    return [list $capacitance $couplings]
}

proc ::pauta::layout::Couple {capacitanceName couplingsName first second value} {
    upvar 1 $capacitanceName capacitance $couplingsName couplings
    dict set capacitance $first [expr {[dict get $capacitance $first] + $value}]
    dict set capacitance $second [expr {[dict get $capacitance $second] + $value}]
    set pair [lsort [list $first $second]]
    dict set couplings $pair [expr {([dict exists $couplings $pair] ? [dict get $couplings $pair] : 0) + $value}]
}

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

# Place devices, rings, tracks and labels, and return the plan with every shape in internal units
proc ::pauta::layout::plan {design routes devices} {
    variable sizes
    variable costs
    dict with sizes {}
    set rings [dict get $routes rings]
    set shapes {}
    set instances {}
    set halfDiff [expr {$ring_diff / 2}]
    set left [expr {$halfDiff + $well_enclosure}]
    set rowLeft [expr {$left + $halfDiff + $clearance}]
    set reach [expr {$stub + $stub_space}]

    # Weigh the nets that reach the channel, the local ones far above the rest
    set pairs [pairs $design $routes]
    set quiet [quietNets $design $routes $pairs]
    set driven [drivenNets $design $routes]
    set local [expr {[dict exists $design local] ? [dict get $design local] : {}}]
    set weights [dict create]
    dict for {net route} [dict get $routes nets] {
        if {[llength [dict get $route n]] + [llength [dict get $route p]] == 0} {
            continue
        }
        if {$net in $local} {
            dict set weights $net [dict get $costs local_weight]
        } elseif {$net in $quiet} {
            dict set weights $net [dict get $costs quiet_weight]
        } elseif {$net in $driven} {
            dict set weights $net [dict get $costs driven_weight]
        } else {
            dict set weights $net 1
        }
    }
    set local [lmap net $local {expr {[dict exists $weights $net] ? $net : [continue]}}]

    # Send each quiet net that reaches only strips of one row to a channel beyond that row
    set outer [dict create n {} p {}]
    dict for {net route} [dict get $routes nets] {
        if {$net ni $quiet || $net in $local || [dict get $route tie] ne ""} {
            continue
        }
        foreach row {n p} other {p n} {
            set pins [dict get $route $row]
            if {[llength $pins] && ![llength [dict get $route $other]] && [lsearch -index 1 $pins g] < 0} {
                dict lappend outer $row $net
            }
        }
    }

    # Collect every generated instance with its ways to connect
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

    # Keep each pair side by side, the second mirrored, and wrap a pair that shares local nets
    # with a wider one around it
    set widths [dict create]
    dict for {device copies} $copiesOf {
        set width 0
        foreach item $copies {
            lassign [dict get [lindex [dict get [lindex $items $item] variants] 0] footprint] x0 -> x1
            incr width [expr {$x1 - $x0}]
        }
        dict set widths $device $width
    }
    set nested [nests $design $routes $pairs $local $widths]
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
            lassign $nest around within
            set block {}
            foreach {member mirrored group} [list [lindex $around 0] 0 1 [lindex $within 0] 0 0 \
                    [lindex $within 1] 1 0 [lindex $around 1] 1 1] {
                set copies [dict get $copiesOf $member]
                foreach item [expr {$mirrored ? [lreverse $copies] : $copies}] {
                    lappend block [list $item $mirrored $group]
                }
            }
            dict lappend blocks $row $block
            lappend done {*}$around {*}$within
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

    # Order and place both rows, then give each net a channel row over the rings and between them.
    # Stubs of two nets that meet force one track under the other; when such rules form a loop, the
    # rows are arranged again with a dearer price on stubs that meet.
    set ringGap [expr {2 * $halfDiff + $well_enclosure + $tap_space}]
    set floor [expr {($ringGap + $pitch - 1) / $pitch}]
    foreach factor {1 10 100} {
        set arrangement [arrange $items $blocks $weights $rowLeft [expr {$factor * [dict get $costs conflict_cost]}] $local]

        # Join neighbouring vias of one net, and collect the stubs of every net with ties at the
        # left side of the rings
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
        set runs [dict create]
        foreach row {n p} {
            dict set runs $row [runs [dict get $vias $row] $join_reach $local]
        }

        # Keep the local nets that can be wired beside their rows off the channel
        lassign [localRoutes $runs $local $reach] crossings channelled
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

        # Find each net's span and the stubs that would meet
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
        # List neighbouring stubs of sensitive nets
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
        try {
            set channelRows {}
            if {[dict size $nets]} {
                set crossing 0
                dict for {net x} $crossings {
                    if {$x ne ""} {
                        incr crossing [dict get $weights $net]
                    }
                }
                set channelRows [channel $nets [lsort -unique $below] $parallels $floor $crossing]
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

    # Stack the p-tap ring, the nfets aligned at the top so that their stubs are short, the channel,
    # the n-tap ring and the pfets aligned at the bottom
    set heights [dict create n 0 p 0]
    set rowRight $rowLeft
    foreach item $items placement $arrangement {
        lassign $placement variant dx
        lassign [dict get [lindex [dict get $item variants] $variant] footprint] x0 y0 x1 y1
        set rowRight [expr {max($rowRight, $x1 + $dx)}]
        dict set heights [dict get $item row] [expr {max([dict get $heights [dict get $item row]], $y1 - $y0)}]
    }
    set ringBottom [dict create n $halfDiff]
    set rowBottom [dict create n [expr {$halfDiff * 2 + $clearance}]]
    set rowTop [dict create n [expr {[dict get $rowBottom n] + [dict get $heights n]}]]
    set ringTop [dict create n [expr {[dict get $rowTop n] + $clearance + $halfDiff}]]
    set trackY [dict create]
    set index 0
    foreach row $channelRows {
        foreach net $row {
            dict set trackY $net [expr {[dict get $ringTop n] + $index * $pitch}]
        }
        incr index
    }
    set channelTop [expr {[dict get $ringTop n] + max(0, [llength $channelRows] - 1) * $pitch}]
    dict set ringBottom p [expr {max($channelTop, [dict get $ringTop n] + $ringGap)}]
    dict set rowBottom p [expr {[dict get $ringBottom p] + $halfDiff + $clearance}]
    dict set rowTop p [expr {[dict get $rowBottom p] + [dict get $heights p]}]
    dict set ringTop p [expr {[dict get $rowTop p] + $clearance + $halfDiff}]

    # Give the outer nets rows beyond the rings, the first over the ring itself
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
                dict set trackY $net [expr {$row eq "n" ? $halfDiff - $index * $pitch : [dict get $ringTop p] + $index * $pitch}]
            }
            incr index
        }
    }

    # Place the devices and draw their metal1: rails, via pads and gate bars
    set shifts {}
    foreach item $items placement $arrangement {
        lassign $placement variant dx
        set row [dict get $item row]
        set chosen [lindex [dict get $item variants] $variant]
        set geometry [dict get $item geometry]
        lassign [dict get $chosen footprint] -> y0 -> y1
        set dy [expr {$row eq "n" ? [dict get $rowTop n] - $y1 : [dict get $rowBottom p] - $y0}]
        lappend shifts $dy
        set ringNet [expr {[dict exists $rings $row] ? [dict get $rings $row] : ""}]
        set box [Shift [dict get $geometry box] $dx $dy]
        lappend instances [dict create name [dict get $item name] \
            generator [dict get $item generator] parameters [dict get $item parameters] \
            x [lindex $box 0] y [lindex $box 1] box $box]
        foreach one [dict get $geometry strips] net [dict get $chosen nets] {
            lassign [Shift $one $dx $dy] x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2}]
            if {$net eq $ringNet && $row eq "n"} {
                lappend shapes [list m1 $x0 [dict get $ringBottom n] $x1 $y1]
            } elseif {$net eq $ringNet} {
                lappend shapes [list m1 $x0 $y0 $x1 [dict get $ringTop p]]
            } elseif {($row eq "n") != ($net in [dict get $outer $row])} {
                lappend shapes [list m1 [expr {$x - $via1 / 2}] [expr {$y1 - $via1_pad}] [expr {$x + $via1 / 2}] $y1]
            } else {
                lappend shapes [list m1 [expr {$x - $via1 / 2}] $y0 [expr {$x + $via1 / 2}] [expr {$y0 + $via1_pad}]]
            }
        }
        set gateX [expr {[dict get $chosen gateX] + $dx}]
        set gateY [expr {[dict get $chosen gateY] + $dy}]
        lassign [Shift [dict get $geometry gate] $dx $dy] x0 y0 x1 y1
        lappend shapes [list m1 [expr {min($x0, $gateX - $via1_pad / 2)}] $y0 \
            [expr {max($x1, $gateX + $via1_pad / 2)}] $y1]
        lappend shapes [list m1 [expr {$gateX - $via1_pad / 2}] [expr {$gateY - $via1 / 2}] \
            [expr {$gateX + $via1_pad / 2}] [expr {$gateY + $via1 / 2}]]
    }

    # Take the first via of each run to its track, and join the others to it beside the row
    set ends [dict create]
    set localJoins [dict create]
    foreach row {n p n p} list [list {*}[dict values $runs] {*}[dict values $outerRuns]] {
        foreach run $list {
            set run [lmap via $run {
                lassign $via x y net item
                list $x [expr {$y + [lindex $shifts $item]}] $net
            }]
            lassign [lindex $run 0] anchorX anchorY net
            set ys [lmap via $run {lindex $via 1}]

            # Join a local net's vias on the channel side of its row, out to its crossing. The join is
            # as tall as a via pad and no stub passes it, so that a crossing beside a stub leaves no notch.
            if {[dict exists $crossings $net]} {
                set joinY [expr {$row eq "n" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
                set xs [lmap via $run {lindex $via 0}]
                lappend xs {*}[dict get $crossings $net]
                foreach via $run {
                    lassign $via x y
                    lappend shapes [list via1 [expr {$x - $via1 / 2}] [expr {$y - $via1 / 2}] [expr {$x + $via1 / 2}] [expr {$y + $via1 / 2}]] \
                        [list m2 [expr {$x - $stub / 2}] [expr {min($y, $joinY) - $via1_pad / 2}] \
                            [expr {$x + $stub / 2}] [expr {max($y, $joinY) + $via1_pad / 2}]]
                }
                lappend shapes [list m2 [expr {[tcl::mathfunc::min {*}$xs] - $stub / 2}] [expr {$joinY - $via1_pad / 2}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + $stub / 2}] [expr {$joinY + $via1_pad / 2}]]
                dict set localJoins $net $row $joinY
                continue
            }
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

    # Cross the channel on metal2 under the tracks
    dict for {net x} $crossings {
        if {$x ne ""} {
            lappend shapes [list m2 [expr {$x - $stub / 2}] [dict get $localJoins $net n] \
                [expr {$x + $stub / 2}] [dict get $localJoins $net p]]
        }
    }

    # Tie a ring net's track to its ring at the left side
    dict for {net route} [dict get $routes nets] {
        set row [dict get $route tie]
        if {$row eq ""} {
            continue
        }
        if {$row eq "n"} {
            set ringY [expr {[dict get $ringTop n] - $pitch}]
        } else {
            set ringY [expr {[dict get $ringBottom p] + $pitch}]
        }
        lappend shapes {*}[Stub $left $ringY [dict get $trackY $net]]
        dict lappend ends $net $left
    }

    # Put one via2 where each stub meets its track. Stubs of one net that land too close for two
    # vias share the via of the leftmost, joined to it on metal2.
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

    # Draw the tracks
    set trackBoxes [dict create]
    dict for {net y} $trackY {
        set box [list [dict get $nets $net lo] [expr {$y - $track / 2}] [dict get $nets $net hi] [expr {$y + $track / 2}]]
        lappend shapes [list m3 {*}$box]
        dict set trackBoxes $net $box
    }

    # Draw the rings, and the n-well around the pfets
    set right [expr {$rowRight + $clearance + $halfDiff}]
    set ringBoxes [dict create]
    foreach row {n p} diffusion {psd nsd} contact {psc nsc} {
        if {![dict exists $rings $row]} {
            continue
        }
        set bottom [dict get $ringBottom $row]
        set top [dict get $ringTop $row]
        set outer [ringSides $left $bottom $right $top $ring_diff]
        if {![ringClosed $outer]} {
            error "the $row ring does not close"
        }
        foreach side $outer {
            lappend shapes [list $diffusion {*}$side]
        }
        foreach side [ringSides $left $bottom $right $top $ring_metal] {
            lappend shapes [list li {*}$side] [list m1 {*}$side]
        }
        set inset [expr {$halfDiff + $ring_corner}]
        set half [expr {$ring_cut / 2}]
        foreach strip [list \
            [list [expr {$left + $inset}] [expr {$bottom - $half}] [expr {$right - $inset}] [expr {$bottom + $half}]] \
            [list [expr {$left + $inset}] [expr {$top - $half}] [expr {$right - $inset}] [expr {$top + $half}]] \
            [list [expr {$left - $half}] [expr {$bottom + $inset}] [expr {$left + $half}] [expr {$top - $inset}]] \
            [list [expr {$right - $half}] [expr {$bottom + $inset}] [expr {$right + $half}] [expr {$top - $inset}]]] {
            lappend shapes [list $contact {*}$strip] [list mcon {*}$strip]
        }
        dict set ringBoxes $row [list $left $bottom $right $top]
        if {$row eq "p"} {
            set wellReach [expr {$halfDiff + $well_enclosure}]
            lappend shapes [list nwell [expr {$left - $wellReach}] [expr {$bottom - $wellReach}] \
                [expr {$right + $wellReach}] [expr {$top + $wellReach}]]
        }
    }

    # Label every port on metal
    set labels {}
    set number 0
    foreach port [dict get $design ports] {
        incr number
        set box ""
        foreach row {n p} {
            if {$box eq "" && [dict exists $rings $row] && [dict get $rings $row] eq $port} {
                set middle [expr {($left + $right) / 2}]
                set y [expr {$row eq "n" ? [dict get $ringBottom n] : [dict get $ringTop p]}]
                set half [expr {$label / 2}]
                set box [list m1 [expr {$middle - $half}] [expr {$y - $half}] [expr {$middle + $half}] [expr {$y + $half}]]
            }
        }
        if {$box eq "" && [dict exists $trackBoxes $port]} {
            lassign [dict get $trackBoxes $port] x0 y0 x1 y1
            set box [list m3 $x0 $y0 [expr {$x0 + $label}] $y1]
        }
        if {$box eq ""} {
            error "port $port has no metal to carry its label"
        }
        lappend labels [list $port $number {*}$box]
    }

    # Find the bounding box of everything drawn
    set bounds ""
    foreach shape $shapes {
        set bounds [bound $bounds [lrange $shape 1 4]]
    }
    foreach instance $instances {
        set bounds [bound $bounds [dict get $instance box]]
    }
    return [dict create name [dict get $design name] instances $instances shapes $shapes \
        labels $labels bounds $bounds tracks $trackBoxes rings $ringBoxes channel $channelRows \
        local $crossings channelled $channelled]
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

proc ::pauta::layout::Centre {box} {
    lassign $box x0 -> x1
    expr {($x0 + $x1) / 2}
}

proc ::pauta::layout::Shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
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

# Write the Magic script that draws a plan, checks it and writes .mag and GDS
proc ::pauta::layout::magicScript {plan source} {
    set name [dict get $plan name]
    set lines [list "# Generated by pauta layout from $source; edit that file, not this one" \
        "units internal" "snap internal" "drc off" "cd build/mag" "load $name" \
        "set failures {}"]

    # Devices from the kit generator
    lappend lines "" "# Devices"
    foreach instance [dict get $plan instances] {
        set device [dict get $instance name]
        set box [dict get $instance box]
        lappend lines "box values [dict get $instance x] [dict get $instance y] [dict get $instance x] [dict get $instance y]" \
            "magic::gencell [dict get $instance generator] $device [dict get $instance parameters]" \
            "select cell $device" \
            "if {\[box values\] ne {$box}} {lappend failures \"$device placed at \[box values\], planned at $box\"}"
    }

    # Paint, one layer at a time so that contacts land on their layers
    lappend lines "" "# Rings, stubs, tracks"
    set order {nwell psd nsd li m1 m2 m3 psc nsc mcon via1 via2}
    foreach layer $order {
        foreach shape [dict get $plan shapes] {
            if {[lindex $shape 0] eq $layer} {
                lappend lines "box values [lrange $shape 1 4]" "paint $layer"
            }
        }
    }
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] ni $order} {
            error "shape on unknown layer [lindex $shape 0]"
        }
    }

    # Ports
    lappend lines "" "# Ports"
    foreach entry [dict get $plan labels] {
        lassign $entry port number layer x0 y0 x1 y1
        lappend lines "box values $x0 $y0 $x1 $y1" "label $port FreeSans 40 0 0 0 c $layer" "port make $number"
    }

    # Check, save and report
    lappend lines "" "# Check and write" \
        "select top cell" "drc style drc(full)" "drc check" "drc catchup" \
        "set errors \[drc listall count total\]" \
        "set why \[drc listall why\]" \
        "box values [dict get $plan bounds]" \
        "foreach cell \[linsert \[cellname list children $name\] 0 $name\] {writeall force \$cell}" \
        "gds write ../gds/$name.gds" \
        "set status \[open ../$name/magic.status w\]" \
        "puts \$status \[list drc \$errors why \$why failures \$failures\]" \
        "close \$status" \
        "quit -noprompt"
    return [join $lines \n]\n
}

# Run Magic on a script in a folder; fail on a non-zero exit
proc ::pauta::layout::runMagic {script folder log} {
    variable magic
    variable timeout
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        error "the kit's Magic start-up file $rc is missing"
    }
    set here [pwd]
    cd $folder
    try {
        exec timeout $timeout {*}$magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1
    } trap CHILDSTATUS {message details} {
        set code [lindex [dict get $details -errorcode] 2]
        if {$code == 124} {
            error "Magic ran longer than $timeout s on $script (log $log)"
        }
        error "Magic exited with $code on $script (log $log)"
    } on error {message} {
        error "Magic failed on $script (log $log): $message"
    } finally {
        cd $here
    }
}

# Read the status that the Magic script writes last: DRC count, DRC reasons, placement failures
proc ::pauta::layout::readStatus {path} {
    if {![file readable $path]} {
        error "Magic wrote no status file $path"
    }
    set channel [open $path]
    set report [read $channel]
    close $channel
    if {[catch {dict size $report}] || [lsort [dict keys $report]] ne {drc failures why}
            || ![string is integer -strict [dict get $report drc]] || [dict get $report drc] < 0} {
        error "unreadable Magic status in $path"
    }
    return $report
}

# Write a file through a temporary name
proc ::pauta::layout::writeFile {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force -- $temporary $path
}

# Draw a design: probe the devices, plan, run Magic, check its outputs
proc ::pauta::layout::build {source} {
    variable grid
    set design [::pauta::design::load $source]
    set name [dict get $design name]
    set routes [routes $design]
    set folder [file join build $name]
    set probeFolder [file join $folder probe]

    # Probe the generated devices
    file delete -force $probeFolder
    file mkdir $probeFolder
    writeFile [file join $probeFolder probe.tcl] [probeScript $design $routes]
    runMagic probe.tcl $probeFolder [file normalize [file join $probeFolder magic.log]]
    set devices [readProbe $probeFolder]

    # Plan and draw the cell
    set plan [plan $design $routes $devices]
    set script [file join $folder $name.magic.tcl]
    writeFile $script [magicScript $plan $source]
    set mag [file join build mag $name.mag]
    set gds [file join build gds $name.gds]
    set status [file join $folder magic.status]
    file mkdir [file join build mag] [file join build gds]
    file delete -- $mag $gds $status
    runMagic [file normalize $script] [pwd] [file normalize [file join $folder magic.log]]

    # Check the outputs
    foreach path [list $status $mag $gds] {
        if {![file exists $path] || [file size $path] == 0} {
            error "Magic wrote no $path (log [file join $folder magic.log])"
        }
    }
    set report [readStatus $status]
    set errors [dict get $report drc]
    lassign [dict get $plan bounds] x0 y0 x1 y1
    set width [expr {($x1 - $x0) * $grid}]
    set height [expr {($y1 - $y0) * $grid}]
    return [dict create name $name mag $mag gds $gds script $script drc $errors \
        why [dict get $report why] failures [dict get $report failures] channelled [dict get $plan channelled] \
        width $width height $height area [expr {$width * $height}]]
}

# pauta layout DESIGN.tcl
proc ::pauta::cli::layout {args} {
    if {[llength $args] != 1} {
        error "usage: pauta layout DESIGN.tcl"
    }
    set result [::pauta::layout::build [lindex $args 0]]
    dict with result {
        puts "pauta layout: wrote $mag and $gds from $script"
        puts [format "pauta layout: %s is %.3f um x %.3f um, %.1f um2" $name $width $height $area]
        puts "pauta layout: Magic full DRC count $drc"
        foreach entry $channelled {
            lassign $entry net reason
            puts "pauta layout: net $net routed on the channel: $reason"
        }
        if {[llength $failures]} {
            error "placement differs from the plan: [join $failures {; }]"
        }
        if {$drc != 0} {
            foreach {rule places} $why {
                puts "  $rule: [llength $places] at [lrange $places 0 2]"
            }
            error "$name has $drc Magic DRC errors"
        }
    }
}

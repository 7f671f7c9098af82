# Shapes of the kit's generated devices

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

# Return the bounding box of two boxes
proc ::pauta::layout::bound {first second} {
    if {$first eq ""} {
        return $second
    }
    lassign $first x0 y0 x1 y1
    lassign $second u0 v0 u1 v1
    list [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]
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

# Follow the parent links of merged boxes to the root of their group
proc ::pauta::layout::Root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# Return the x of a box's centre
proc ::pauta::layout::Centre {box} {
    lassign $box x0 -> x1
    expr {($x0 + $x1) / 2}
}

# Move a box by dx and dy
proc ::pauta::layout::Shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

# Read the paint of a .mag file in internal units: a dict of layer -> boxes, and the generator parameters
proc ::pauta::layout::readMag {path} {
    set lines [split [::pauta::files::read $path "cell file $path is missing"] \n]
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

# Print a size in um as the kit generator takes it
proc ::pauta::layout::Number {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    if {$text in {"" 0}} {
        error "size $value um is too small"
    }
    return $text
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

# Layout plan: every device, ring, route and label of a cell in internal units

# Place devices, rings, tracks and labels, and return the plan with every shape in internal units
proc ::pauta::layout::plan {design routes devices} {
    set rings [dict get $routes rings]
    set frame [Frame]

    # Weigh the nets and group the generated instances into blocks
    set classes [classifyNets $design $routes]
    set outer [dict get $classes outer]
    lassign [collectItems $design $routes $devices $outer] items copiesOf
    set blocks [groupBlocks $design $routes $items $copiesOf [dict get $classes pairs] [dict get $classes local]]

    # Place both rows, route the channel, and stack the rings and rows around it
    lassign [routeRows $items $blocks $routes $classes $frame] \
        arrangement runs outerVias crossings channelled nets channelRows
    lassign [stackRows $items $arrangement $channelRows $frame] frame trackY
    lassign [outerTracks $outerVias $nets $trackY $frame] outerRuns nets trackY

    # Draw the devices' metal, the stubs and joins, the ties, the via2s, the tracks and the rings
    lassign [placeDevices $items $arrangement $frame $rings $outer] instances shifts shapes
    lassign [drawRuns $runs $outerRuns $shifts $crossings $trackY] runShapes ends localJoins
    lappend shapes {*}$runShapes {*}[drawCrossings $crossings $localJoins]
    lassign [drawTies $routes $frame $trackY $ends] tieShapes ends
    lappend shapes {*}$tieShapes {*}[drawVias $ends $trackY]
    lassign [drawTracks $trackY $nets] trackShapes trackBoxes
    lassign [drawRings $rings $frame] ringShapes ringBoxes
    lappend shapes {*}$trackShapes {*}$ringShapes

    # Label the ports and find the bounding box of everything drawn
    set labels [labelPorts [dict get $design ports] $rings $frame $trackBoxes]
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

# Return the start of the frame: the x of the rings' left side and of the rows' left edge, and
# the least height from the nfet ring's centre line to the pfet ring's
proc ::pauta::layout::Frame {} {
    variable sizes
    dict with sizes {}
    set halfDiff [expr {$ring_diff / 2}]
    set left [expr {$halfDiff + $well_enclosure}]
    dict create left $left rowLeft [expr {$left + $halfDiff + $clearance}] \
        ringGap [expr {2 * $halfDiff + $well_enclosure + $tap_space}]
}

# Stack the p-tap ring, the nfets aligned at the top so that their stubs are short, the channel,
# the n-tap ring and the pfets aligned at the bottom. Returns the frame with the rings' right side
# and the bottom and top of each ring and row added, and the height of each channel track.
proc ::pauta::layout::stackRows {items arrangement channelRows frame} {
    variable sizes
    dict with sizes {}
    set halfDiff [expr {$ring_diff / 2}]

    # Find the rows' right end and heights
    set heights [dict create n 0 p 0]
    set rowRight [dict get $frame rowLeft]
    foreach item $items placement $arrangement {
        lassign $placement variant dx
        lassign [dict get [lindex [dict get $item variants] $variant] footprint] x0 y0 x1 y1
        set rowRight [expr {max($rowRight, $x1 + $dx)}]
        dict set heights [dict get $item row] [expr {max([dict get $heights [dict get $item row]], $y1 - $y0)}]
    }

    # Stack the nfet ring and row, the channel, then the pfet ring and row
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
    dict set ringBottom p [expr {max($channelTop, [dict get $ringTop n] + [dict get $frame ringGap])}]
    dict set rowBottom p [expr {[dict get $ringBottom p] + $halfDiff + $clearance}]
    dict set rowTop p [expr {[dict get $rowBottom p] + [dict get $heights p]}]
    dict set ringTop p [expr {[dict get $rowTop p] + $clearance + $halfDiff}]
    dict set frame right [expr {$rowRight + $clearance + $halfDiff}]
    foreach key {ringBottom rowBottom rowTop ringTop} {
        dict set frame $key [set $key]
    }
    return [list $frame $trackY]
}

# Place the devices and draw their metal1: rails, via pads and gate bars. Returns the instances,
# the height each item was moved by, and the shapes.
proc ::pauta::layout::placeDevices {items arrangement frame rings outer} {
    variable sizes
    dict with sizes {}
    set instances {}
    set shifts {}
    set shapes {}
    foreach item $items placement $arrangement {
        lassign $placement variant dx
        set row [dict get $item row]
        set chosen [lindex [dict get $item variants] $variant]
        set geometry [dict get $item geometry]
        lassign [dict get $chosen footprint] -> y0 -> y1
        set dy [expr {$row eq "n" ? [dict get $frame rowTop n] - $y1 : [dict get $frame rowBottom p] - $y0}]
        lappend shifts $dy
        set ringNet [expr {[dict exists $rings $row] ? [dict get $rings $row] : ""}]
        set box [Shift [dict get $geometry box] $dx $dy]
        lappend instances [dict create name [dict get $item name] \
            generator [dict get $item generator] parameters [dict get $item parameters] \
            x [lindex $box 0] y [lindex $box 1] box $box]
        foreach one [dict get $geometry strips] net [dict get $chosen nets] {
            lappend shapes [StripMetal [Shift $one $dx $dy] $net $row $ringNet [dict get $outer $row] $frame]
        }
        set gateX [expr {[dict get $chosen gateX] + $dx}]
        set gateY [expr {[dict get $chosen gateY] + $dy}]
        lassign [Shift [dict get $geometry gate] $dx $dy] x0 y0 x1 y1
        lappend shapes [list m1 [expr {min($x0, $gateX - $via1_pad / 2)}] $y0 \
            [expr {max($x1, $gateX + $via1_pad / 2)}] $y1]
        lappend shapes [list m1 [expr {$gateX - $via1_pad / 2}] [expr {$gateY - $via1 / 2}] \
            [expr {$gateX + $via1_pad / 2}] [expr {$gateY + $via1 / 2}]]
    }
    return [list $instances $shifts $shapes]
}

# Return the metal1 of one placed strip: a rail out to its ring, or a via pad at the end of the
# strip that faces its route
proc ::pauta::layout::StripMetal {strip net row ringNet outerNets frame} {
    variable sizes
    set via1 [dict get $sizes via1]
    set pad [dict get $sizes via1_pad]
    lassign $strip x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    if {$net eq $ringNet && $row eq "n"} {
        return [list m1 $x0 [dict get $frame ringBottom n] $x1 $y1]
    } elseif {$net eq $ringNet} {
        return [list m1 $x0 $y0 $x1 [dict get $frame ringTop p]]
    } elseif {($row eq "n") != ($net in $outerNets)} {
        return [list m1 [expr {$x - $via1 / 2}] [expr {$y1 - $pad}] [expr {$x + $via1 / 2}] $y1]
    }
    return [list m1 [expr {$x - $via1 / 2}] $y0 [expr {$x + $via1 / 2}] [expr {$y0 + $pad}]]
}

# Label every port on metal: a rail port on its ring, any other on its track. Returns
# {port number layer x0 y0 x1 y1} for each.
proc ::pauta::layout::labelPorts {ports rings frame trackBoxes} {
    variable sizes
    set label [dict get $sizes label]
    set left [dict get $frame left]
    set right [dict get $frame right]
    set labels {}
    set number 0
    foreach port $ports {
        incr number
        set box ""
        foreach row {n p} {
            if {$box eq "" && [dict exists $rings $row] && [dict get $rings $row] eq $port} {
                set middle [expr {($left + $right) / 2}]
                set y [expr {$row eq "n" ? [dict get $frame ringBottom n] : [dict get $frame ringTop p]}]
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
    return $labels
}

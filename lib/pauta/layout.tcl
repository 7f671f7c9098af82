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
        clearance 100
        gap 70
        gap_mixed 120
        gate_offset 100
        finger_clearance 84
        via1 52
        via1_pad 64
        stub 56
        via2 56
        via2_pad 74
        track 68
        pitch 130
        margin 100
        track_end 40
        track_min 160
        connector_pitch 120
        label 68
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
        set tracks [lmap row {n p} {
            expr {[llength [dict get $channel $row]] > 0 || $tie eq $row ? $row : [continue]}
        }]
        dict set nets $net [dict create n [dict get $channel n] p [dict get $channel p] \
            tie $tie tracks $tracks]
    }
    return [dict create rows $rowOf rings $rings nets $nets]
}

# Order the tracks of each channel from the bottom up
proc ::pauta::layout::tracks {routes} {
    set order [dict create n {} p {}]
    set groups [dict create n {tie local shared} p {shared local tie}]
    foreach row {n p} {
        foreach group [dict get $groups $row] {
            dict for {net route} [dict get $routes nets] {
                set tracks [dict get $route tracks]
                if {$row ni $tracks} {
                    continue
                }
                set kind local
                if {[dict get $route tie] eq $row} {
                    set kind tie
                } elseif {[llength $tracks] == 2} {
                    set kind shared
                }
                if {$kind eq $group} {
                    dict lappend order $row $net
                }
            }
        }
    }
    return $order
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

# Place devices, rings, tracks and labels, and return the plan with every shape in internal units
proc ::pauta::layout::plan {design routes devices} {
    variable sizes
    dict with sizes {}
    set order [tracks $routes]
    set rings [dict get $routes rings]
    set shapes {}
    set instances {}
    set halfDiff [expr {$ring_diff / 2}]

    # Collect each row's devices with their footprints
    set members [dict create n {} p {}]
    set index [dict create n 0 p 0]
    dict for {device properties} [dict get $design devices] {
        set row [dict get $routes rows $device]
        set generator sky130::sky130_fd_pr__[dict get $properties model]
        set parameters [generatorParameters $properties $row]
        if {![dict exists $devices [list $generator $parameters]]} {
            error "the device probe has no cell for $device ($generator $parameters)"
        }
        set geometry [dict get $devices [list $generator $parameters]]
        set strips [dict get $geometry strips]
        set side [expr {[dict get $index $row] % 2 ? "right" : "left"}]
        dict incr index $row
        set gateX [gateColumn $strips $side]
        lassign [dict get $geometry gate] -> gateY0 -> gateY1
        set gateY [expr {($gateY0 + $gateY1) / 2}]
        set footprint [bound [dict get $geometry box] \
            [list [expr {$gateX - $via1_pad / 2}] [expr {$gateY - $via1 / 2}] \
                [expr {$gateX + $via1_pad / 2}] [expr {$gateY + $via1 / 2}]]]
        set copies [expr {[dict get $properties units] / [fingers $properties]}]
        for {set copy 1} {$copy <= $copies} {incr copy} {
            set instance [expr {$copies > 1 ? "${device}_$copy" : $device}]
            dict lappend members $row [dict create name $instance properties $properties \
                generator $generator parameters $parameters geometry $geometry \
                gateX $gateX gateY $gateY footprint $footprint]
        }
    }

    # Stack the p-tap ring, the nfet row, the channels, the n-tap ring and the pfet row
    set left [expr {$halfDiff + $well_enclosure}]
    set rowLeft [expr {$left + $halfDiff + $clearance}]
    set ringBottom [dict create n $halfDiff]
    set rowBottom [dict create n [expr {$halfDiff * 2 + $clearance}]]
    set rowTop [dict create n [dict get $rowBottom n]]
    set rowRight $rowLeft
    set placed [dict create n {} p {}]
    foreach row {n p} {
        if {$row eq "p"} {
            set trackCount [expr {[llength [dict get $order n]] + [llength [dict get $order p]]}]
            set channelTop [expr {$firstTrack + ($trackCount - 1) * $pitch + $track / 2}]
            if {$trackCount == 0} {
                set channelTop [expr {[dict get $ringTop n] + $halfDiff + $margin}]
            }
            dict set ringBottom p [expr {$channelTop + $margin + $well_enclosure + $halfDiff}]
            dict set rowBottom p [expr {[dict get $ringBottom p] + $halfDiff + $clearance}]
            dict set rowTop p [dict get $rowBottom p]
        }
        set cursor $rowLeft
        set previous ""
        foreach member [dict get $members $row] {
            lassign [dict get $member footprint] x0 y0 x1 y1
            set model [dict get $member properties model]
            if {$previous ne ""} {
                incr cursor [expr {$model eq $previous ? $gap : $gap_mixed}]
            }
            set previous $model
            set dx [expr {$cursor - $x0}]
            set dy [expr {[dict get $rowBottom $row] - $y0}]
            dict set member dx $dx
            dict set member dy $dy
            set cursor [expr {$x1 + $dx}]
            dict set rowTop $row [expr {max([dict get $rowTop $row], $y1 + $dy)}]
            dict lappend placed $row $member
        }
        set rowRight [expr {max($rowRight, $cursor)}]
        dict set ringTop $row [expr {[dict get $rowTop $row] + $clearance + $halfDiff}]
        if {$row eq "n"} {
            set firstTrack [expr {[dict get $ringTop n] + $halfDiff + $margin + $track / 2}]
        }
    }

    # Give each track its height
    set trackY [dict create]
    set position 0
    foreach row {n p} {
        foreach net [dict get $order $row] {
            dict set trackY $row $net [expr {$firstTrack + $position * $pitch}]
            incr position
        }
    }

    # Route every device terminal
    set attach [dict create]
    set stubRight $rowLeft
    foreach row {n p} {
        set ringNet [expr {[dict exists $rings $row] ? [dict get $rings $row] : ""}]
        foreach member [dict get $placed $row] {
            set dx [dict get $member dx]
            set dy [dict get $member dy]
            set geometry [dict get $member geometry]
            lassign [dict get $member properties pins] drain gate source
            lassign [Shift [dict get $geometry box] $dx $dy] bx0 by0
            lappend instances [dict create name [dict get $member name] \
                generator [dict get $member generator] parameters [dict get $member parameters] \
                x $bx0 y $by0 box [Shift [dict get $geometry box] $dx $dy]]

            # Drain and source strips
            set strip 0
            foreach one [dict get $geometry strips] {
                lassign [Shift $one $dx $dy] x0 y0 x1 y1
                set net [expr {$strip % 2 ? $source : $drain}]
                incr strip
                set x [expr {($x0 + $x1) / 2}]
                if {$net eq $ringNet} {
                    if {$row eq "n"} {
                        lappend shapes [list m1 $x0 [dict get $ringBottom n] $x1 $y1]
                    } else {
                        lappend shapes [list m1 $x0 $y0 $x1 [dict get $ringTop p]]
                    }
                    continue
                }
                set trackCentre [dict get $trackY $row $net]
                if {$row eq "n"} {
                    set viaY [expr {$y1 - $via1_pad / 2}]
                    lappend shapes [list m1 [expr {$x - $via1 / 2}] [expr {$y1 - $via1_pad}] [expr {$x + $via1 / 2}] $y1]
                } else {
                    set viaY [expr {$y0 + $via1_pad / 2}]
                    lappend shapes [list m1 [expr {$x - $via1 / 2}] $y0 [expr {$x + $via1 / 2}] [expr {$y0 + $via1_pad}]]
                }
                lappend shapes {*}[Stub $x $viaY $trackCentre]
                dict lappend attach [list $row $net] $x
                set stubRight [expr {max($stubRight, $x)}]
            }

            # Gate bar and its via
            set gateX [expr {[dict get $member gateX] + $dx}]
            set gateY [expr {[dict get $member gateY] + $dy}]
            lassign [Shift [dict get $geometry gate] $dx $dy] x0 y0 x1 y1
            lappend shapes [list m1 [expr {min($x0, $gateX - $via1_pad / 2)}] $y0 \
                [expr {max($x1, $gateX + $via1_pad / 2)}] $y1]
            lappend shapes [list m1 [expr {$gateX - $via1_pad / 2}] [expr {$gateY - $via1 / 2}] \
                [expr {$gateX + $via1_pad / 2}] [expr {$gateY + $via1 / 2}]]
            lappend shapes {*}[Stub $gateX $gateY [dict get $trackY $row $gate]]
            dict lappend attach [list $row $gate] $gateX
            set stubRight [expr {max($stubRight, $gateX)}]
        }
    }

    # Join the two tracks of a shared net with a connector right of every stub
    set connectorX [expr {$stubRight + $connector_pitch}]
    set right [expr {$rowRight + $clearance + $halfDiff}]
    dict for {net route} [dict get $routes nets] {
        if {[llength [dict get $route tracks]] != 2} {
            continue
        }
        set lower [dict get $trackY n $net]
        set upper [dict get $trackY p $net]
        lappend shapes {*}[Via2 $connectorX $lower] {*}[Via2 $connectorX $upper]
        lappend shapes [list m2 [expr {$connectorX - $stub / 2}] $lower [expr {$connectorX + $stub / 2}] $upper]
        dict lappend attach [list n $net] $connectorX
        dict lappend attach [list p $net] $connectorX
        set right [expr {max($right, $connectorX + $stub)}]
        incr connectorX $connector_pitch
    }

    # Tie a ring net's track to its ring at the left side
    dict for {net route} [dict get $routes nets] {
        set row [dict get $route tie]
        if {$row eq ""} {
            continue
        }
        set centre [dict get $trackY $row $net]
        if {$row eq "n"} {
            set ringY [dict get $ringTop n]
        } else {
            set ringY [dict get $ringBottom p]
        }
        lappend shapes {*}[Via2 $left $centre]
        lappend shapes [list via1 [expr {$left - $via1 / 2}] [expr {$ringY - $via1 / 2}] \
            [expr {$left + $via1 / 2}] [expr {$ringY + $via1 / 2}]]
        lappend shapes [list m2 [expr {$left - $stub / 2}] [expr {min($ringY, $centre) - $via1_pad / 2}] \
            [expr {$left + $stub / 2}] [expr {max($ringY, $centre) + $via1_pad / 2}]]
        dict lappend attach [list $row $net] $left
    }

    # Draw the tracks
    set trackBoxes [dict create]
    foreach row {n p} {
        foreach net [dict get $order $row] {
            set xs [lsort -integer [dict get $attach [list $row $net]]]
            set x0 [expr {[lindex $xs 0] - $track_end}]
            set x1 [expr {max([lindex $xs end] + $track_end, $x0 + $track_min)}]
            set y [dict get $trackY $row $net]
            set box [list $x0 [expr {$y - $track / 2}] $x1 [expr {$y + $track / 2}]]
            lappend shapes [list m3 {*}$box]
            dict set trackBoxes $row $net $box
        }
    }

    # Draw the rings, and the n-well around the pfets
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
            set reach [expr {$halfDiff + $well_enclosure}]
            lappend shapes [list nwell [expr {$left - $reach}] [expr {$bottom - $reach}] \
                [expr {$right + $reach}] [expr {$top + $reach}]]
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
        foreach row {n p} {
            if {$box eq "" && [dict exists $trackBoxes $row $port]} {
                lassign [dict get $trackBoxes $row $port] x0 y0 x1 y1
                set box [list m3 $x0 $y0 [expr {$x0 + $label}] $y1]
            }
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
        labels $labels bounds $bounds tracks $trackBoxes rings $ringBoxes order $order]
}

proc ::pauta::layout::Centre {box} {
    lassign $box x0 -> x1
    expr {($x0 + $x1) / 2}
}

proc ::pauta::layout::Shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

# Return the via1, metal2 stub and via2 that take a terminal at (x, y) to a track
proc ::pauta::layout::Stub {x y trackCentre} {
    variable sizes
    dict with sizes {}
    set shapes [list [list via1 [expr {$x - $via1 / 2}] [expr {$y - $via1 / 2}] \
        [expr {$x + $via1 / 2}] [expr {$y + $via1 / 2}]]]
    set low [expr {min($y - $via1_pad / 2, $trackCentre - $via2_pad / 2)}]
    set high [expr {max($y + $via1_pad / 2, $trackCentre + $via2_pad / 2)}]
    lappend shapes [list m2 [expr {$x - $stub / 2}] $low [expr {$x + $stub / 2}] $high]
    lappend shapes {*}[Via2 $x $trackCentre]
}

proc ::pauta::layout::Via2 {x y} {
    variable sizes
    dict with sizes {}
    list [list m2 [expr {$x - $stub / 2}] [expr {$y - $via2_pad / 2}] [expr {$x + $stub / 2}] [expr {$y + $via2_pad / 2}]] \
        [list via2 [expr {$x - $via2 / 2}] [expr {$y - $via2 / 2}] [expr {$x + $via2 / 2}] [expr {$y + $via2 / 2}]]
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
        why [dict get $report why] failures [dict get $report failures] \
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

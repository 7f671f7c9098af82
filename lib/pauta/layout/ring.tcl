# Guard rings: a p-tap ring around the nfets and an n-tap ring in an n-well around the pfets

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

# Draw a ring of diffusion, local interconnect and metal1 around each row that has a ring net,
# with contacts along every side, and the n-well around the pfets. Returns the shapes and the
# centre-line box of each ring.
proc ::pauta::layout::drawRings {rings frame} {
    variable sizes
    dict with sizes {}
    set halfDiff [expr {$ring_diff / 2}]
    set left [dict get $frame left]
    set right [dict get $frame right]
    set shapes {}
    set ringBoxes [dict create]
    foreach row {n p} diffusion {psd nsd} contact {psc nsc} {
        if {![dict exists $rings $row]} {
            continue
        }
        set bottom [dict get $frame ringBottom $row]
        set top [dict get $frame ringTop $row]
        set sides [ringSides $left $bottom $right $top $ring_diff]
        if {![ringClosed $sides]} {
            error "the $row ring does not close"
        }
        foreach side $sides {
            lappend shapes [list $diffusion {*}$side]
        }
        foreach side [ringSides $left $bottom $right $top $ring_metal] {
            lappend shapes [list li {*}$side] [list m1 {*}$side]
        }
        foreach strip [RingContacts $left $bottom $right $top] {
            lappend shapes [list $contact {*}$strip] [list mcon {*}$strip]
        }
        dict set ringBoxes $row [list $left $bottom $right $top]
        if {$row eq "p"} {
            set wellReach [expr {$halfDiff + $well_enclosure}]
            lappend shapes [list nwell [expr {$left - $wellReach}] [expr {$bottom - $wellReach}] \
                [expr {$right + $wellReach}] [expr {$top + $wellReach}]]
        }
    }
    return [list $shapes $ringBoxes]
}

# Return the contact strip along each side of a ring, kept clear of its corners
proc ::pauta::layout::RingContacts {left bottom right top} {
    variable sizes
    set inset [expr {[dict get $sizes ring_diff] / 2 + [dict get $sizes ring_corner]}]
    set half [expr {[dict get $sizes ring_cut] / 2}]
    list \
        [list [expr {$left + $inset}] [expr {$bottom - $half}] [expr {$right - $inset}] [expr {$bottom + $half}]] \
        [list [expr {$left + $inset}] [expr {$top - $half}] [expr {$right - $inset}] [expr {$top + $half}]] \
        [list [expr {$left - $half}] [expr {$bottom + $inset}] [expr {$left + $half}] [expr {$top - $inset}]] \
        [list [expr {$right - $half}] [expr {$bottom + $inset}] [expr {$right + $half}] [expr {$top - $inset}]]
}

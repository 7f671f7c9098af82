# Nets of a design as the layout sees them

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

# Weigh the nets that reach the channel, the local ones far above the rest. Returns the pairs, the
# weights, the local nets that reach the channel and the outer nets of each row.
proc ::pauta::layout::classifyNets {design routes} {
    variable costs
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
    set outer [OuterNets $routes $quiet $local]
    return [dict create pairs $pairs weights $weights local $local outer $outer]
}

# Return the quiet nets of each row that reach only strips of that row; they go to a channel
# beyond the row
proc ::pauta::layout::OuterNets {routes quiet local} {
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
    return $outer
}

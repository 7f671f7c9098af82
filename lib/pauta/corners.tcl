# Corner list from a limits file

namespace eval ::pauta::corners {
    variable processes {tt ss ff sf fs}
    variable ends {high low}
}

# Read the [[corner]] entries of a limits file as a list of dicts
proc ::pauta::corners::read {path} {
    variable processes
    variable ends
    set document [::pauta::toml::read $path]
    if {![dict exists $document corner] || [llength [dict get $document corner]] == 0} {
        error "$path: no \[\[corner\]\] entries"
    }

    set corners {}
    set names {}
    foreach entry [dict get $document corner] {
        set label "$path: corner [expr {[llength $corners] + 1}]"
        if {[dict exists $entry name]} {
            set label "$path: corner [dict get $entry name]"
        }
        foreach key [dict keys $entry] {
            if {$key ni {name process vdd temp res cap params}} {
                error "$label has an unknown key '$key'"
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "$label has no $key"
            }
        }

        # Check each field
        set name [dict get $entry name]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "$label: name '$name' is not a plain lower-case name"
        }
        if {$name in $names} {
            error "$label is listed twice"
        }
        if {[dict get $entry process] ni $processes} {
            error "$label: process '[dict get $entry process]' is not one of: $processes"
        }
        foreach key {vdd temp} {
            if {![IsNumber [dict get $entry $key]]} {
                error "$label: $key '[dict get $entry $key]' is not a number"
            }
        }
        foreach key {res cap} {
            if {[dict exists $entry $key] && [dict get $entry $key] ni $ends} {
                error "$label: $key '[dict get $entry $key]' is not one of: $ends"
            }
        }
        if {[dict exists $entry params]} {
            set params [dict get $entry params]
            if {[catch {dict size $params}]} {
                error "$label: params is not a table"
            }
            dict for {key value} $params {
                if {![IsNumber $value]} {
                    error "$label: parameter $key '$value' is not a number"
                }
            }
        }

        # Keep a fixed key order so that corner lists compare as text
        set corner [dict create]
        foreach key {name process vdd temp res cap params} {
            if {[dict exists $entry $key]} {
                dict set corner $key [dict get $entry $key]
            }
        }
        lappend corners $corner
        lappend names $name
    }
    return $corners
}

# List the points a [[spec]] row spans: its at combinations at each of its corners
proc ::pauta::corners::points {path row} {
    set corners [read $path]
    set document [::pauta::toml::read $path]
    set specs {}
    if {[dict exists $document spec]} {
        set specs [dict get $document spec]
    }
    set found {}
    foreach spec $specs {
        if {[dict exists $spec name] && [dict get $spec name] eq $row} {
            lappend found $spec
        }
    }
    if {[llength $found] == 0} {
        error "$path: no \[\[spec\]\] row named '$row'"
    }
    if {[llength $found] > 1} {
        error "$path: \[\[spec\]\] row '$row' is listed [llength $found] times"
    }
    set spec [lindex $found 0]

    # Pick the corners the row names, in its order
    set byName [dict create]
    foreach corner $corners {
        dict set byName [dict get $corner name] $corner
    }
    set names [dict keys $byName]
    if {[dict exists $spec corners]} {
        set names [dict get $spec corners]
        if {[llength $names] == 0} {
            error "$path: row '$row' has an empty corner list"
        }
    }
    foreach name $names {
        if {![dict exists $byName $name]} {
            error "$path: row '$row' names corner '$name', which is not listed"
        }
    }

    set at {}
    if {[dict exists $spec at]} {
        set at [dict get $spec at]
        if {[catch {dict size $at}]} {
            error "$path: row '$row': at is not a table"
        }
        dict for {key values} $at {
            if {[llength $values] == 0} {
                error "$path: row '$row': at $key has no values"
            }
            foreach value $values {
                if {![IsNumber $value]} {
                    error "$path: row '$row': at $key value '$value' is not a number"
                }
            }
        }
    }

    set points {}
    foreach name $names {
        set corner [dict get $byName $name]
        set base [dict create corner $name process [dict get $corner process] \
            temp [dict get $corner temp] vdd [dict get $corner vdd]]
        foreach key {res cap} {
            if {[dict exists $corner $key]} {
                dict set base $key [dict get $corner $key]
            }
        }
        set params {}
        if {[dict exists $corner params]} {
            set params [dict get $corner params]
        }
        dict for {key value} $params {
            dict set base $key $value
        }

        # Vary the first at key slowest
        dict for {key values} $at {
            if {$key ni {temp vdd} && ![dict exists $params $key]} {
                error "$path: row '$row': at $key is not temp, vdd or a parameter of corner $name"
            }
        }
        set combinations [list $base]
        dict for {key values} $at {
            set next {}
            foreach combination $combinations {
                foreach value $values {
                    lappend next [dict replace $combination $key $value]
                }
            }
            set combinations $next
        }
        lappend points {*}$combinations
    }
    return $points
}

proc ::pauta::corners::IsNumber {value} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
}

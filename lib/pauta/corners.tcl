# Corner list from a limits file

package require json

namespace eval ::pauta::corners {
    variable processes {tt ss ff sf fs}
    variable ends {high low}
    variable python python3

    # Python program that prints a TOML file as JSON
    variable reader [file join [file dirname [file normalize [info script]]] toml_json.py]
}

# Read a TOML file into dicts and lists through Python's tomllib
proc ::pauta::corners::readToml {path} {
    variable python
    variable reader
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: TOML file is missing or unreadable"
    }

    # Run the reader isolated, so no PYTHONPATH or user site packages are read
    set status [catch {exec {*}$python -I $reader $path 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                if {[lindex $code 2] == 3 && [string match :* $output]} {
                    error $path$output
                }
                error "$path: '$python' stopped with status [lindex $code 2] while reading the TOML file: $output"
            }
            POSIX {
                error "$path: reading TOML needs python3 (3.11 or later), but '$python' could not be run: [lindex $code end]"
            }
            default {
                error "$path: '$python' failed while reading the TOML file: $output"
            }
        }
    }

    # Check for one JSON object
    set output [string trim $output]
    if {[string index $output 0] ne "\{" || ![::json::validate $output]
            || [catch {::json::json2dict $output} document]} {
        error "$path: '$python' printed something other than a JSON object: [string range $output 0 79]"
    }
    return $document
}

# Read the [[corner]] entries of a limits file as a list of dicts
proc ::pauta::corners::read {path} {
    return [Corners $path [readToml $path]]
}

# Check the [[corner]] entries of a read limits file
proc ::pauta::corners::Corners {path document} {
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
        CheckCorner $label $entry $names

        # Keep a fixed key order so that corner lists compare as text
        set corner [dict create]
        foreach key {name process vdd temp res cap params} {
            if {[dict exists $entry $key]} {
                dict set corner $key [dict get $entry $key]
            }
        }
        lappend corners $corner
        lappend names [dict get $entry name]
    }
    return $corners
}

# Check the keys and fields of one corner entry
proc ::pauta::corners::CheckCorner {label entry names} {
    variable processes
    variable ends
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
}

# List the points a [[spec]] row spans: its at combinations at each of its corners
proc ::pauta::corners::points {path row} {
    set document [readToml $path]
    set corners [Corners $path $document]
    set spec [FindSpec $path $document $row]
    set byName [dict create]
    foreach corner $corners {
        dict set byName [dict get $corner name] $corner
    }
    set names [RowCorners $path $row $spec [dict keys $byName]]
    set at [AtTable $path $row $spec]

    set points {}
    foreach name $names {
        set corner [dict get $byName $name]
        set params {}
        if {[dict exists $corner params]} {
            set params [dict get $corner params]
        }
        dict for {key values} $at {
            if {$key ni {temp vdd} && ![dict exists $params $key]} {
                error "$path: row '$row': at $key is not temp, vdd or a parameter of corner $name"
            }
        }
        lappend points {*}[Combine [BasePoint $corner] $at]
    }
    return $points
}

# Find the one [[spec]] row of a name
proc ::pauta::corners::FindSpec {path document row} {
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
    return [lindex $found 0]
}

# Pick the corners the row names, in its order
proc ::pauta::corners::RowCorners {path row spec listed} {
    set names $listed
    if {[dict exists $spec corners]} {
        set names [dict get $spec corners]
        if {[llength $names] == 0} {
            error "$path: row '$row' has an empty corner list"
        }
    }
    foreach name $names {
        if {$name ni $listed} {
            error "$path: row '$row' names corner '$name', which is not listed"
        }
    }
    return $names
}

# Check the at table of a row
proc ::pauta::corners::AtTable {path row spec} {
    if {![dict exists $spec at]} {
        return {}
    }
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
    return $at
}

# Set a point to a corner's own settings
proc ::pauta::corners::BasePoint {corner} {
    set base [dict create corner [dict get $corner name] process [dict get $corner process] \
        temp [dict get $corner temp] vdd [dict get $corner vdd]]
    foreach key {res cap} {
        if {[dict exists $corner $key]} {
            dict set base $key [dict get $corner $key]
        }
    }
    if {[dict exists $corner params]} {
        dict for {key value} [dict get $corner params] {
            dict set base $key $value
        }
    }
    return $base
}

# Vary the first at key slowest
proc ::pauta::corners::Combine {base at} {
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
    return $combinations
}

proc ::pauta::corners::IsNumber {value} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
}

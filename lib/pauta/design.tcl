# Design intent reader

namespace eval ::pauta::design {
    variable models {
        nfet_01v8_lvt pfet_01v8_lvt nfet_01v8 pfet_01v8 nfet_03v3_nvt
    }
}

# Read a design file into a dict: name, ports, devices, local nets, and any values it sets
proc ::pauta::design::load {path} {
    set script [ReadScript $path]
    set interp [interp create -safe]
    set state [dict create name "" ports {} devices {} local {} pairs {} decision {} values {}]
    interp alias $interp cell {} ::pauta::design::Cell $interp
    interp alias $interp pair {} ::pauta::design::Pair $interp
    interp alias $interp decision {} ::pauta::design::Decision $interp
    interp alias $interp device {} ::pauta::design::Device $interp
    interp alias $interp local {} ::pauta::design::Local $interp
    $interp eval [list set ::pauta_state $state]
    try {
        $interp eval $script
        set state [$interp eval {set ::pauta_state}]
        dict set state values [Globals $interp {pauta_state}]
    } on error {message} {
        interp delete $interp
        error "$path: $message"
    }
    interp delete $interp

    if {[dict get $state name] eq ""} {
        error "$path: no cell is declared"
    }
    if {[llength [dict get $state devices]] == 0} {
        error "$path: cell [dict get $state name] has no devices"
    }
    set nets [dict get $state ports]
    dict for {name device} [dict get $state devices] {
        lappend nets {*}[dict get $device pins]
    }
    foreach port [dict get $state ports] {
        if {[llength [lsearch -all -exact $nets $port]] < 2} {
            error "$path: port $port reaches no device"
        }
    }

    # Check the pairs and the decision node against the finished device list
    foreach pair [dict get $state pairs] {
        foreach name $pair {
            if {![dict exists $state devices $name]} {
                error "$path: pair [join $pair]: no device $name"
            }
        }
    }
    if {[llength [dict get $state decision]]} {
        lassign [dict get $state decision] node output
        if {$node ni $nets} {
            error "$path: decision node $node reaches no device"
        }
        if {$output ni [dict get $state ports]} {
            error "$path: decision output $output is not a port"
        }
    }

    # Check the local nets against the finished device list
    foreach net [dict get $state local] {
        set bulkOf {}
        dict for {name device} [dict get $state devices] {
            if {[lindex [dict get $device pins] 3] eq $net} {
                lappend bulkOf $name
            }
        }
        if {[llength $bulkOf]} {
            error "$path: local net $net is a rail, the bulk of [join $bulkOf {, }]"
        }
        if {$net ni $nets} {
            error "$path: local net $net reaches no device"
        }
    }
    return $state
}

# The text of a design file
proc ::pauta::design::ReadScript {path} {
    return [::pauta::files::read $path "design file $path is missing or unreadable"]
}

# The scalar globals that a design script set, less Tcl's own and those in SKIP
proc ::pauta::design::Globals {interp skip} {
    set values [dict create]
    foreach variable [$interp eval {info globals}] {
        if {$variable in $skip || $variable in {tcl_version tcl_patchLevel tcl_platform tcl_interactive env errorInfo errorCode}} {
            continue
        }
        if {[$interp eval [list array exists $variable]]} {
            continue
        }
        dict set values $variable [$interp eval [list set $variable]]
    }
    return $values
}

# cell NAME PORTS
proc ::pauta::design::Cell {interp name ports} {
    set state [$interp eval {set ::pauta_state}]
    if {[dict get $state name] ne ""} {
        error "a second cell $name is declared"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "cell name '$name' is not a plain lower-case name"
    }
    if {[llength $ports] == 0 || [llength [lsort -unique $ports]] != [llength $ports]} {
        error "cell $name needs a list of distinct ports"
    }
    foreach port $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} {
            error "cell $name: port '$port' is not a plain net name"
        }
    }
    dict set state name $name
    dict set state ports $ports
    $interp eval [list set ::pauta_state $state]
}

# device NAME MODEL {D G S B} -w W -l L ?-units N?
proc ::pauta::design::Device {interp name model pins args} {
    variable models
    set state [$interp eval {set ::pauta_state}]
    if {[dict get $state name] eq ""} {
        error "device $name comes before its cell"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "device name '$name' is not a plain lower-case name"
    }
    if {[dict exists $state devices $name]} {
        error "device $name is declared twice"
    }
    if {$model ni $models} {
        error "device $name: model '$model' is not one of: [join $models]"
    }
    if {[llength $pins] != 4} {
        error "device $name needs four nets (drain gate source bulk), not '$pins'"
    }
    foreach net $pins {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            error "device $name: net '$net' is not a plain net name"
        }
    }
    if {[llength $args] % 2} {
        error "device $name: options come in pairs, not '$args'"
    }
    set device [dict create model $model pins $pins units 1]
    foreach {option value} $args {
        switch -- $option {
            -w - -l {
                # Plain decimals only, because string is double also takes Inf, NaN and hex
                if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value] || $value <= 0} {
                    error "device $name: $option must be a positive size in um, not '$value'"
                }
                dict set device [string range $option 1 end] [expr {double($value)}]
            }
            -units {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    error "device $name: -units must be a whole number of at least 1, not '$value'"
                }
                dict set device units $value
            }
            default {
                error "device $name: unknown option $option"
            }
        }
    }
    foreach key {w l} {
        if {![dict exists $device $key]} {
            error "device $name has no -$key"
        }
    }
    dict set state devices $name $device
    $interp eval [list set ::pauta_state $state]
}

# local NET ?NET ...?
proc ::pauta::design::Local {interp args} {
    set state [$interp eval {set ::pauta_state}]
    if {[dict get $state name] eq ""} {
        error "local comes before its cell"
    }
    if {[llength $args] == 0} {
        error "local needs at least one net"
    }
    foreach net $args {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            error "local: net '$net' is not a plain net name"
        }
        if {$net in [dict get $state ports]} {
            error "local net $net is a port of cell [dict get $state name]"
        }
        if {$net in [dict get $state local]} {
            error "local net $net is named twice"
        }
        dict lappend state local $net
    }
    $interp eval [list set ::pauta_state $state]
}

# pair FIRST SECOND: two devices whose mismatch moves the decision
proc ::pauta::design::Pair {interp first second} {
    set state [$interp eval {set ::pauta_state}]
    if {[dict get $state name] eq ""} {
        error "pair comes before its cell"
    }
    if {$first eq $second} {
        error "pair $first $second names one device twice"
    }
    foreach pair [dict get $state pairs] {
        if {[lsort $pair] eq [lsort [list $first $second]]} {
            error "pair $first $second is named twice"
        }
    }
    dict lappend state pairs [list $first $second]
    $interp eval [list set ::pauta_state $state]
}

# decision NODE OUTPUT: the node where the decision is made, and the output that feeds back
proc ::pauta::design::Decision {interp node output} {
    set state [$interp eval {set ::pauta_state}]
    if {[dict get $state name] eq ""} {
        error "decision comes before its cell"
    }
    if {[llength [dict get $state decision]]} {
        error "a second decision node $node is named"
    }
    foreach net [list $node $output] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            error "decision: net '$net' is not a plain net name"
        }
    }
    dict set state decision [list $node $output]
    $interp eval [list set ::pauta_state $state]
}

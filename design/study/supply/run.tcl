#!/usr/bin/env tclsh
# Supply study on the extracted comparator

package require Tcl 8.6

namespace eval ::supply {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable build [file join $root build study supply]
    variable signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
    variable cores 3
    variable processes {tt ss ff}
    variable temps {-20 27 85}
}

# Run a command from the project root with its output shown, and return its exit code
proc ::supply::command {args} {
    puts "== [join $args]"
    flush stdout
    set started [clock seconds]
    set code 0
    try {
        exec {*}$args >@ stdout 2>@ stderr
    } trap CHILDSTATUS {message options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    puts "== exit $code after [expr {[clock seconds] - $started}] s"
    return $code
}

proc ::supply::readFile {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Return the pauta_cmp subcircuit of a netlist, from .subckt to .ends
proc ::supply::comparator {path} {
    set text [readFile $path]
    if {![regexp -nocase -line -indices {^\.subckt pauta_cmp } $text start]} {
        error "$path holds no subcircuit pauta_cmp"
    }
    set first [lindex $start 0]
    if {![regexp -nocase -line -indices -start $first {^\.ends\M.*$} $text end]} {
        error "$path has no .ends after pauta_cmp"
    }
    return [string range $text $first [lindex $end 1]]
}

# Take a plain decimal number only, so that nan and inf count as missing
proc ::supply::isNumber {word} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word]
}

proc ::supply::capacitors {block} {
    return [regexp -all -line {^C} $block]
}

# Run bench supply on one configuration and return its figures as process -> temp -> name -> value.
# The row's 5 % limit makes signoff exit with 1 when a point misses it, so that exit code passes as
# long as every point has its figure.
proc ::supply::simulate {config folder names} {
    variable signoff
    variable cores
    variable processes
    variable temps

    set code [command $signoff sim -j $cores $config supply --schematic --out $folder]
    if {$code ni {0 1}} {
        error "$signoff sim $config ended with $code"
    }

    # Read the row's figure of every point
    set table [file join $folder spec values.csv]
    if {![file exists $table]} {
        error "$table was not written"
    }
    set dfreq [dict create]
    foreach line [lrange [split [string trim [readFile $table]] \n] 1 end] {
        lassign [split $line ,] row where value
        if {$row eq "supply" && [isNumber $value]
                && [regexp {^(\w+) temp=(\S+)$} $where -> process temp]} {
            dict set dfreq $process [expr {double($temp)}] $value
        }
    }

    # Find the run folder of every point, whose temperature signoff writes as -20 or -20.0
    set runs [dict create]
    foreach run [glob -nocomplain -type d [file join $folder spec supply *]] {
        if {[regexp {^(\w+)_temp_(\S+)$} [file tail $run] -> process temp]} {
            dict set runs $process [expr {double($temp)}] $run
        }
    }

    # Read the printed figures of every run
    set figures [dict create]
    foreach process $processes {
        foreach temp $temps {
            set key [expr {double($temp)}]
            if {![dict exists $dfreq $process $key] || ![dict exists $runs $process $key]} {
                error "$config gave no dfreq_pct at $process, $temp C"
            }
            set run [dict get $runs $process $key]
            set log [readFile [file join $run run.log]]
            dict set figures $process $temp cells [file join $run cells.spice]
            dict set figures $process $temp dfreq_pct [dict get $dfreq $process $key]
            foreach name $names {
                if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![isNumber $value]} {
                    error "$run/run.log prints no $name"
                }
                dict set figures $process $temp $name $value
            }
        }
    }
    return $figures
}

proc ::supply::main {} {
    variable root
    variable build
    variable signoff
    variable cores
    variable processes
    variable temps

    cd $root
    set extracted [file join build study supply extracted pauta_cmp.spice]
    set config design/study/supply/pauta_osc_extracted.toml
    set started [clock seconds]

    # Remove the last table first, so that a failed run leaves none to read
    file delete [file join $build results.tsv]

    # Build the netlists and the comparator's layout
    if {[command make]} {
        error "make failed"
    }

    # Extract the comparator, with the old netlist removed so that a failed extraction leaves none
    file delete $extracted
    if {[command $signoff extract -j $cores signoff/pauta_osc.toml pauta_cmp \
            --out [file join $build extract] --to [file dirname $extracted]]} {
        error "$signoff extract failed"
    }
    set reference [comparator $extracted]
    if {[capacitors $reference] == 0} {
        error "$extracted holds no parasitic capacitors"
    }

    # Check the study configuration
    if {[command $signoff validate $config]} {
        error "$signoff validate $config failed"
    }

    # Run both comparators
    set onExtracted [simulate $config [file join $build extracted_runs] {f1_mhz f2_mhz f3_mhz}]
    set onSchematic [simulate signoff/pauta_osc.toml [file join $build schematic_runs] {}]

    # Confirm the comparator of every run
    set schematic [comparator cells/pauta_cmp.spice]
    foreach process $processes {
        foreach temp $temps {
            foreach {figures expected source} [list $onExtracted $reference $extracted $onSchematic $schematic cells/pauta_cmp.spice] {
                set cells [dict get $figures $process $temp cells]
                if {[comparator $cells] ne $expected} {
                    error "$cells holds another pauta_cmp than $source"
                }
            }
        }
    }
    puts "every extracted run holds the pauta_cmp of $extracted ([capacitors $reference] capacitors)"
    puts "every schematic run holds the pauta_cmp of cells/pauta_cmp.spice ([capacitors $schematic] capacitors)"

    # Print and keep one line a point
    set header [list process temp_c dfreq_pct_extracted f_0v9_mhz f_1v0_mhz f_1v1_mhz dfreq_pct_schematic]
    set lines [list [join $header \t]]
    foreach process $processes {
        foreach temp $temps {
            set row [list $process $temp]
            lappend row [format %.2f [dict get $onExtracted $process $temp dfreq_pct]]
            foreach name {f1_mhz f2_mhz f3_mhz} {
                lappend row [format %.3f [dict get $onExtracted $process $temp $name]]
            }
            lappend row [format %.2f [dict get $onSchematic $process $temp dfreq_pct]]
            lappend lines [join $row \t]
        }
    }
    puts [join $lines \n]
    set handle [open [file join $build results.tsv] w]
    puts $handle "# generated by design/study/supply/run.tcl"
    puts $handle [join $lines \n]
    close $handle
    puts "figures written to [file join $build results.tsv] in [expr {[clock seconds] - $started}] s"
}

if {[catch {::supply::main} message]} {
    puts stderr "study-supply: $message"
    exit 1
}

#!/usr/bin/env tclsh
# Mismatch draws of the oscillator

package require Tcl 8.6

namespace eval ::draws {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable build [file join $root build study draws]
    variable signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
    variable cores [expr {[info exists ::env(CORES)] && $::env(CORES) ne "" ? $::env(CORES) : 4}]
    variable config signoff/pauta_osc.toml
    variable fMin 0.7
    variable fMax 1.3

    # Folder, process, temperature, supply and sample count of every point
    variable points {
        tt_27_1v0  tt  27 1.0 150
        ff_85_0v9  ff  85 0.9 150
        ss_m20_0v9 ss -20 0.9 60
        ss_85_0v9  ss  85 0.9 60
        ff_m20_0v9 ff -20 0.9 60
    }

    # Lines of run.log as signoff's own reading of ngspice sorts them
    variable errorLine {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|^Warning from checkvalid|^Warning: (upper|lower) limit|^Warning : IC on non-existent node}
    variable failedMeasure {(?i)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)}
    variable followOn {RHS .* invalid|no such variable|is not available|Can't evaluate|Undefined parameter}
}

# Run a command from the project root with its output shown, and return its exit code
proc ::draws::command {args} {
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
    flush stdout
    return $code
}

proc ::draws::readFile {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::draws::isNumber {word} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word]
}

# Sort one sample's run.log and return {ran f_mhz}, {stopped measures} or {error line}.
# ngspice goes on after a failed measure, so a stopped oscillator also leaves follow-on errors
# of the lines that use tfirst and tlast; those count with the stop, any other error does not.
proc ::draws::sample {run seed} {
    variable errorLine
    variable failedMeasure
    variable followOn

    set log [file join $run run.log]
    if {![file isfile $log]} {
        return [list error "$log is missing"]
    }
    set deck [file join $run run.sp]
    if {![file isfile $deck] || ![regexp -line {^\.option seed=(\d+)} [readFile $deck] -> drawn] || $drawn != $seed} {
        return [list error "$deck does not draw seed $seed"]
    }

    # Sort the lines
    set text [readFile $log]
    set failed {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp $failedMeasure $line -> first second]} {
            set name [string tolower [expr {$first ne "" ? $first : $second}]]
            if {$name ni $failed} {
                lappend failed $name
            }
        } elseif {[regexp $errorLine $line]} {
            lappend errors [string trim $line]
        }
    }

    # Judge the sample
    set values [regexp -all -inline -line {^f_mhz = ?(\S*)\s*$} $text]
    if {[llength $values] == 2 && [isNumber [lindex $values 1]]} {
        if {[llength $failed] || [llength $errors]} {
            return [list error "$log prints f_mhz but also: [lindex [concat $failed $errors] 0]"]
        }
        return [list ran [lindex $values 1]]
    }
    if {![llength $failed]} {
        set cause [expr {[llength $errors] ? [lindex $errors 0] : "no f_mhz and no failed measure"}]
        return [list error "$log: $cause"]
    }
    foreach name $failed {
        if {$name ni {tfirst tlast}} {
            return [list error "$log: the measure $name failed"]
        }
    }
    foreach line $errors {
        if {![regexp $followOn $line]} {
            return [list error "$log: $line"]
        }
    }
    return [list stopped $failed]
}

# Run one point and return its figures as a dict
proc ::draws::point {name process temp vdd samples} {
    variable build
    variable signoff
    variable cores
    variable config
    variable fMin
    variable fMax

    # Remove the last run first, so that a run that writes nothing leaves nothing to read
    set folder [file join $build $name]
    file delete -force $folder
    set code [command $signoff sim -j $cores $config freq --schematic --corner $process \
            --at vdd=$vdd --at temp=$temp --samples $samples --out $folder]
    if {$code ni {0 1}} {
        error "$signoff sim at $name ended with $code"
    }

    # Find the run folder of every sample
    set runs [dict create]
    foreach run [glob -nocomplain -type d [file join $folder spec freq *_sample_*]] {
        set tail [file tail $run]
        if {![regexp {^(\w+?)_.*_sample_(\d+)$} $tail -> runProcess seed]
                || ![regexp {_temp_([-+.\d]+)_} $tail -> runTemp]
                || ![regexp {_vdd_([.\d]+)_} $tail -> runVdd]} {
            error "$run is not named as a sample run"
        }
        if {$runProcess ne $process || $runTemp != $temp || $runVdd != $vdd} {
            error "$run belongs to another point than $name"
        }
        dict set runs $seed $run
    }
    if {[dict size $runs] != $samples} {
        error "$name has [dict size $runs] sample runs, not $samples"
    }

    # Sort every sample
    set figures [dict create samples $samples stopped {} started {} outside {} values {}]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        if {![dict exists $runs $seed]} {
            error "$name has no run of sample $seed"
        }
        lassign [sample [dict get $runs $seed] $seed] kind detail
        switch -- $kind {
            ran {
                dict lappend figures values $detail
                if {$detail < $fMin || $detail > $fMax} {
                    dict lappend figures outside $seed
                }
            }
            stopped {
                dict lappend figures stopped $seed
                if {"tfirst" ni $detail} {
                    dict lappend figures started $seed
                }
            }
            default {
                error $detail
            }
        }
    }
    return $figures
}

proc ::draws::row {name figures} {
    set values [dict get $figures values]
    set outside [dict get $figures outside]
    set stopped [dict get $figures stopped]
    set started [dict get $figures started]
    set range [list - -]
    if {[llength $values]} {
        set sorted [lsort -real $values]
        set range [list [format %.4f [lindex $sorted 0]] [format %.4f [lindex $sorted end]]]
    }
    return [list $name [dict get $figures samples] [llength $stopped] \
            [expr {[llength $stopped] ? [join $stopped ,] : "-"}] \
            [expr {[llength $started] ? [join $started ,] : "-"}] [llength $outside] \
            [expr {[llength $outside] ? [join $outside ,] : "-"}] {*}$range]
}

proc ::draws::main {arguments} {
    variable root
    variable build
    variable points
    variable cores
    variable fMin
    variable fMax

    # Read the options: -samples N caps every point, and names pick points
    set names {}
    foreach {name - - - -} $points {
        lappend names $name
    }
    set cap 0
    set chosen {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-samples"} {
            set arguments [lassign $arguments cap]
            if {![string is integer -strict $cap] || $cap < 1} {
                error "-samples takes a count of at least 1"
            }
        } elseif {$word in $names} {
            lappend chosen $word
        } else {
            error "unknown point or option $word; points are [join $names {, }]"
        }
    }
    if {![llength $chosen]} {
        set chosen $names
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "CORES must be a count of at least 1, not $cores"
    }

    cd $root
    file mkdir $build
    set summary [file join $build summary.txt]
    file delete $summary
    set started [clock seconds]

    # Run every point, and keep going past a broken one so that the others are still read
    set rows {}
    set problems {}
    foreach {name process temp vdd samples} $points {
        if {$name ni $chosen} {
            continue
        }
        if {$cap} {
            set samples [expr {min($samples, $cap)}]
        }
        puts "== point $name: $process, $temp C, $vdd V, $samples samples on $cores cores"
        try {
            lappend rows [row $name [point $name $process $temp $vdd $samples]]
        } on error message {
            puts stderr "study-draws: $message"
            lappend problems "$name: $message"
        }
    }

    # Print and keep one line a point
    set lines [list "# generated by design/study/draws/run.tcl" \
            "# Bench freq on the schematic with signoff's seeds 1 to N. A stopped sample printed no f_mhz, and" \
            "# started_seeds lists those of them that passed rising edge 4 (tfirst) but not edge 24 (tlast)." \
            "# Out of range means an f_mhz outside $fMin to $fMax MHz."]
    lappend lines [join {point samples stopped stopped_seeds started_seeds out_of_range out_of_range_seeds f_min_mhz f_max_mhz} \t]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    foreach problem $problems {
        lappend lines "error $problem"
    }
    set handle [open $summary w]
    puts $handle [join $lines \n]
    close $handle
    puts [join [lrange $lines 4 end] \n]
    puts "summary written to $summary in [expr {[clock seconds] - $started}] s"
    if {[llength $problems]} {
        error "[llength $problems] of [llength $chosen] points could not be read"
    }
}

if {[catch {::draws::main $argv} message]} {
    puts stderr "study-draws: $message"
    exit 1
}

#!/usr/bin/env tclsh
# Resistor coefficient study

package require Tcl 8.6

namespace eval ::tc {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable build [file join $root build study tc]
    variable signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
    variable config signoff/pauta_osc.toml
    variable scaledConfig design/study/tc/pauta_osc_scaled.toml
    variable resistor sky130_fd_pr__res_xhigh_po_0p35
    variable cells {pauta_osc pauta_iref pauta_vref pauta_pulse}
    variable limitPct 2.0

    # Name, process, temperature and supply of every point
    variable points {
        tt_m20_1v0 tt -20 1.0
        ss_m20_0v9 ss -20 0.9
        ff_85_0v9 ff 85 0.9
    }
}
source [file join $::tc::root lib pauta main.tcl]

# Run a command from the project root with its output shown, and return its exit code
proc ::tc::command {args} {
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

proc ::tc::readFile {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::tc::writeFile {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Take a plain decimal number only, so that nan and inf count as missing
proc ::tc::isNumber {word} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word]
}

# Return the one value printed as "name = value" in a log
proc ::tc::figure {log name} {
    if {![file exists $log]} {
        error "$log was not written"
    }
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" [readFile $log]]
    if {[llength $values] == 0} {
        error "$log prints no $name"
    }
    if {[llength $values] > 2} {
        error "$log prints $name [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![isNumber $value]} {
        error "$log prints $name = $value, which is not a number"
    }
    return $value
}

# Return the ratio of the resistor body with the kit's coefficients to the body as ngspice has it
proc ::tc::ratio {process temp} {
    set passive [::pauta::tables::passive $process $temp]
    set plain [dict get $passive r_ohm_per_um]
    set withTc [dict get $passive r_tc_ohm_per_um]
    if {![isNumber $plain] || ![isNumber $withTc] || $plain <= 0 || $withTc <= 0} {
        error "the passive table at $process, $temp C gives r $plain and r_tc $withTc ohm/um"
    }
    return [expr {double($withTc) / $plain}]
}

# Return the resistor instance lines of a netlist
proc ::tc::resistors {text} {
    variable resistor
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x} $line] && [string tolower $resistor] in [string tolower [split [string trim $line]]]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Multiply the drawn length of every resistor by k, and return the new text and the count.
# The lengths are written to 6 digits, 5 ppm at most, far under the study's tolerance.
proc ::tc::scale {text k path} {
    variable resistor
    set lines [split $text \n]
    set count 0
    set result {}
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp -nocase {^x.*\msky130_fd_pr__res_xhigh_po_\w+} $line]
                && [string tolower $resistor] ni [string tolower [split [string trim $line]]]} {
            error "$path holds another res_xhigh_po than $resistor, whose coefficients differ: $line"
        }
        if {[llength [resistors $line]]} {
            if {[string match +* $next]} {
                error "$path continues a resistor on the next line, which this study does not read: $line"
            }
            set lengths [regexp -all -nocase -inline {\ml=(\S*)} $line]
            if {[llength $lengths] != 2 || ![isNumber [lindex $lengths 1]]} {
                error "$path has a resistor without one plain l= value: $line"
            }
            set length [format %.6g [expr {[lindex $lengths 1] * $k}]]
            regsub -nocase {\ml=\S*} $line "l=$length" line
            incr count
        }
        lappend result $line
    }
    return [list [join $result \n] $count]
}

# Write the scaled copies of the cells into a folder, and return the count of resistors
proc ::tc::scaleCells {sources folder k} {
    set total 0
    set texts {}
    foreach source $sources {
        lassign [scale [readFile $source] $k $source] text count
        lappend texts [file join $folder [file tail $source]] $text
        incr total $count
    }
    if {$total == 0} {
        error "no $::tc::resistor was scaled in [join $sources {, }]"
    }
    foreach {path text} $texts {
        writeFile $path $text
    }
    return $total
}

# Run bench freq at one point and return its run folder, after checking that signoff took the run
proc ::tc::simulate {config folder process temp vdd} {
    variable signoff
    file delete -force $folder

    # Leave out the mismatch rows, which would add 30 samples a row at this corner
    set code [command $signoff sim -j 1 $config freq --schematic --corner $process --samples 0 \
            --at temp=$temp --at vdd=$vdd --out $folder]
    if {$code ni {0 1}} {
        error "$signoff sim $config ended with $code"
    }

    # Find the run folder of the point, whose temperature signoff writes as -20.0
    set runs {}
    foreach run [glob -nocomplain -type d [file join $folder spec freq *]] {
        if {[regexp {^(\w+)_temp_(\S+)_vdd_(\S+)$} [file tail $run] -> corner runTemp runVdd]
                && $corner eq $process && [isNumber $runTemp] && [isNumber $runVdd]
                && $runTemp == $temp && $runVdd == $vdd} {
            lappend runs $run
        }
    }
    if {[llength $runs] != 1} {
        error "$config left [llength $runs] run folders of $process, $temp C, $vdd V in $folder"
    }
    set run [lindex $runs 0]

    # Confirm that signoff judged the run's f_mhz, since a voided run leaves no value of row freq
    set simulated [figure [file join $run run.log] f_mhz]
    set judged ""
    set table [file join $folder spec values.csv]
    if {![file exists $table]} {
        error "$table was not written"
    }
    foreach line [split [readFile $table] \n] {
        lassign [split $line ,] row where value
        if {$row eq "freq" && [regexp {^(\w+) temp=(\S+) vdd=(\S+)$} $where -> corner rowTemp rowVdd]
                && $corner eq $process && [isNumber $rowTemp] && [isNumber $rowVdd]
                && $rowTemp == $temp && $rowVdd == $vdd} {
            set judged $value
        }
    }
    if {![isNumber $judged] || abs($judged - $simulated) > 1e-6 * abs($simulated)} {
        error "$table gives row freq '$judged' at $process, $temp C, $vdd V where $run/run.log prints $simulated"
    }
    return $run
}

# Return the error of the corrected frequency against the scaled run, in percent
proc ::tc::errorPct {corrected scaled} {
    return [expr {100.0 * ($corrected - $scaled) / $scaled}]
}

# Return the row with the largest error in magnitude, the first of equal ones
proc ::tc::worst {rows} {
    set chosen [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([lindex $row end]) > abs([lindex $chosen end])} {
            set chosen $row
        }
    }
    return $chosen
}

# Return the points whose error exceeds the limit
proc ::tc::overLimit {rows} {
    variable limitPct
    set over {}
    foreach row $rows {
        if {abs([lindex $row end]) > $limitPct} {
            lappend over [lindex $row 0]
        }
    }
    return $over
}

proc ::tc::main {} {
    variable root
    variable build
    variable signoff
    variable config
    variable scaledConfig
    variable resistor
    variable cells
    variable points
    variable limitPct

    cd $root
    set results [file join $build results.tsv]
    set scaledFolder [file join $build scaled]
    set started [clock seconds]

    # Remove the last table and copies first, so that a failed run leaves none to read
    file delete $results
    file delete -force $scaledFolder

    # Check that the comparator holds no resistor, because its copy is not scaled
    set comparator [resistors [readFile cells/pauta_cmp.spice]]
    if {[llength $comparator] > 0} {
        error "cells/pauta_cmp.spice holds [llength $comparator] $resistor, which this study does not scale"
    }

    set sources [lmap cell $cells {file join cells $cell.spice}]
    set validated 0
    set rows {}
    foreach {name process temp vdd} $points {
        puts "== point $name: $process, $temp C, $vdd V"

        # Run the committed cells
        set plainRun [simulate $config [file join $build runs $name plain] $process $temp $vdd]
        set simulated [figure [file join $plainRun run.log] f_mhz]
        set corrected [figure [file join $plainRun post.log] f_tc_mhz]

        # Write the cells with their resistor bodies at the kit's coefficients
        set k [ratio $process $temp]
        set count [scaleCells $sources $scaledFolder $k]
        puts "scaled $count resistors by k = [format %.5f $k] into $scaledFolder"

        # Check the study configuration once its cells exist
        if {!$validated} {
            if {[command $signoff validate $scaledConfig]} {
                error "$signoff validate $scaledConfig failed"
            }
            set validated 1
        }

        # Run the scaled cells
        set scaledRun [simulate $scaledConfig [file join $build runs $name scaled] $process $temp $vdd]
        set scaled [figure [file join $scaledRun run.log] f_mhz]

        # Confirm the resistors of both runs
        foreach run [list $plainRun $scaledRun] folder [list cells $scaledFolder] {
            set expected {}
            foreach source $sources {
                lappend expected {*}[resistors [readFile [file join $folder [file tail $source]]]]
            }
            if {[lsort [resistors [readFile [file join $run cells.spice]]]] ne [lsort $expected]} {
                error "$run/cells.spice holds other resistors than $folder"
            }
        }

        lappend rows [list $name $k $simulated $corrected $scaled [errorPct $corrected $scaled]]
    }

    # Print and keep one line a point
    set lines [list [join {point k f_mhz f_tc_mhz f_mhz_scaled error_pct} \t]]
    foreach row $rows {
        lassign $row name k simulated corrected scaled error
        lappend lines [join [list $name [format %.5f $k] $simulated $corrected $scaled [format %.2f $error]] \t]
    }
    puts [join $lines \n]
    writeFile $results "# generated by design/study/tc/run.tcl\n[join $lines \n]\n"
    set worst [worst $rows]
    puts "worst error [format %.2f [lindex $worst end]] % at [lindex $worst 0]; figures written to $results in [expr {[clock seconds] - $started}] s"

    # Fail on an error past the limit, with the table kept for its figures
    set over [overLimit $rows]
    if {[llength $over]} {
        error "the error of f_tc_mhz exceeds $limitPct % at [join $over {, }]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::tc::main} message]} {
        puts stderr "study-tc: $message"
        exit 1
    }
}

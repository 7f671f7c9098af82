#!/usr/bin/env tclsh
# Noise sizing study

package require Tcl 8.6
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root lib pauta main.tcl]

namespace eval ::study {
    variable build [file join $::root build study noise]
    variable table tables/pauta_osc/noise.csv

    # The point of both second simulations, and the runs of each kind
    variable point {tt 27 1.0}
    variable repeats 6
    variable checks 5

    # The hand figure must come within this share of the bench's mean
    variable handLimit 0.30
}

# Every cell in one netlist, optionally with the comparator's reference input taken through
# a trnoise source of amplitude NA and step NT
proc ::study::netlist {path {source ""}} {
    set text ""
    foreach cell {pauta_osc pauta_iref pauta_vref pauta_pulse pauta_cmp} {
        append text [::pauta::files::read cells/$cell.spice "cells/$cell.spice is missing"]
    }
    if {$source ne ""} {
        lassign $source amplitude step
        set count [regsub -line {^(Xcmp\s+vdd\s+vss\s+vc\s+)vref(\s+nb\s+q\s+pauta_cmp)\s*$} $text \
            "\\1vref_noisy\\2\nVcmp_noise vref_noisy vref trnoise($amplitude $step 0 0)" text]
        if {$count != 1} {
            error "cells/pauta_osc.spice has no comparator line 'Xcmp vdd vss vc vref nb q pauta_cmp'"
        }
    }
    ::pauta::files::write $path $text
    return $path
}

# A copy of the noise table with the comparator's rms voltages at zero, so that bench jitter
# carries only the charge currents' source
proc ::study::chargeOnly {path} {
    variable table
    set lines [split [string trimright [::pauta::files::read $table "$table is missing"] \n] \n]
    set header [split [lindex $lines 2] ,]
    set out [lrange $lines 0 2]
    foreach line [lrange $lines 3 end] {
        set row [dict create {*}[concat {*}[lmap name $header value [split $line ,] {list $name $value}]]]
        dict set row sigma_rise_uv 0
        dict set row sigma_fall_uv 0
        lappend out [join [lmap name $header {dict get $row $name}] ,]
    }
    ::pauta::files::write $path [join $out \n]\n
    return $path
}

# Run pauta subcommands, each a log and its arguments, CORES at a time (CORES from the environment)
proc ::study::runAll {jobs} {
    global env
    set cores [expr {[info exists env(CORES)] && [string is integer -strict $env(CORES)] && $env(CORES) > 0 ? $env(CORES) : 2}]
    set running {}
    foreach job $jobs {
        while {[llength $running] >= $cores} {
            after 2000
            set running [lmap pid $running {expr {[catch {exec kill -0 $pid}] ? [continue] : $pid}}]
        }
        lassign $job log arguments
        lappend running [exec tclsh bin/pauta {*}$arguments > $log 2>@1 &]
    }
    while {[llength $running]} {
        after 2000
        set running [lmap pid $running {expr {[catch {exec kill -0 $pid}] ? [continue] : $pid}}]
    }
}

# Figures printed as name = value in a log, which must hold every name in NAMES
proc ::study::figures {log names} {
    set text [::pauta::files::read $log "$log is missing"]
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![::pauta::spice::IsNumber $value]} {
            error "$log gives no number for $name:\n$text"
        }
        dict set result $name $value
    }
    return $result
}

proc ::study::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ::study::deviation {values} {
    if {[llength $values] < 2} {
        error "a deviation needs two values or more"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Hand figure of one bench run: each crossing's rms voltage over its slope, each ramp's current
# density over its time, with the C, I_c and period that the run measured
proc ::study::hand {row run} {
    set c [expr {[dict get $run c_ff] * 1e-15}]
    set iup [expr {[dict get $run ic_na] * 1e-9}]
    set idn [expr {$iup * [dict get $row i_dn_na] / [dict get $row i_up_na]}]
    set tup [expr {$c * [dict get $row swing_up_v] / $iup}]
    set tdn [expr {$c * [dict get $row swing_dn_v] / $idn}]
    set rise [expr {$c * [dict get $row sigma_rise_uv] * 1e-6 / $iup}]
    set fall [expr {$c * [dict get $row sigma_fall_uv] * 1e-6 / $idn}]
    set densityUp [expr {([dict get $row in_up_fa] * 1e-15) ** 2}]
    set densityDown [expr {([dict get $row in_dn_fa] * 1e-15) ** 2}]
    set charge [expr {$densityUp * $tup / (2.0 * $iup * $iup) + $densityDown * $tdn / (2.0 * $idn * $idn)}]
    return [expr {100.0 * sqrt($rise ** 2 + $fall ** 2 + $charge) / ([dict get $run mean_period_ns] * 1e-9)}]
}

proc ::study::main {} {
    cd $::root
    variable build
    variable table
    variable point
    variable repeats
    variable checks
    variable handLimit
    lassign $point process temp vdd
    file delete -force $build
    file mkdir $build
    set row [::pauta::noise::row $table $process $temp $vdd]
    set plain [netlist [file join $build pauta_osc_all.spice]]
    set copy [netlist [file join $build pauta_osc_source.spice] \
        [list [expr {[dict get $row na_rise_uv] * 1e-6}] [expr {[dict get $row nt_rise_ns] * 1e-9}]]]
    set charge [chargeOnly [file join $build noise_charge_only.csv]]

    # Start the bench and the copy REPEATS times each, and the noise check CHECKS times
    puts "study noise: $repeats runs of bench jitter and of the copy with the comparator's source at its reference input, $checks noise checks, at $process, $temp C, $vdd V"
    flush stdout
    set jobs {}
    set common [list -process $process -temp $temp -vdd $vdd]
    for {set run 1} {$run <= $repeats} {incr run} {
        lappend jobs [list [file join $build bench_$run.log] [list jitter {*}$common -netlist $plain -table $table \
            -folder [file join $build bench_$run]]]
        lappend jobs [list [file join $build copy_$run.log] [list jitter {*}$common -netlist $copy -table $charge \
            -folder [file join $build copy_$run]]]
    }
    for {set run 1} {$run <= $checks} {incr run} {
        lappend jobs [list [file join $build check_$run.log] [list noisecheck {*}$common -netlist cells/pauta_cmp.spice \
            -table $table -folder [file join $build check_$run]]]
    }
    runAll $jobs

    # Equivalence and hand figure
    set names {period_pct mean_period_ns c_ff ic_na}
    set bench {}
    set copies {}
    set hands {}
    for {set run 1} {$run <= $repeats} {incr run} {
        set figures [figures [file join $build bench_$run.log] $names]
        lappend bench [dict get $figures period_pct]
        lappend hands [hand $row $figures]
        lappend copies [dict get [figures [file join $build copy_$run.log] $names] period_pct]
    }
    set spread [expr {100.0 / sqrt(2.0 * ($::pauta::jitter::periods - 1))}]
    set lines {}
    lappend lines [format "bench jitter: %s %%, mean %.4f %%, deviation %.4f %%" [join [lmap value $bench {format %.4f $value}] {, }] \
        [mean $bench] [deviation $bench]]
    lappend lines [format "copy with the source at the reference input: %s %%, mean %.4f %%, deviation %.4f %%" \
        [join [lmap value $copies {format %.4f $value}] {, }] [mean $copies] [deviation $copies]]
    set difference [expr {100.0 * ([mean $bench] / [mean $copies] - 1.0)}]
    set error [expr {$spread * sqrt(2.0 / $repeats)}]
    lappend lines [format "bench against copy: %+.2f %% of the copy's mean (standard error of that difference %.2f %%); one run of %d periods spreads by %.2f %%: %s" \
        $difference $error $::pauta::jitter::periods $spread [expr {abs($difference) <= $spread ? "within" : "outside"}]]
    set handError [expr {100.0 * ([mean $hands] / [mean $bench] - 1.0)}]
    lappend lines [format "hand figure from the sized densities and the measured slopes: mean %.4f %%, %+.2f %% against the bench: %s %.0f %%" \
        [mean $hands] $handError [expr {abs($handError) <= 100.0 * $handLimit ? "within" : "outside"}] [expr {100.0 * $handLimit}]]

    # Noise check spread
    set errors {}
    for {set run 1} {$run <= $checks} {incr run} {
        lappend errors [dict get [figures [file join $build check_$run.log] {error_pct}] error_pct]
    }
    lappend lines [format "noise check: %s %%, mean %.2f %%, deviation %.2f %%" [join [lmap value $errors {format %.2f $value}] {, }] \
        [mean $errors] [deviation $errors]]
    ::pauta::files::write [file join $build report.txt] [join $lines \n]\n
    puts [join $lines \n]
    puts "study noise: wrote [file join $build report.txt]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::study::main} message]} {
        puts stderr "study-noise: $message"
        exit 1
    }
}

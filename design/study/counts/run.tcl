#!/usr/bin/env tclsh
# Counts study of benches freq and current

package require Tcl 8.6

namespace eval ::counts {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname [file dirname $here]]]
    variable build [file join $root build study counts]
    variable bench [file join $root benches freq.sp]
    variable cells {pauta_osc pauta_iref pauta_vref pauta_pulse pauta_cmp}
    variable edges 71

    # Error limits of the two figures, in percent of the long mean. A window is chosen only
    # when its worst error over the points is under half the limit, so that it holds at points
    # that the study does not run
    variable limits {f_mhz 0.05 idd_ua 0.5}
    variable margin 0.5

    # The long mean runs from edge 30 to edge 70; the deck prints edges up to 71
    variable reference {30 40}

    # Settling and measured periods tried
    variable settles {1 2 3 4 5 6 8 10}
    variable lengths {4 5 6 8 10 12 15 20}

    # Name, process, temperature and supply of every point
    variable points {
        tt_27_1v0  tt 27 1.0
        ss_m20_0v9 ss -20 0.9
        ff_85_1v1  ff 85 1.1
    }
}
source [file join $::counts::root lib pauta main.tcl]

# The edge deck: bench freq with the cells included, run long enough for the edges at 0.6 MHz,
# printing the first edge after the supply ramp and then every period and its supply charge
proc ::counts::deck {folder} {
    variable bench
    variable cells
    variable root
    variable edges
    set lines [::pauta::spice::ReadLines $bench]
    set control [lsearch -exact $lines .control]
    set tran [lsearch -inline -regexp $lines {^tran\s}]
    if {$control < 0 || $tran eq "" || ![regexp -line {^\.param tnom=(\S+)$} [join $lines \n] -> ramp]} {
        error "$bench has no .control block, tran line or .param tnom"
    }
    set deck [list "[lindex $lines 0], every edge for the counts study"]
    foreach cell $cells {
        lappend deck ".include [file join $root cells $cell.spice]"
    }
    lappend deck {*}[lrange $lines 1 [expr {$control - 1}]] ".param tstop=[expr {($edges + 2) / 0.6}]u" \
        .control $tran "let half = vdd/2" \
        "meas tran first when v(out)=half rise=1 td=$ramp" {echo "first_s = $&first"} "let prev = first" \
        "let k = 2" "repeat [expr {$edges - 1}]" "meas tran next when v(out)=half rise=\$&k td=$ramp" \
        {meas tran charge integ i(vsup) from=$&prev to=$&next} "let period = next - prev" \
        {echo "period_s = $&period"} {echo "charge_c = $&charge"} "let prev = next" "let k = k + 1" end \
        .endc .end
    set path [file join $folder edges.sp]
    ::pauta::files::write $path [join $deck \n]\n
    return $path
}

# Run the edge deck at one point and return its first edge, periods and charges
proc ::counts::measure {process temp vdd folder} {
    file delete -force $folder
    set figures [::pauta::spice::run [deck $folder] -process $process -temp $temp -params [list vdd $vdd] \
        -figures {first_s period_s charge_c} -folder [file join $folder run]]
    return [dict create first [dict get $figures first_s] periods [dict get $figures period_s] \
        charges [dict get $figures charge_c]]
}

# Frequency and supply current over N periods after S settling periods, as bench freq and
# bench current take them: from rising edge S to rising edge S + N
proc ::counts::window {data settle length} {
    foreach name {first periods charges} {
        if {![dict exists $data $name]} {
            error "the edge data has no $name"
        }
    }
    set periods [dict get $data periods]
    set charges [dict get $data charges]
    if {[llength $periods] != [llength $charges]} {
        error "the edge data holds [llength $periods] periods and [llength $charges] charges"
    }
    if {$settle < 1 || $length < 1} {
        error "a window needs at least one settling and one measured period, not $settle and $length"
    }
    if {$settle + $length - 1 > [llength $periods]} {
        error "a window of $length periods after $settle needs edge [expr {$settle + $length}]; the data ends at edge [expr {[llength $periods] + 1}]"
    }
    set time 0.0
    set charge 0.0
    set from [expr {$settle - 1}]
    set to [expr {$settle + $length - 2}]
    foreach period [lrange $periods $from $to] amount [lrange $charges $from $to] {
        if {![::pauta::spice::IsNumber $period] || $period <= 0} {
            error "period '$period' of the edge data is not a positive number"
        }
        if {![::pauta::spice::IsNumber $amount]} {
            error "charge '$amount' of the edge data is not a number"
        }
        set time [expr {$time + $period}]
        set charge [expr {$charge + $amount}]
    }
    return [dict create f_mhz [expr {$length / $time / 1e6}] idd_ua [expr {-$charge / $time * 1e6}]]
}

# Error of every window against the long mean, in percent, as "S N" -> figure -> error
proc ::counts::errors {data} {
    variable reference
    variable settles
    variable lengths
    set long [window $data {*}$reference]
    set result [dict create]
    foreach settle $settles {
        foreach length $lengths {
            dict for {name value} [window $data $settle $length] {
                set base [dict get $long $name]
                dict set result "$settle $length" $name [expr {100.0 * ($value - $base) / $base}]
            }
        }
    }
    return $result
}

# The window of fewest edges whose error of FIGURE stays under LIMIT at every point; of equal
# lengths, the one with fewer settling periods. POINTS maps each point to its errors
proc ::counts::choose {points figure limit} {
    if {[llength $points] == 0} {
        error "no point to choose a window of $figure from"
    }
    set best ""
    set windows [lsort -unique [concat {*}[lmap {point errors} $points {dict keys $errors}]]]
    foreach window $windows {
        lassign $window settle length
        set worst 0.0
        foreach {point errors} $points {
            if {![dict exists $errors $window $figure]} {
                error "point $point has no error of $figure for $settle settling and $length measured periods"
            }
            set worst [expr {max($worst, abs([dict get $errors $window $figure]))}]
        }
        if {$worst >= $limit} {
            continue
        }
        set edges [expr {$settle + $length}]
        if {$best eq "" || $edges < [lindex $best 2] || ($edges == [lindex $best 2] && $settle < [lindex $best 0])} {
            set best [list $settle $length $edges $worst]
        }
    }
    if {$best eq ""} {
        error "no window keeps the error of $figure under $limit % at every point"
    }
    return [lrange $best 0 1]
}

proc ::counts::main {} {
    variable build
    variable points
    variable limits
    variable margin
    variable settles
    variable lengths
    set all {}
    foreach {name process temp vdd} $points {
        puts "counts: $name, edge deck"
        flush stdout
        set data [measure $process $temp $vdd [file join $build $name]]
        puts [format "counts: %s, first edge at %.2f us" $name [expr {[dict get $data first] * 1e6}]]
        set errors [errors $data]
        lappend all $name $errors
        foreach figure {f_mhz idd_ua} {
            puts "counts: $name, error of $figure in %, settling periods down, measured periods across"
            puts [format "%8s%s" "" [join [lmap length $lengths {format %9d $length}] ""]]
            foreach settle $settles {
                puts [format "%8d%s" $settle [join [lmap length $lengths {format %9.4f [dict get $errors "$settle $length" $figure]}] ""]]
            }
        }
    }
    foreach {figure limit} $limits {
        set bound [expr {$limit * $margin}]
        lassign [choose $all $figure $bound] settle length
        puts "counts: $figure under $bound % at every point from edge $settle to edge [expr {$settle + $length}]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::counts::main} message]} {
        puts stderr "study-counts: $message"
        exit 1
    }
}

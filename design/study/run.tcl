#!/usr/bin/env tclsh
# Comparator input-stage study

package require Tcl 8.6
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib pauta spice.tcl]

namespace eval ::study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable build [file join $root build study]

    # Corner points as process, temperature and VDD
    variable points {
        ss_m20_0v9 {ss -20 0.9}
        tt_27_1v0  {tt 27 1.0}
        ff_85_1v1  {ff 85 1.1}
    }

    variable opFigures {
        vds_in_mv vdsat_in_mv istage_na gm_us vb_mv gain cin_ff
    }
    variable tailFigures {
        ut4_mv vtail_mv vds_tail_mv margin_tail_mv vdsat_tail_mv
    }
    variable delayFigures {td_rise_ns td_fall_ns}

    # Cases as name, deck and parameters (sizes in um). The native pairs at W/L 16
    # have a gain under 2 at every point, so their delay is not run.
    variable cases {
        a_w8_l0.5_100n        nfet_pair   {ibias 100n win 8    lin 0.5  wload 1    lload 0.5  delay 1}
        a_w8_l0.5_200n        nfet_pair   {ibias 200n win 8    lin 0.5  wload 1    lload 0.5  delay 1}
        a_w25_l0.5_100n       nfet_pair   {ibias 100n win 25   lin 0.5  wload 1    lload 0.5  delay 1}
        a_w25_l0.5_200n       nfet_pair   {ibias 200n win 25   lin 0.5  wload 1    lload 0.5  delay 1}
        a_w50_l0.5_100n       nfet_pair   {ibias 100n win 50   lin 0.5  wload 1    lload 0.5  delay 1}
        a_w50_l0.5_200n       nfet_pair   {ibias 200n win 50   lin 0.5  wload 1    lload 0.5  delay 1}
        a_w100_l0.5_100n      nfet_pair   {ibias 100n win 100  lin 0.5  wload 1    lload 0.5  delay 1}
        a_w100_l0.5_200n      nfet_pair   {ibias 200n win 100  lin 0.5  wload 1    lload 0.5  delay 1}
        a_w16_l1_100n         nfet_pair   {ibias 100n win 16   lin 1    wload 1    lload 0.5  delay 1}
        a_w16_l1_200n         nfet_pair   {ibias 200n win 16   lin 1    wload 1    lload 0.5  delay 1}
        a_w100_l1_100n        nfet_pair   {ibias 100n win 100  lin 1    wload 1    lload 0.5  delay 1}
        a_w100_l1_200n        nfet_pair   {ibias 200n win 100  lin 1    wload 1    lload 0.5  delay 1}
        a_w200_l1_100n        nfet_pair   {ibias 100n win 200  lin 1    wload 1    lload 0.5  delay 1}
        a_w200_l1_200n        nfet_pair   {ibias 200n win 200  lin 1    wload 1    lload 0.5  delay 1}
        b_w8_l0.5_ld1_100n    native_pair {ibias 100n win 8    lin 0.5  wload 1    lload 0.5  delay 0}
        b_w8_l0.5_ld1_200n    native_pair {ibias 200n win 8    lin 0.5  wload 1    lload 0.5  delay 0}
        b_w8_l0.5_ld8_100n    native_pair {ibias 100n win 8    lin 0.5  wload 8    lload 0.5  delay 0}
        b_w8_l0.5_ld8_200n    native_pair {ibias 200n win 8    lin 0.5  wload 8    lload 0.5  delay 0}
        b_w4_l0.9_ld8_100n    native_pair {ibias 100n win 4    lin 0.9  wload 8    lload 0.5  delay 1}
        b_w4_l0.9_ld8_200n    native_pair {ibias 200n win 4    lin 0.9  wload 8    lload 0.5  delay 1}
        b_w1_l0.9_ld8_100n    native_pair {ibias 100n win 1    lin 0.9  wload 8    lload 0.5  delay 1}
        b_w1_l0.9_ld8_200n    native_pair {ibias 200n win 1    lin 0.9  wload 8    lload 0.5  delay 1}
        b_w0.42_l0.9_ld8_100n native_pair {ibias 100n win 0.42 lin 0.9  wload 8    lload 0.5  delay 1}
        b_w0.42_l0.9_ld8_200n native_pair {ibias 200n win 0.42 lin 0.9  wload 8    lload 0.5  delay 1}
        b_w0.42_l0.9_ld1_100n native_pair {ibias 100n win 0.42 lin 0.9  wload 1    lload 0.5  delay 1}
        b_w0.42_l0.9_ld1_200n native_pair {ibias 200n win 0.42 lin 0.9  wload 1    lload 0.5  delay 1}
        c_w0.42_l5_100n       pseudo_pair {win 0.42 lin 5    wload 1    lload 0.5  delay 1}
        c_w0.42_l2.2_200n     pseudo_pair {win 0.42 lin 2.2  wload 1    lload 0.5  delay 1}
        d_w8_l0.5_100n        pfet_pair   {ibias 100n win 8    lin 0.5  wload 1    lload 0.5  delay 1}
        d_w8_l0.5_200n        pfet_pair   {ibias 200n win 8    lin 0.5  wload 1    lload 0.5  delay 1}
        d_w50_l0.5_100n       pfet_pair   {ibias 100n win 50   lin 0.5  wload 1    lload 0.5  delay 1}
        d_w50_l0.5_200n       pfet_pair   {ibias 200n win 50   lin 0.5  wload 1    lload 0.5  delay 1}
        d_w100_l0.5_100n      pfet_pair   {ibias 100n win 100  lin 0.5  wload 1    lload 0.5  delay 1}
        d_w100_l0.5_200n      pfet_pair   {ibias 200n win 100  lin 0.5  wload 1    lload 0.5  delay 1}
        d_w8_l0.35_100n       pfet_pair   {ibias 100n win 8    lin 0.35 wload 1    lload 0.5  delay 1}
        d_w8_l0.35_200n       pfet_pair   {ibias 200n win 8    lin 0.35 wload 1    lload 0.5  delay 1}
        d_w16_l0.35_100n      pfet_pair   {ibias 100n win 16   lin 0.35 wload 1    lload 0.5  delay 1}
        d_w16_l0.35_200n      pfet_pair   {ibias 200n win 16   lin 0.35 wload 1    lload 0.5  delay 1}
    }
}

# Figures a deck must print for one case
proc ::study::expected {deck params} {
    variable opFigures
    variable tailFigures
    variable delayFigures
    set figures [list {*}$opFigures]
    if {$deck ne "pseudo_pair"} {
        lappend figures {*}$tailFigures
    }
    if {[dict get $params delay]} {
        lappend figures {*}$delayFigures
    }
    return $figures
}

# Refuse a deck that brings its own models or temperature
proc ::study::checkDeck {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {![string match {\**} [lindex $lines 0]]} {
        error "$path has no title line"
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(lib|include|inc|temp)\M} $line]} {
            error "$path carries its own model or temperature line: $line"
        }
    }
}

# Run one case at one point and return its figures
proc ::study::runPoint {case deck params point} {
    variable here
    variable build
    variable points
    lassign [dict get $points $point] process temp vdd

    set path [file join $here $deck.spice]
    checkDeck $path
    set folder [file join $build $case $point]
    file delete -force $folder
    set figures [::pauta::spice::run $path -process $process -temp $temp \
        -params [dict merge [dict create vdd $vdd] $params] \
        -figures [expected $deck $params] -folder $folder]

    # Keep one value a figure; the decks print each once
    set values [dict create]
    foreach name [expected $deck $params] {
        set list [dict get $figures $name]
        if {[llength $list] != 1} {
            error "$name printed [llength $list] times"
        }
        dict set values $name [lindex $list 0]
    }
    return $values
}

# Run every case that matches at every point
proc ::study::runAll {pattern} {
    variable cases
    variable points

    set jobs {}
    foreach {case deck params} $cases {
        if {[string match $pattern $case]} {
            lappend jobs $case $deck $params
        }
    }
    if {[llength $jobs] == 0} {
        error "no case matches $pattern"
    }

    set results [dict create]
    set failures {}
    foreach {case deck params} $jobs {
        foreach point [dict keys $points] {
            if {[catch {runPoint $case $deck $params $point} figures]} {
                set status [lindex [split $figures \n] 0]
                lappend failures "$case $point: $status"
            } else {
                dict set results $case $point $figures
                set status ok
            }
            puts "$case $point: $status"
            flush stdout
        }
    }
    return [list $results $failures]
}

# Write the figures as one row per case and point
proc ::study::report {results path} {
    set names {}
    dict for {case byPoint} $results {
        dict for {point figures} $byPoint {
            foreach name [dict keys $figures] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    set handle [open $path w]
    puts $handle "# generated by design/study/run.tcl"
    puts $handle [join [concat case point $names] \t]
    dict for {case byPoint} $results {
        dict for {point figures} $byPoint {
            set row [list $case $point]
            foreach name $names {
                if {[dict exists $figures $name]} {
                    lappend row [format %.4g [dict get $figures $name]]
                } else {
                    lappend row -
                }
            }
            puts $handle [join $row \t]
        }
    }
    close $handle
}

proc ::study::main {arguments} {
    variable build
    set pattern [expr {[llength $arguments] ? [lindex $arguments 0] : "*"}]
    file mkdir $build
    lassign [runAll $pattern] results failures
    set table [file join $build results.tsv]
    report $results $table
    puts "figures written to $table"
    if {[llength $failures]} {
        puts "[llength $failures] runs failed:"
        puts [join $failures \n]
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::study::main $::argv
}

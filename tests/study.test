# Input-stage study runner tests

package require tcltest
namespace import ::tcltest::*
set workspace [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] study-test-[pid]]
file mkdir $workspace
configure -verbose {start pass error} -tmpdir $workspace {*}$argv

source [file join [file dirname [file dirname [file normalize [info script]]]] design study run.tcl]

set scratch [makeDirectory study_scratch]
# Deck check
proc writeDeck {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test deck-good {a plain deck with a title passes} -body {
    ::study::checkDeck [writeDeck plain.spice "* title\nvdd vdd 0 {vdd}\n.end"]
} -result {}

test deck-own-lib {a deck with its own model line is refused} -body {
    ::study::checkDeck [writeDeck lib.spice "* title\n.lib /x/sky130.lib.spice tt\n.end"]
} -returnCodes error -match glob -result {*carries its own model or temperature line: .lib*}

test deck-own-temp {a deck with its own temperature is refused} -body {
    ::study::checkDeck [writeDeck temp.spice "* title\n.temp 27\n.end"]
} -returnCodes error -match glob -result {*carries its own model or temperature line: .temp 27}

test deck-no-title {a deck without a title line is refused} -body {
    ::study::checkDeck [writeDeck untitled.spice "vdd vdd 0 1\n.end"]
} -returnCodes error -match glob -result {*has no title line}

# Figure lists
test expected-pseudo {a tail-less deck owes no tail figures} -body {
    ::study::expected pseudo_pair {delay 0}
} -result {vds_in_mv vdsat_in_mv istage_na gm_us vb_mv gain cin_ff}

test expected-delay {delay=1 adds the two delays, delay=0 does not} -body {
    list [llength [::study::expected nfet_pair {delay 1}]] [llength [::study::expected nfet_pair {delay 0}]]
} -result {14 12}

# V_DS pick in the decks
test ngspice-min {min() in ngspice picks the lower V_DS in both orders} -body {
    set result {}
    foreach {first second} {0.3 0.2 0.2 0.3} {
        set folder [file join $scratch min_$first]
        file mkdir $folder
        set handle [open [file join $folder deck.spice] w]
        puts $handle "* min\nva a 0 $first\nvb b 0 $second\nvt t 0 0.1\n.control\nop\nlet low = 1000*min(v(a) - v(t), v(b) - v(t))\necho \"low = \$&low\"\n.endc\n.end"
        close $handle
        set log [exec sh -c "cd [list $folder] && ngspice -b deck.spice 2>&1"]
        regexp -line {^low = (\S+)$} $log -> low
        lappend result $low
    }
    set result
} -result {100 100}

# Runner with a stand-in ngspice
proc fakeStudy {script} {
    global scratch
    set bin [file join $scratch bin]
    file mkdir $bin
    set handle [open [file join $bin ngspice] w]
    puts $handle "#!/bin/sh\n$script"
    close $handle
    file attributes [file join $bin ngspice] -permissions 0755

    set decks [file join $scratch decks]
    file mkdir $decks
    set handle [open [file join $decks pseudo_pair.spice] w]
    puts $handle "* stand-in deck\n.end"
    close $handle

    set ::study::here $decks
    set ::study::build [file join $scratch build]
    set ::study::points {tt_27_1v0 {tt 27 1.0} ss_m20_0v9 {ss -20 0.9}}
    set ::study::cases {c_test pseudo_pair {win 1 lin 1 delay 0}}
    set ::pauta::spice::program [list sh [file join $bin ngspice]]
}

set figureScript "for name in vds_in_mv vdsat_in_mv istage_na gm_us vb_mv gain cin_ff; do echo \"\$name = 1.5\"; done"

test runner-good {every point gets its folder, kit line, temperature, VDD and figures} -setup {
    fakeStudy $figureScript
} -body {
    lassign [::study::runAll *] results failures
    set handle [open [file join $scratch build c_test ss_m20_0v9 pseudo_pair.spice]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [llength $failures] [dict get $results c_test ss_m20_0v9 gain] \
        [file exists [file join $scratch build c_test tt_27_1v0 .spiceinit]] \
        [lindex $lines 1] [lindex $lines 2] [lrange $lines end-4 end]
} -cleanup {
    set ::pauta::spice::program ngspice
} -match glob -result {0 1.5 1 {.lib */sky130A/libs.tech/combined/sky130.lib.spice ss} {.temp -20} {{.param vdd=0.9} {.param win=1} {.param lin=1} {.param delay=0} .end}}

test runner-exit {a non-zero exit of ngspice fails every point} -setup {
    fakeStudy "$figureScript\nexit 1"
} -body {
    lassign [::study::runAll *] results failures
    list [dict size $results] [llength $failures] [lindex $failures 0]
} -cleanup {
    set ::pauta::spice::program ngspice
} -match glob -result {0 2 {c_test *: spice run: ngspice exited with status 1*}}

test runner-missing {a figure missing from the log fails the point} -setup {
    fakeStudy "echo 'gain = 3'"
} -body {
    lassign [::study::runAll *] results failures
    list [dict size $results] [lindex $failures 0]
} -cleanup {
    set ::pauta::spice::program ngspice
} -match glob -result {0 {c_test tt_27_1v0: spice run: figures not printed by *vds_in_mv*}}

test runner-error-line {an ngspice error line fails the point} -setup {
    fakeStudy "$figureScript\necho 'Error: measure  tdrise  trig(TARG) : out of interval'"
} -body {
    lassign [::study::runAll *] results failures
    list [dict size $results] [lindex $failures 0]
} -cleanup {
    set ::pauta::spice::program ngspice
} -match glob -result {0 {c_test tt_27_1v0: spice run: ngspice reported errors*}}

test runner-twice {a figure printed twice fails the point} -setup {
    fakeStudy "$figureScript\necho 'gain = 2'"
} -body {
    lassign [::study::runAll *] results failures
    list [dict size $results] [lindex $failures 0]
} -cleanup {
    set ::pauta::spice::program ngspice
} -result {0 {c_test tt_27_1v0: gain printed 2 times}}

test runner-garbled {a figure that is no number fails the point} -setup {
    fakeStudy "$figureScript | sed 's/gain = 1.5/gain = 1.5x/'"
} -body {
    lassign [::study::runAll *] results failures
    list [dict size $results] [lindex $failures 0]
} -cleanup {
    set ::pauta::spice::program ngspice
} -match glob -result {0 {c_test tt_27_1v0: spice run: figures that are not numbers *: gain = 1.5x}}

test runner-no-case {a pattern that matches no case is an error} -body {
    ::study::runAll nothing_matches
} -returnCodes error -result {no case matches nothing_matches}

cleanupTests
file delete -force $workspace

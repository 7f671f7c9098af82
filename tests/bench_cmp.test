# Comparator testbench against a stand-in with known figures

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta spice.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-bench-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set ::pauta::spice::root [file join $scratch runs]

# Put a cell file in front of the bench, as signoff does with its cells
proc benchDeck {cell {bench benches/cmp.sp}} {
    global root scratch
    set channel [open [file join $root $bench]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [file join $scratch [file rootname [file tail $cell]]-[incr ::deckCount].sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $cell"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return $deck
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set figures {hyst_mv offset_mv noise_mv delay_rise_ns delay_fall_ns ddelay_rise_ns ddelay_fall_ns idd_ua}
set standin [file join $cases cmp_standin.spice]
puts "bench_cmp: running benches/cmp.sp on the stand-in"
set result [::pauta::spice::run [benchDeck $standin] -params {vdd 1.0} -figures $figures]

# Hand figures of the stand-in: trips at +10 mV and -6 mV, an RC edge of
# 20 kohm/V (rising) or 30 kohm/V (falling) times VDD into 1 pF plus the
# bench's 5 fF, reaching VDD/2 after RC ln 2
set rc [expr {1.005e-12 * log(2) * 1e9}]
set riseLow [expr {20e3 * 0.9 * $rc}]
set riseHigh [expr {20e3 * 1.1 * $rc}]
set fallLow [expr {30e3 * 0.9 * $rc}]
set fallHigh [expr {30e3 * 1.1 * $rc}]
set noise [expr {sqrt(4 * 1.380649e-23 * 300.15 * 1e6 * (10e6 - 10e3)) * 1e3}]

test bench-cmp-1 {hysteresis is the distance between the two trip points, at both supplies} -body {
    lmap value [dict get $result hyst_mv] {near $value 16.0 0.05}
} -result {1 1}

test bench-cmp-2 {offset has the sign of the trips' centre above VDD/2} -body {
    lmap value [dict get $result offset_mv] {near $value 2.0 0.05}
} -result {1 1}

test bench-cmp-3 {rising delay is counted from the rising trip point, low supply first} -body {
    lassign [dict get $result delay_rise_ns] low high
    list [near $low $riseLow 0.1] [near $high $riseHigh 0.1]
} -result {1 1}

test bench-cmp-4 {falling delay is counted from the falling trip point, low supply first} -body {
    lassign [dict get $result delay_fall_ns] low high
    list [near $low $fallLow 0.1] [near $high $fallHigh 0.1]
} -result {1 1}

test bench-cmp-5 {change of delay over supply, for each edge} -body {
    list [near [dict get $result ddelay_rise_ns] [expr {$riseHigh - $riseLow}] 0.1] \
        [near [dict get $result ddelay_fall_ns] [expr {$fallHigh - $fallLow}] 0.1]
} -result {1 1}

test bench-cmp-6 {supply current includes the bias, low supply first} -body {
    lassign [dict get $result idd_ua] low high
    list [near $low [expr {0.9 / 2.0 + 0.045}] 0.002] [near $high [expr {1.1 / 2.0 + 0.055}] 0.002]
} -result {1 1}

test bench-cmp-7 {input noise is the input resistor's 4kTR over 10 kHz to 10 MHz} -body {
    lmap value [dict get $result noise_mv] {near $value $noise [expr {0.01 * $noise}]}
} -result {1 1}

# A comparator that never switches must void the run
test bench-cmp-8 {a stuck output fails the run} -body {
    ::pauta::spice::run [benchDeck [file join $cases cmp_stuck.spice]] -params {vdd 1.0} -figures $figures
} -returnCodes error -match glob -result {*failed*}

test bench-cmp-9 {a missing cell file fails the run} -body {
    ::pauta::spice::run [benchDeck [file join $scratch nothing.spice]] -params {vdd 1.0} -figures $figures
} -returnCodes error -match glob -result {*}

file delete -force $scratch
cleanupTests

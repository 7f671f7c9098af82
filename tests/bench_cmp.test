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

set figures {hyst_mv offset_mv noise_mv delay_rise_ns delay_fall_ns ddelay_rise_ns ddelay_fall_ns dead_pct ddead_pct idd_ua}
set standin [file join $cases cmp_standin.spice]
puts "bench_cmp: running benches/cmp.sp on the stand-in"
set result [::pauta::spice::run [benchDeck $standin] -params {vdd 1.0} -figures $figures]

# Hand figures of the stand-in: trips at +10 mV and -6 mV, an RC edge of
# 20 kohm/V (rising) or 30 kohm/V (falling) times VDD into 1 pF plus the
# bench's 15 fF, reaching VDD/2 after RC ln 2
set rc [expr {1.015e-12 * log(2) * 1e9}]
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

test bench-cmp-6 {supply current includes the constant 25 nA bias, low supply first} -body {
    lassign [dict get $result idd_ua] low high
    list [near $low [expr {0.9 / 2.0 + 0.025}] 0.002] [near $high [expr {1.1 / 2.0 + 0.025}] 0.002]
} -result {1 1}

test bench-cmp-7 {input noise is the input resistor's 4kTR over 10 kHz to 10 MHz} -body {
    lmap value [dict get $result noise_mv] {near $value $noise [expr {0.01 * $noise}]}
} -result {1 1}

test bench-cmp-10 {dead time is both delays as a share of 1 us, low supply first} -body {
    lassign [dict get $result dead_pct] low high
    list [near $low [expr {($riseLow + $fallLow) / 10}] 0.02] [near $high [expr {($riseHigh + $fallHigh) / 10}] 0.02]
} -result {1 1}

test bench-cmp-11 {change of dead time over supply} -body {
    near [dict get $result ddead_pct] [expr {($riseHigh + $fallHigh - $riseLow - $fallLow) / 10}] 0.02
} -result 1

# The stand-in without a load of its own sees only the bench's
puts "bench_cmp: running benches/cmp.sp on the stand-in without a load"
set light [::pauta::spice::run [benchDeck [file join $cases cmp_standin_light.spice]] -params {vdd 1.0} -figures $figures]

test bench-cmp-12 {the bench loads out with 15 fF} -body {
    lassign [dict get $light delay_rise_ns] low high
    list [near $low [expr {2e6 * 0.9 * 15e-15 * log(2) * 1e9}] 0.3] \
        [near $high [expr {2e6 * 1.1 * 15e-15 * log(2) * 1e9}] 0.3]
} -result {1 1}

# A comparator that never switches must void the run
test bench-cmp-8 {a stuck output fails the run} -body {
    ::pauta::spice::run [benchDeck [file join $cases cmp_stuck.spice]] -params {vdd 1.0} -figures $figures
} -returnCodes error -match glob -result {*failed*}

test bench-cmp-9 {a missing cell file fails the run} -body {
    ::pauta::spice::run [benchDeck [file join $scratch nothing.spice]] -params {vdd 1.0} -figures $figures
} -returnCodes error -match glob -result {*}

# The trip servo assumes that n2 rises with inp, and must not settle on a cell where it falls
test bench-cmp-13 {a gain node of the other sense fails the run} -body {
    ::pauta::spice::run [benchDeck [file join $cases cmp_falling_n2.spice]] -params {vdd 1.0} -figures $figures
} -returnCodes error -match glob -result {*}

file delete -force $scratch
cleanupTests

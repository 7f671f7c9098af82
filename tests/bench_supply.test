# Bench supply against a stand-in oscillator whose start and frequency at each level are known

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta spice.tcl]
set standin [file join $here cases osc supply_standin.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-supply-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set ::pauta::spice::root [file join $scratch runs]

# Put a cell file in front of bench supply, as signoff does with its cells
proc supplyDeck {cell} {
    global root scratch
    set channel [open [file join $root benches supply.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [file join $scratch supply-[incr ::deckCount].sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $cell"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return $deck
}

# Run the bench on the stand-in that starts START seconds into the run and runs at F09, F10
# and F11 MHz at 0.9 V, 1.0 V and 1.1 V
proc supplyRun {start f09 f10 f11 {cell ""}} {
    global standin
    if {$cell eq ""} {
        set cell $standin
    }
    set params [list vdd 1.0 standin_start $start standin_f09 ${f09}meg standin_f10 ${f10}meg standin_f11 ${f11}meg]
    ::pauta::spice::run [supplyDeck $cell] -params $params -figures {f1_mhz f2_mhz f3_mhz dfreq_pct}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The three frequencies within 0.01 %, the change within 0.01 % of itself
proc figuresNear {result f09 f10 f11 change} {
    list [near [dict get $result f1_mhz] $f09 1e-4] [near [dict get $result f2_mhz] $f10 1e-4] \
        [near [dict get $result f3_mhz] $f11 1e-4] [near [dict get $result dfreq_pct] $change 1e-4]
}

# The oscillator with its extracted comparator at ss, -20 C starts about 11 us after the
# supply ramp. The stand-in's first edge comes a quarter period after its start at 12 us,
# 11.31 us after the ramp; the 0.9 V figure must come from 0.9 V periods, or the run fails
test bench-supply-1 {a start 11 us after the ramp gives the 0.9 V frequency from 0.9 V periods only, or fails} -body {
    if {[catch {supplyRun 12u 0.8 0.9 1.0} result]} {
        return failed
    }
    near [dict get $result f1_mhz] 0.8 1e-4
} -match regexp -result {^(1|failed)$}

test bench-supply-2 {the late start gives every level's frequency and the change} -body {
    figuresNear [supplyRun 12u 0.8 0.9 1.0] 0.8 0.9 1.0 [expr {20.0 / 0.9}]
} -result {1 1 1 1}

test bench-supply-3 {a prompt start gives every level's frequency} -body {
    figuresNear [supplyRun 2u 0.8 0.9 1.0] 0.8 0.9 1.0 [expr {20.0 / 0.9}]
} -result {1 1 1 1}

# The change is the greatest less the least frequency over the one at 1.0 V, whichever
# level holds each
test bench-supply-4 {a frequency that falls with supply gives the same change} -body {
    figuresNear [supplyRun 2u 1.0 0.9 0.8] 1.0 0.9 0.8 [expr {20.0 / 0.9}]
} -result {1 1 1 1}

test bench-supply-5 {the greatest frequency at 1.0 V is taken as the greatest} -body {
    figuresNear [supplyRun 2u 0.8 1.0 0.9] 0.8 1.0 0.9 20.0
} -result {1 1 1 1}

test bench-supply-6 {the least frequency at 1.0 V is taken as the least} -body {
    figuresNear [supplyRun 2u 0.9 0.8 1.0] 0.9 0.8 1.0 25.0
} -result {1 1 1 1}

# The 0.9 V level ends at 31.714 us: tnom 1 us, the start's 15 us and 11 periods of 0.7 MHz.
# At 0.8 MHz the ninth rising edge comes 10.3125 us after the stand-in's start, so a start
# at 21.35 us puts it 52 ns before the level's end and a start at 21.45 us 48 ns after
test bench-supply-7 {a window that closes just before its level ends is read} -body {
    figuresNear [supplyRun 21.35u 0.8 0.9 1.0] 0.8 0.9 1.0 [expr {20.0 / 0.9}]
} -result {1 1 1 1}

test bench-supply-8 {a window that closes just after its level ends fails the run} -body {
    supplyRun 21.45u 0.8 0.9 1.0
} -returnCodes error -match glob -result {*failed*}

# A level holds for 11 periods of 0.7 MHz, 15.714 us, and its window ends on the ninth
# rising edge after the level's start, at least 16 us after it at 0.5 MHz
test bench-supply-9 {a 1.0 V window that runs past the step to 1.1 V fails the run} -body {
    supplyRun 2u 0.8 0.5 1.0
} -returnCodes error -match glob -result {*failed*}

test bench-supply-10 {a 1.1 V window that runs past the stop time fails the run} -body {
    supplyRun 2u 0.8 0.9 0.5
} -returnCodes error -match glob -result {*failed*}

test bench-supply-11 {an oscillator that never starts fails the run} -body {
    supplyRun 1 0.8 0.9 1.0
} -returnCodes error -match glob -result {*failed*}

test bench-supply-12 {a missing cell file fails the run} -body {
    supplyRun 2u 0.8 0.9 1.0 [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {*}

file delete -force $scratch
cleanupTests

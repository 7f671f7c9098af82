# Noise study tests

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project design study noise run.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] study-noise-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

puts "study_noise.test: the hand figure and the run logs"

# C 200 fF, I_c 160 nA both ways, swings 0.3 V: ramps of 375 ns. Crossings of 1 mV over
# 0.8 mV/ns are 1.25 ns each; currents of 200 fA/rtHz give 4e-26 x 375e-9 / 2 / (160 nA)^2 =
# 0.29297 ns^2 a ramp; together 1.9264 ns of a 1 us period
test study-noise-hand {the hand figure of one run against the arithmetic above} -body {
    set row [dict create i_up_na 160 i_dn_na 160 swing_up_v 0.3 swing_dn_v 0.3 sigma_rise_uv 1000 \
        sigma_fall_uv 1000 in_up_fa 200 in_dn_fa 200]
    near [::study::hand $row [dict create c_ff 200 ic_na 160 mean_period_ns 1000]] 0.19264 1e-4
} -result 1

# A slower discharge adds its own crossing and ramp, whichever half carries it
test study-noise-hand-halves {unequal halves, the larger noise on either crossing} -body {
    set base [dict create i_up_na 160 i_dn_na 160 swing_up_v 0.3 swing_dn_v 0.3 in_up_fa 200 in_dn_fa 200]
    set run [dict create c_ff 200 ic_na 160 mean_period_ns 1000]
    set rise [::study::hand [dict merge $base {sigma_rise_uv 2000 sigma_fall_uv 1000}] $run]
    set fall [::study::hand [dict merge $base {sigma_rise_uv 1000 sigma_fall_uv 2000}] $run]
    list [near $rise $fall 1e-9] [expr {$rise > 0.19264}]
} -result {1 1}

test study-noise-figures {a log's figures} -body {
    set path [file join $scratch good.log]
    ::pauta::files::write $path "jitter tt: ...\nperiod_pct = 0.2\nc_ff = 191.9\n"
    ::study::figures $path {period_pct c_ff}
} -result {period_pct 0.2 c_ff 191.9}

test study-noise-figures-garbled {a figure that is not a number fails} -body {
    set path [file join $scratch garbled.log]
    ::pauta::files::write $path "period_pct = 0.2x\n"
    ::study::figures $path {period_pct}
} -returnCodes error -match glob -result {*no number for period_pct*}

test study-noise-figures-missing {a missing log fails} -body {
    ::study::figures [file join $scratch none.log] {period_pct}
} -returnCodes error -match glob -result {*missing*}

test study-noise-deviation {sample deviation, and too few values fail} -body {
    list [near [::study::deviation {1.0 2.0 3.0}] 1.0 1e-12] [catch {::study::deviation {1.0}}] [catch {::study::mean {}}]
} -result {1 1 1}

test study-noise-copy {the copy takes the comparator's reference through the source} -body {
    cd $project
    set path [::study::netlist [file join $scratch copy.spice] {1e-3 3e-8}]
    set text [::pauta::files::read $path x]
    list [regexp -line {^Xcmp vdd vss vc vref_noisy nb q pauta_cmp$} $text] \
        [regexp -line {^Vcmp_noise vref_noisy vref trnoise\(1e-3 3e-8 0 0\)$} $text]
} -result {1 1}

file delete -force $scratch
cleanupTests

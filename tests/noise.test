# Noise sizing

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
cd $root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-noise-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A .noise-like spectrum from 1 kHz to 100 MHz, 25 points a decade, from a command of f
proc spectrum {script} {
    set result [dict create]
    for {set i 0} {$i <= 125} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 25.0)}]
        dict lappend result frequency $f
        lassign [apply [list f $script] $f] in out
        dict lappend result inoise_spectrum $in
        dict lappend result onoise_spectrum $out
    }
    return $result
}

# Write a wrdata-style file
proc writeSpectrum {name header rows} {
    set path [file join $::scratch $name]
    set lines [list $header]
    foreach row $rows {
        lappend lines " [join $row {  }]"
    }
    ::pauta::files::write $path [join $lines \n]\n
    return $path
}

puts "noise.test: trnoise amplitude and the density of a ramp"

# 1e-24 A^2/Hz at 10 ns: NA^2 = 1e-24 / 2e-8 = 5e-17, NA = 7.071 nA
test noise-amplitude {NA is the root of S_n over 2 NT} -body {
    near [::pauta::noise::amplitude 1e-24 10e-9] 7.0711e-9 1e-4
} -result 1

test noise-amplitude-step {a step of 0 fails} -body {
    ::pauta::noise::amplitude 1e-24 0
} -returnCodes error -match glob -result {*positive step*}

test noise-amplitude-garbled {a density that is not a number fails} -body {
    ::pauta::noise::amplitude 1e-24x 1e-8
} -returnCodes error -match glob -result {*density*}

# A white current gives its own density back over any ramp
test noise-ramp-white {a white density comes back through the ramp's weight} -body {
    set white [spectrum {list 1.0 2e-13}]
    list [near [::pauta::noise::rampDensity $white 300e-9] 4e-26 0.02] [near [::pauta::noise::rampDensity $white 3e-6] 4e-26 0.02]
} -result {1 1}

# Ten times the density above 10 MHz hardly enters a 1 us ramp, and enters a 10 ns one
test noise-ramp-band {the ramp weighs the density below 1/T} -body {
    set stepped [spectrum {list 1.0 [expr {$f > 1e7 ? 2e-13 * sqrt(10.0) : 2e-13}]}]
    set long [::pauta::noise::rampDensity $stepped 1e-6]
    set short [::pauta::noise::rampDensity $stepped 10e-9]
    list [expr {$long < 1.1 * 4e-26}] [expr {$short > 3.0 * 4e-26}]
} -result {1 1}

puts "noise.test: the comparator at a crossing"

# Flat input 300 nV/rtHz through any gain: the density is 9e-14, the rms over 0.5 to 5 MHz is
# 300 nV times the root of 4.5 MHz, 636.4 uV
test noise-crossing-flat {a flat input density and its rms over the band} -body {
    set flat [spectrum {list 300e-9 [expr {300e-9 * 60.0 / sqrt(1.0 + ($f / 1.5e6) ** 2)}]}]
    set crossing [::pauta::noise::crossing $flat 0.5e6 5e6]
    list [near [dict get $crossing density] 9e-14 0.01] [near [dict get $crossing sigma] 636.4e-6 0.01]
} -result {1 1}

# Input density 400 nV below 1 MHz and 200 nV above, gain 10 below and 1 above: the output sees
# (100 x 16e-14 x 0.5 MHz + 4e-14 x 4 MHz) / (100 x 0.5 MHz + 4 MHz) = 1.5111e-13 V^2/Hz
test noise-crossing-weight {the output's weighting, low density first} -body {
    set stepped [spectrum {expr {$f < 1e6 ? [list 400e-9 4e-6] : [list 200e-9 200e-9]}}]
    near [dict get [::pauta::noise::crossing $stepped 0.5e6 5e6] density] 1.5111e-13 0.03
} -result 1

test noise-crossing-weight-swapped {the output's weighting, high density first} -body {
    set stepped [spectrum {expr {$f < 1e6 ? [list 200e-9 2e-6] : [list 400e-9 400e-9]}}]
    near [dict get [::pauta::noise::crossing $stepped 0.5e6 5e6] density] [expr {(100 * 4e-14 * 0.5e6 + 16e-14 * 4e6) / (100 * 0.5e6 + 4e6)}] 0.03
} -result 1

test noise-crossing-empty {a band that is empty fails} -body {
    ::pauta::noise::crossing [spectrum {list 1.0 1.0}] 5e6 5e6
} -returnCodes error -match glob -result {*empty*}

test noise-crossing-outside {a band past the grid fails} -body {
    ::pauta::noise::crossing [spectrum {list 1.0 1.0}] 1e6 1e9
} -returnCodes error -match glob -result {*outside*}

puts "noise.test: currents at vc and the jitter they give"

# Equal halves: 2 C^2 sigma^2 / T = 2 x (200 fF)^2 x (1 mV)^2 / 300 ns = 2.6667e-25 A^2/Hz
test noise-comparator-current {the comparator's current for equal halves} -body {
    near [::pauta::noise::comparatorCurrent 200e-15 1e-3 1e-3 160e-9 160e-9 300e-9 300e-9] 2.6667e-25 1e-4
} -result 1

# Unequal densities weighted by T / I^2: (1 x 300/1.6^2 + 9 x 400/1.2^2) / (300/1.6^2 + 400/1.2^2)
test noise-charge-current {one density at vc for two ramps, in both orders} -body {
    set weightUp [expr {300.0 / 1.6 ** 2}]
    set weightDown [expr {400.0 / 1.2 ** 2}]
    list [near [::pauta::noise::chargeCurrent 1.0 9.0 1.6 1.2 300 400] [expr {($weightUp + 9 * $weightDown) / ($weightUp + $weightDown)}] 1e-9] \
        [near [::pauta::noise::chargeCurrent 9.0 1.0 1.6 1.2 300 400] [expr {(9 * $weightUp + $weightDown) / ($weightUp + $weightDown)}] 1e-9]
} -result {1 1}

# Each crossing of 1 mV over a slope of 0.8 mV/ns is 1.25 ns; each ramp's current
# 4e-26 A^2/Hz over 300 ns at 160 nA gives (4e-26 x 300e-9 / 2) / (160 nA)^2 = 0.2344 ns^2;
# together sqrt(2 x 1.5625 + 2 x 0.2344) ns = 1.8957 ns of a 1 us period, 86.96 % of it the comparator's
test noise-jitter-hand {jitter from the sized densities against a hand figure} -body {
    set jitter [::pauta::noise::jitter 200e-15 1e-6 1e-3 1e-3 4e-26 4e-26 160e-9 160e-9 300e-9 300e-9]
    list [near [dict get $jitter pct] 0.18957 1e-3] [near [dict get $jitter cmp_share] 86.96 1e-3]
} -result {1 1}

# The bench's equivalent current gives the comparator's jitter back through the ramps
test noise-comparator-current-equivalent {the equivalent current at vc gives the crossings' jitter} -body {
    set c 190e-15
    set s [::pauta::noise::comparatorCurrent $c 0.7e-3 0.9e-3 150e-9 140e-9 330e-9 350e-9]
    set fromCurrent [expr {$s / 2.0 * (330e-9 / 150e-9 ** 2 + 350e-9 / 140e-9 ** 2)}]
    set fromCrossings [expr {($c * 0.7e-3 / 150e-9) ** 2 + ($c * 0.9e-3 / 140e-9) ** 2}]
    near $fromCurrent $fromCrossings 1e-9
} -result 1

puts "noise.test: .noise output and the table"

test noise-read-spectrum {a wrdata file reads back by its column names} -body {
    set path [writeSpectrum good.txt " frequency inoise_spectrum onoise_spectrum" \
        [lmap i {1 2 3 4 5 6 7 8 9 10 11} {list [expr {$i * 1e3}] 1e-7 2e-6}]]
    set read [::pauta::noise::ReadSpectrum $path {inoise_spectrum onoise_spectrum}]
    list [llength [dict get $read frequency]] [lindex [dict get $read onoise_spectrum] 3]
} -result {11 2e-6}

test noise-read-missing-column {a spectrum without its column fails} -body {
    set path [writeSpectrum nocolumn.txt " frequency onoise_spectrum" [lmap i {1 2 3 4 5 6 7 8 9 10 11} {list $i 1}]]
    ::pauta::noise::ReadSpectrum $path {inoise_spectrum onoise_spectrum}
} -returnCodes error -match glob -result {*no column inoise_spectrum*}

test noise-read-garbled {a garbled value fails} -body {
    set rows [lmap i {1 2 3 4 5 6 7 8 9 10 11} {list [expr {$i * 1e3}] 1e-7 2e-6}]
    lset rows 4 2 nan
    set path [writeSpectrum garbled.txt " frequency inoise_spectrum onoise_spectrum" $rows]
    ::pauta::noise::ReadSpectrum $path {inoise_spectrum onoise_spectrum}
} -returnCodes error -match glob -result {*'nan' is not a number*}

test noise-read-falling {a frequency that falls fails} -body {
    set rows [lmap i {1 2 3 4 5 6 7 8 9 10 11} {list [expr {$i * 1e3}] 1e-7 2e-6}]
    lset rows 6 0 1e3
    set path [writeSpectrum falling.txt " frequency inoise_spectrum onoise_spectrum" $rows]
    ::pauta::noise::ReadSpectrum $path {inoise_spectrum onoise_spectrum}
} -returnCodes error -match glob -result {*does not rise*}

test noise-read-short {a spectrum cut short fails} -body {
    set path [writeSpectrum short.txt " frequency inoise_spectrum onoise_spectrum" {{1e3 1e-7 2e-6} {2e3 1e-7 2e-6}}]
    ::pauta::noise::ReadSpectrum $path {inoise_spectrum onoise_spectrum}
} -returnCodes error -match glob -result {*fewer than 10*}

test noise-read-absent {a .noise run that wrote nothing fails} -body {
    ::pauta::noise::Spectra [file join $::scratch nothing] 1.0
} -returnCodes error -match glob -result {*}

test noise-row {the committed table gives the row of a point} -body {
    set row [::pauta::noise::row tables/pauta_osc/noise.csv ss -20 0.9]
    list [dict get $row process] [expr {[dict get $row na_charge_na] > 0}] [expr {[dict get $row nt_ns] > 0}]
} -result {ss 1 1}

test noise-row-corner {a corner without a row fails} -body {
    ::pauta::noise::row tables/pauta_osc/noise.csv sf 27 1.0
} -returnCodes error -match glob -result {*no row for sf*}

test noise-row-missing {a missing table fails} -body {
    ::pauta::noise::row [file join $::scratch none.csv] tt 27 1.0
} -returnCodes error -match glob -result {*missing*}

test noise-row-header {a table with another header fails} -body {
    set path [file join $::scratch header.csv]
    ::pauta::files::write $path "# x\nprocess,temp,vdd\ntt,27,1.0\n"
    ::pauta::noise::row $path tt 27 1.0
} -returnCodes error -match glob -result {*header*}

test noise-row-garbled {a garbled value in the row fails} -body {
    set text [::pauta::files::read tables/pauta_osc/noise.csv x]
    set lines [split $text \n]
    set index [lsearch -glob $lines "tt,27,1.0,*"]
    set fields [split [lindex $lines $index] ,]
    lset fields 20 1.5x
    lset lines $index [join $fields ,]
    set path [file join $::scratch garbled.csv]
    ::pauta::files::write $path [join $lines \n]
    ::pauta::noise::row $path tt 27 1.0
} -returnCodes error -match glob -result {*is not a number*}

puts "noise.test: pauta noise without its inputs"

test noise-cli-no-cells {no sizing model: a cells folder without the cells fails} -body {
    exec tclsh bin/pauta noise -cells [file join $::scratch nocells] -o [file join $::scratch out.csv] 2>@1
} -returnCodes error -match glob -result {*pauta_iref*}

test noise-cli-no-timing {no timing table fails} -body {
    exec tclsh bin/pauta noise -timing [file join $::scratch none.csv] -o [file join $::scratch out.csv] 2>@1
} -returnCodes error -match glob -result {*none.csv*}

file delete -force $scratch
cleanupTests

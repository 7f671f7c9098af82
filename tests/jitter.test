# Jitter figure and noise check comparison

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
cd $root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-jitter-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Edges numbered from FIRST at the cumulative sums of PERIODS
proc edges {first periods} {
    set time 1e-5
    set result [list [list $first $time]]
    foreach period $periods {
        set time [expr {$time + $period}]
        incr first
        lappend result [list $first $time]
    }
    return $result
}

puts "jitter.test: the period jitter of a list of edges"

# Periods 0.99, 1.01, 0.99, 1.01 us: mean 1 us, rms 0.01 us, 1 %
test jitter-figure {mean period and rms jitter of four known periods} -body {
    set figure [::pauta::jitter::figure [edges 4 {0.99e-6 1.01e-6 0.99e-6 1.01e-6}] 4]
    list [near [dict get $figure mean] 1e-6 1e-9] [near [dict get $figure pct] 1.0 1e-6]
} -result {1 1}

# One long period among equal ones, first and then last: the same figure in both orders
test jitter-figure-order {an outlier first or last gives the same figure} -body {
    set first [dict get [::pauta::jitter::figure [edges 4 {1.04e-6 1e-6 1e-6 1e-6}] 4] pct]
    set last [dict get [::pauta::jitter::figure [edges 4 {1e-6 1e-6 1e-6 1.04e-6}] 4] pct]
    list [near $first $last 1e-9] [near $first [expr {100 * sqrt(3) * 0.01e-6 / 1.01e-6}] 1e-6]
} -result {1 1}

test jitter-figure-count {one edge short of the count fails} -body {
    ::pauta::jitter::figure [edges 4 {1e-6 1e-6 1e-6}] 4
} -returnCodes error -match glob -result {*4 edges for 4 periods*}

test jitter-figure-gap {an edge missing from the middle fails} -body {
    set list [edges 4 {1e-6 1e-6 1e-6 1e-6 1e-6}]
    ::pauta::jitter::figure [lreplace $list 2 2] 4
} -returnCodes error -match glob -result {*follows edge*}

test jitter-figure-backwards {an edge earlier than the one before fails} -body {
    set list [edges 4 {1e-6 1e-6 1e-6 1e-6}]
    lset list 3 1 1e-6
    ::pauta::jitter::figure $list 4
} -returnCodes error -match glob -result {*is not after*}

proc writeLog {name text} {
    set path [file join $::scratch $name]
    ::pauta::files::write $path $text
    return $path
}

test jitter-read {a log's free run and edges} -body {
    set read [::pauta::jitter::ReadEdges [writeLog good.log "free 1.1e6 1.5e-7 1.9e-13 1e-9\nedge 4 1.0e-5\nedge 5 1.09e-5\n"]]
    list [dict get $read free] [dict get $read edges]
} -result {{1.1e6 1.5e-7 1.9e-13 1e-9} {{4 1.0e-5} {5 1.09e-5}}}

test jitter-read-garbled {an edge line that is not a number and a time fails} -body {
    ::pauta::jitter::ReadEdges [writeLog garbled.log "free 1.1e6 1.5e-7 1.9e-13 1e-9\nedge 4 1.0e-5Note: x\n"]
} -returnCodes error -match glob -result {*not an edge's number and time*}

test jitter-read-free {a log without the free run fails} -body {
    ::pauta::jitter::ReadEdges [writeLog nofree.log "edge 4 1.0e-5\n"]
} -returnCodes error -match glob -result {*free run's figures are missing*}

test jitter-read-missing {a missing log fails} -body {
    ::pauta::jitter::ReadEdges [file join $::scratch none.log]
} -returnCodes error -match glob -result {*wrote no log*}

test jitter-deck-marker {a lock bench without its injection marker fails} -body {
    ::pauta::jitter::BenchPart "* title\n.control\n.endc\n.end" bench.sp [::pauta::noise::row tables/pauta_osc/noise.csv tt 27 1.0]
} -returnCodes error -match glob -result {*no line that begins*}

test jitter-deck-sources {the noise sources stand before the bench's .control block} -body {
    set text [::pauta::files::read benches/lock.sp x]
    set part [::pauta::jitter::BenchPart $text benches/lock.sp [::pauta::noise::row tables/pauta_osc/noise.csv tt 27 1.0]]
    expr {[lsearch -glob $part "inoise_cmp *"] < [lsearch -regexp $part {^\.control}] && [lsearch -glob $part "inoise_charge *"] >= 0}
} -result 1

puts "jitter.test: the noise check's comparison, at the limit on each side"

# A Welch estimate of a flat density D from 0 to 20 MHz in 100 kHz bins
proc welch {density} {
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend frequencies [expr {$i * 1e5}]
        lappend densities $density
    }
    return [dict create frequencies $frequencies densities $densities segments 10]
}

# .noise at n2: a flat 1e-12 V^2/Hz
set flat [dict create frequency {1e3 1e5 1e6 1e7 1e8} inoise_spectrum {1e-6 1e-6 1e-6 1e-6 1e-6} \
    onoise_spectrum {1e-6 1e-6 1e-6 1e-6 1e-6}]

test noisecheck-inside-high {a transient 19 % high reads 19 %} -body {
    near [dict get [::pauta::noisecheck::compare $flat [welch 1.19e-12] {0.5e6 7e6}] error_pct] 19.0 1e-6
} -result 1

test noisecheck-past-high {a transient 21 % high reads 21 %, past the row's 20 %} -body {
    expr {[dict get [::pauta::noisecheck::compare $flat [welch 1.21e-12] {0.5e6 7e6}] error_pct] > 20.0}
} -result 1

test noisecheck-inside-low {a transient 19 % low reads 19 %} -body {
    near [dict get [::pauta::noisecheck::compare $flat [welch 0.81e-12] {0.5e6 7e6}] error_pct] 19.0 1e-6
} -result 1

test noisecheck-past-low {a transient 21 % low reads 21 %, past the row's 20 %} -body {
    expr {[dict get [::pauta::noisecheck::compare $flat [welch 0.79e-12] {0.5e6 7e6}] error_pct] > 20.0}
} -result 1

# .noise at the bins, not at the grid: 1e-12 below 3 MHz and 4e-12 above, the transient flat
# at 2.5e-12 over 0.5 to 7 MHz: 25 bins at 1e-12, the bin at 3 MHz halfway in amplitude
# (2.25e-12) and 40 bins at 4e-12
test noisecheck-bins {.noise is taken at the Welch bins of the band} -body {
    set stepped [dict create frequency {1e3 1e5 2.99e6 3.01e6 1e7 1e8} inoise_spectrum {1 1 1 1 1 1} \
        onoise_spectrum {1e-6 1e-6 1e-6 2e-6 2e-6 2e-6}]
    set result [::pauta::noisecheck::compare $stepped [welch 2.5e-12] {0.5e6 7e6}]
    list [dict get $result bins] [near [dict get $result noise] [expr {(25 * 1e-12 + 2.25e-12 + 40 * 4e-12) / 66}] 1e-3]
} -result {66 1}

test noisecheck-empty-band {a band without bins fails} -body {
    ::pauta::noisecheck::compare $flat [welch 1e-12] {0.51e6 0.59e6}
} -returnCodes error -match glob -result {*}

test noisecheck-silent {a .noise that gives nothing in the band fails} -body {
    set silent [dict create frequency {1e3 1e5 1e6 1e7 1e8} inoise_spectrum {1 1 1 1 1} onoise_spectrum {0 0 0 0 0}]
    ::pauta::noisecheck::compare $silent [welch 1e-12] {0.5e6 7e6}
} -returnCodes error -match glob -result {*no density*}

file delete -force $scratch
cleanupTests

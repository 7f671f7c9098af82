# Spectral density estimates

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Draw COUNT Gaussian samples of deviation SIGMA by Box-Muller from SEED
proc gaussian {count sigma seed} {
    expr {srand($seed)}
    set samples {}
    while {[llength $samples] < $count} {
        set radius [expr {$sigma * sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * acos(-1.0) * rand()}]
        lappend samples [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $samples 0 $count-1]
}

# Integrate a density over every bin
proc integral {spectrum} {
    set frequencies [dict get $spectrum frequencies]
    set width [expr {[lindex $frequencies 1] - [lindex $frequencies 0]}]
    return [expr {$width * [::tcl::mathop::+ 0.0 {*}[dict get $spectrum densities]]}]
}

proc variance {samples} {
    set mean [expr {[::tcl::mathop::+ 0.0 {*}$samples] / [llength $samples]}]
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {$sum / [llength $samples]}]
}

puts "white noise"
set sigma 0.3
set step 1e-9
set rate [expr {1.0 / $step}]
set white [::pauta::spectrum::welch [gaussian 65536 $sigma 17] $step 1024]
lassign [::pauta::spectrum::bandMean [dict get $white frequencies] [dict get $white densities] \
    [expr {0.05 * $rate}] [expr {0.45 * $rate}]] whiteMean whiteBins
set whiteExpected [expr {2.0 * $sigma ** 2 * $step}]
puts [format "  density %.4g against %.4g, error %+.2f %%, %d bins, %d segments" $whiteMean \
    $whiteExpected [expr {100.0 * ($whiteMean / $whiteExpected - 1)}] $whiteBins [dict get $white segments]]
test spectrum-1.1 {white noise density is 2 sigma^2 dt} {
    near $whiteMean $whiteExpected 0.05
} 1
test spectrum-1.2 {segments overlap by half} {
    set frequencies [dict get $white frequencies]
    list [dict get $white segments] [llength $frequencies] [format %.9g [lindex $frequencies end]]
} {127 513 500000000}

puts "sine power"
set amplitude 0.7
set sine {}
for {set n 0} {$n < 4096} {incr n} {
    lappend sine [expr {$amplitude * sin(2.0 * acos(-1.0) * 100 * $n / 1024)}]
}
set sinePower [integral [::pauta::spectrum::welch $sine $step 1024]]
puts [format "  power %.6g against %.6g, error %+.2e %%" $sinePower [expr {$amplitude ** 2 / 2}] \
    [expr {100.0 * ($sinePower / ($amplitude ** 2 / 2) - 1)}]]
test spectrum-2.1 {sine at a bin holds A^2/2} {
    near $sinePower [expr {$amplitude ** 2 / 2}] 0.02
} 1

puts "Parseval"
# Colour the noise with a two-tap sum so the check does not rest on a flat spectrum
set noise [gaussian 16385 1.0 5]
set coloured [lmap now [lrange $noise 1 end] before [lrange $noise 0 end-1] {expr {$now + 0.5 * $before}}]
set parseval [integral [::pauta::spectrum::welch $coloured $step 256]]
set colouredVariance [variance $coloured]
puts [format "  integral %.5g against variance %.5g, error %+.2f %%" $parseval $colouredVariance \
    [expr {100.0 * ($parseval / $colouredVariance - 1)}]]
test spectrum-3.1 {density integrates to the variance} {
    near $parseval $colouredVariance 0.03
} 1

puts "resample"
set times {0 0.3 1.1 1.5 2.35}
set ramp [lmap time $times {expr {2.0 + 3.0 * $time}}]
set grid [::pauta::spectrum::resample $times $ramp 0.25]
test spectrum-4.1 {ramp is exact on the grid} {
    set worst 0.0
    set k 0
    foreach value $grid {
        set worst [expr {max($worst, abs($value - (2.0 + 3.0 * 0.25 * $k)))}]
        incr k
    }
    list [llength $grid] [expr {$worst < 1e-12}]
} {10 1}
test spectrum-4.2 {grid keeps a last point on the last time} {
    set grid [::pauta::spectrum::resample {0 0.7 1.0} {0 7 10} 0.1]
    list [llength $grid] [lindex $grid 0] [format %.12g [lindex $grid end]]
} {11 0.0 10}

puts "band mean"
set frequencies {0 1 2 3 4 5 6 7}
test spectrum-5.1 {band mean with the high values first} {
    ::pauta::spectrum::bandMean $frequencies {50 50 1 2 6 0 0 0} 2 4
} {3.0 3}
test spectrum-5.2 {band mean with the high values last} {
    ::pauta::spectrum::bandMean $frequencies {0 0 1 2 6 50 50 50} 2 4
} {3.0 3}

puts "failures"
test spectrum-6.1 {too few samples for a segment} -body {
    ::pauta::spectrum::welch [lrepeat 100 1.0] $step 256
} -returnCodes error -match glob -result {*too few*}
test spectrum-6.2 {segment not a power of two} -body {
    ::pauta::spectrum::welch [lrepeat 2000 1.0] $step 1000
} -returnCodes error -match glob -result {*power of two*}
test spectrum-6.3 {segment below 16} -body {
    ::pauta::spectrum::welch [lrepeat 100 1.0] $step 8
} -returnCodes error -match glob -result {*power of two*}
test spectrum-6.4 {garbled sample} -body {
    ::pauta::spectrum::welch [linsert [lrepeat 31 1.0] 5 1.0x] $step 16
} -returnCodes error -match glob -result {*1.0x*not a number*}
test spectrum-6.5 {unequal lengths} -body {
    ::pauta::spectrum::resample {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*differ*}
test spectrum-6.6 {times not increasing} -body {
    ::pauta::spectrum::resample {0 1 1 2} {0 1 2 3} 0.5
} -returnCodes error -match glob -result {*increasing*}
test spectrum-6.7 {empty band} -body {
    ::pauta::spectrum::bandMean $frequencies [lrepeat 8 1.0] 2.2 2.8
} -returnCodes error -match glob -result {*no bins*}
test spectrum-6.8 {low not below high} -body {
    ::pauta::spectrum::bandMean $frequencies [lrepeat 8 1.0] 4 4
} -returnCodes error -match glob -result {*not below*}
test spectrum-6.9 {step of zero} -body {
    ::pauta::spectrum::welch [lrepeat 32 1.0] 0 16
} -returnCodes error -match glob -result {*positive*}

cleanupTests

# Power spectral density of sampled waveforms

package require math::fourier

namespace eval ::pauta::spectrum {
    # Accept plain decimal and exponent forms only, because string is double also
    # takes forms such as 1_0, 0x10, Inf and NaN
    variable numberPattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# Raise an error unless every value in LIST is a number
proc ::pauta::spectrum::CheckNumbers {what list} {
    variable numberPattern
    foreach value $list {
        if {![regexp $numberPattern $value]} {
            error "spectrum: $what '$value' is not a number"
        }
    }
}

# Raise an error unless STEP is a positive number
proc ::pauta::spectrum::CheckStep {step} {
    CheckNumbers step [list $step]
    if {$step <= 0} {
        error "spectrum: step '$step' is not positive"
    }
}

# Interpolate a waveform linearly onto a grid of STEP from its first time
proc ::pauta::spectrum::resample {times values step} {
    # Check the lists and the step
    if {[llength $times] != [llength $values]} {
        error "spectrum: [llength $times] times but [llength $values] values, lengths differ"
    }
    if {[llength $times] < 2} {
        error "spectrum: fewer than 2 points to resample"
    }
    CheckNumbers time $times
    CheckNumbers value $values
    CheckStep $step
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later <= $earlier} {
            error "spectrum: times not increasing at $earlier then $later"
        }
    }

    # Count grid points, keeping a last point that lands on the last time within rounding
    set first [lindex $times 0]
    set last [lindex $times end]
    set count [expr {int(floor(($last - $first) / double($step) + 1e-9)) + 1}]

    # Walk the grid and the input together
    set result {}
    set index 0
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {min($first + $k * double($step), $last)}]
        while {$index < [llength $times] - 2 && [lindex $times $index+1] < $time} {
            incr index
        }
        lassign [lrange $times $index $index+1] left right
        lassign [lrange $values $index $index+1] leftValue rightValue
        lappend result [expr {$leftValue + ($rightValue - $leftValue) * ($time - $left) / double($right - $left)}]
    }
    return $result
}

# Estimate the one-sided Welch density of SAMPLES at spacing STEP in Hann segments
proc ::pauta::spectrum::welch {samples step segment} {
    # Check the step, the segment and the samples
    CheckStep $step
    if {![regexp {^[1-9][0-9]*$} $segment] || $segment < 16 || ($segment & ($segment - 1)) != 0} {
        error "spectrum: segment '$segment' is not a power of two of at least 16"
    }
    CheckNumbers sample $samples
    set length [llength $samples]
    if {$length < $segment} {
        error "spectrum: $length samples are too few for one segment of $segment"
    }

    # Build the periodic Hann window and its power sum
    set window {}
    set windowPower 0.0
    for {set n 0} {$n < $segment} {incr n} {
        set weight [expr {0.5 - 0.5 * cos(2.0 * acos(-1.0) * $n / $segment)}]
        lappend window $weight
        set windowPower [expr {$windowPower + $weight * $weight}]
    }

    # Accumulate the squared magnitude of each segment, overlapped by half
    set half [expr {$segment / 2}]
    set power [lrepeat [expr {$half + 1}] 0.0]
    set segments 0
    for {set start 0} {$start + $segment <= $length} {incr start $half} {
        set piece [lrange $samples $start [expr {$start + $segment - 1}]]
        set mean [expr {[::tcl::mathop::+ 0.0 {*}$piece] / $segment}]
        set windowed [lmap value $piece weight $window {expr {($value - $mean) * $weight}}]
        set transform [lrange [::math::fourier::dft $windowed] 0 $half]
        set bin 0
        foreach pair $transform {
            lassign $pair real imaginary
            lset power $bin [expr {[lindex $power $bin] + $real * $real + $imaginary * $imaginary}]
            incr bin
        }
        incr segments
    }

    # Scale to units^2/Hz and fold the negative frequencies onto the positive ones
    set scale [expr {double($step) / ($windowPower * $segments)}]
    set frequencies {}
    set densities {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set fold [expr {($bin == 0 || $bin == $half) ? 1.0 : 2.0}]
        lappend frequencies [expr {$bin / ($segment * double($step))}]
        lappend densities [expr {$fold * $scale * [lindex $power $bin]}]
    }
    return [dict create frequencies $frequencies densities $densities segments $segments]
}

# Average the densities of the bins from LOW to HIGH inclusive, and count them
proc ::pauta::spectrum::bandMean {frequencies densities low high} {
    # Check the lists and the band
    if {[llength $frequencies] != [llength $densities]} {
        error "spectrum: [llength $frequencies] frequencies but [llength $densities] densities, lengths differ"
    }
    CheckNumbers frequency $frequencies
    CheckNumbers density $densities
    CheckNumbers "band edge" [list $low $high]
    if {$low >= $high} {
        error "spectrum: band low $low is not below high $high"
    }

    # Average the bins inside the band
    set sum 0.0
    set count 0
    foreach frequency $frequencies density $densities {
        if {$frequency >= $low && $frequency <= $high} {
            set sum [expr {$sum + $density}]
            incr count
        }
    }
    if {$count == 0} {
        error "spectrum: band $low to $high holds no bins"
    }
    return [list [expr {$sum / $count}] $count]
}

# Centring the band and the resistor coefficients

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
cd $root

# Compare two numbers to a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Every point of the row, in the order that Spread visits them
proc points {} {
    set result {}
    foreach process $::pauta::osc::processes {
        foreach temp $::pauta::osc::temps {
            foreach vdd $::pauta::osc::supplies {
                lappend result [list $process $temp $vdd]
            }
        }
    }
    return $result
}

# Stand in for the model with frequencies keyed by process, temp and VDD
# Each call is logged, so a test can see which points were asked for and with which tc.
proc stubModel {frequencies} {
    set ::calls {}
    set ::frequencies $frequencies
    rename ::pauta::osc::model ::pauta::osc::model.saved
    proc ::pauta::osc::model {geometry tables intent process temp vdd {tc 0}} {
        lappend ::calls [list $process $temp $vdd $tc]
        set key [list $process $temp $vdd]
        if {![dict exists $::frequencies $key]} {
            error "stub model: no frequency at $process, $temp C, $vdd V"
        }
        return [dict create f_mhz [dict get $::frequencies $key]]
    }
}

proc restoreModel {} {
    rename ::pauta::osc::model {}
    rename ::pauta::osc::model.saved ::pauta::osc::model
}

# Give the passive table coefficients of exactly 1, whatever the kit says
proc neutralPassives {} {
    rename ::pauta::tables::passive ::pauta::tables::passive.saved
    proc ::pauta::tables::passive {args} {
        set figures [::pauta::tables::passive.saved {*}$args]
        dict set figures r_tc_ohm_per_um [dict get $figures r_ohm_per_um]
        return $figures
    }
}

proc restorePassives {} {
    rename ::pauta::tables::passive {}
    rename ::pauta::tables::passive.saved ::pauta::tables::passive
}

# Work out R(tc 1) / R(tc 0) of segments in series from the passive table's figures
proc resistanceRatio {passive lengths} {
    set ends [dict get $passive r_ends_ohm]
    set plain 0.0
    set corrected 0.0
    foreach length $lengths {
        set plain [expr {$plain + $ends + [dict get $passive r_ohm_per_um] * $length}]
        set corrected [expr {$corrected + $ends + [dict get $passive r_tc_ohm_per_um] * $length}]
    }
    return [expr {$corrected / $plain}]
}

set intent [::pauta::osc::intent design/pauta_osc.tcl]
set tables [::pauta::osc::ReadTables tables/pauta_cmp/timing.csv tables/pauta_pulse/timing.csv]
set geometry [::pauta::osc::geometry cells]

# Spread over the row
puts "osc_centre: lowest and highest corrected frequency over the row"

set rising {}
set falling {}
set index 0
foreach point [points] {
    dict set rising $point [expr {0.5 + 0.01 * $index}]
    dict set falling $point [expr {1.5 - 0.01 * $index}]
    incr index
}
set first [lindex [points] 0]
set last [lindex [points] end]

test centre-spread-1 {rising frequencies give the first point as lowest and the last as highest} -setup {
    stubModel $rising
} -body {
    ::pauta::osc::Spread $geometry $tables $intent
} -cleanup {
    restoreModel
} -result [list [list 0.5 {*}$first] [list 0.76 {*}$last]]

test centre-spread-2 {falling frequencies give the last point as lowest and the first as highest} -setup {
    stubModel $falling
} -body {
    ::pauta::osc::Spread $geometry $tables $intent
} -cleanup {
    restoreModel
} -result [list [list 1.24 {*}$last] [list 1.5 {*}$first]]

# Put both ends inside the loop, with the lowest visited after the highest
set scattered [dict map {point f} $rising {expr {1.0}}]
dict set scattered {ff 27 0.9} 0.61
dict set scattered {ss -20 1.1} 1.42
dict set scattered {tt 85 1.0} 0.99
test centre-spread-3 {ends in the middle of the loop are found, the lowest after the highest} -setup {
    stubModel $scattered
} -body {
    ::pauta::osc::Spread $geometry $tables $intent
} -cleanup {
    restoreModel
} -result {{0.61 ff 27 0.9} {1.42 ss -20 1.1}}

test centre-spread-4 {every point is asked for once, with the coefficients applied} -setup {
    stubModel $rising
} -body {
    ::pauta::osc::Spread $geometry $tables $intent
    list [llength $::calls] [lsort -unique [lmap call $::calls {lindex $call 3}]] \
        [expr {[lsort [lmap call $::calls {lrange $call 0 2}]] eq [lsort [points]]}]
} -cleanup {
    restoreModel
} -result {27 1 1}

test centre-spread-5 {an error of the model at one point reaches the caller} -setup {
    stubModel [dict remove $rising {ff 85 0.9}]
} -body {
    ::pauta::osc::Spread $geometry $tables $intent
} -cleanup {
    restoreModel
} -returnCodes error -result {stub model: no frequency at ff, 85 C, 0.9 V}

# Balance of the margins
puts "osc_centre: balance of the two margins to the band"

set band {band {low_mhz 0.7 high_mhz 1.3}}

# Hand value: 0.8 - 0.7 = 0.1 MHz below, 1.3 - 1.1 = 0.2 MHz above, so -0.1 MHz
test centre-balance-1 {a larger upper margin gives a negative balance} -body {
    set balance [::pauta::osc::Balance $band {{0.8 ss -20 0.9} {1.1 ff 85 1.1}}]
    list [expr {$balance < 0}] [near $balance -0.1]
} -result {1 1}

# Hand value: 0.9 - 0.7 = 0.2 MHz below, 1.3 - 1.25 = 0.05 MHz above, so +0.15 MHz
test centre-balance-2 {a larger lower margin gives a positive balance} -body {
    set balance [::pauta::osc::Balance $band {{0.9 ss -20 0.9} {1.25 ff 85 1.1}}]
    list [expr {$balance > 0}] [near $balance 0.15]
} -result {1 1}

# Hand value, in figures that binary holds exactly: 0.75 - 0.5 = 1.5 - 1.25 = 0.25 MHz
test centre-balance-3 {equal margins balance to zero} -body {
    ::pauta::osc::Balance {band {low_mhz 0.5 high_mhz 1.5}} {{0.75 ss -20 0.9} {1.25 ff 85 1.1}}
} -result 0.0

# Hand value: 0.6 - 0.7 = -0.1 MHz below, 1.3 - 1.2 = 0.1 MHz above, so -0.2 MHz
test centre-balance-4 {a lowest point under the band counts its margin as negative} -body {
    near [::pauta::osc::Balance $band {{0.6 ss -20 0.9} {1.2 ff 85 1.1}}] -0.2
} -result 1

# Band and capacitor in the design file
puts "osc_centre: band, target and timing capacitor in the design file"

# Write a copy of the design file with one line changed, or dropped when NEW is empty
set variants [file join $root build tests osc_centre-[pid]]
file mkdir $variants
proc variant {file pattern new} {
    set text "[join [::pauta::spice::ReadLines design/pauta_osc.tcl] \n]\n"
    if {![regsub -line "^$pattern.*\n" $text [expr {$new eq "" ? "" : "$new\n"}] text]} {
        error "design/pauta_osc.tcl holds no line '$pattern'"
    }
    set path [file join $::variants $file]
    ::pauta::files::write $path $text
    return $path
}

foreach {name file pattern new message} {
    equal     band_equal.tcl         {set band } {set band {low_mhz 1.0 high_mhz 1.0}}
        {*band_equal.tcl: band low_mhz must lie below its high_mhz}
    reversed  band_reversed.tcl      {set band } {set band {low_mhz 1.3 high_mhz 0.7}}
        {*band_reversed.tcl: band low_mhz must lie below its high_mhz}
    high      band_no_high.tcl       {set band } {set band {low_mhz 0.7}}
        {*band_no_high.tcl: band has no high_mhz}
    band      no_band.tcl            {set band } {}
        {*no_band.tcl: 'band' is not set}
    target    no_target.tcl          {set target } {}
        {*no_target.tcl: 'target' is not set}
    capacitor capacitor_negative.tcl {set timing_capacitor } {set timing_capacitor {wiring_ff -2 junction_ff 3}}
        {*capacitor_negative.tcl: timing_capacitor wiring_ff must not be negative, not '-2'}
} {
    test centre-intent-$name "a design file like $file is refused" -body {
        ::pauta::osc::intent [variant $file $pattern $new]
    } -returnCodes error -match glob -result $message
}

test centre-intent-zero {a timing capacitor of 0 fF wiring and 0 fF junctions is taken} -body {
    dict get [::pauta::osc::intent [variant capacitor_zero.tcl {set timing_capacitor } \
        {set timing_capacitor {wiring_ff 0 junction_ff 0}}]] timing_capacitor
} -result {wiring_ff 0 junction_ff 0}

# Coefficients of the pulse and bias resistors
puts "osc_centre: pulse width and comparator delay with the resistor coefficients"

foreach {name process temp vdd} {cold ss -20 0.9 hot ff 85 1.1} {
    set passive [::pauta::tables::passive $process $temp]
    set pulse [::pauta::osc::timing [dict get $tables pulse] $process $temp $vdd]
    set ratio [resistanceRatio $passive [dict get $geometry pulse_r l]]
    set biasRatio [resistanceRatio $passive [dict get $geometry bias_segments]]
    puts [format "osc_centre: %s, %s C, %s V: R(tc 1) / R(tc 0) from the passive table %.6f for the pulse resistor, %.6f for the bias resistor" \
        $process $temp $vdd $ratio $biasRatio]

    test centre-pulse-$name "the pulse width at $process, $temp C, $vdd V scales by the pulse resistor's ratio" -body {
        set plain [::pauta::osc::PulseWidth $geometry $passive $intent $pulse $process $temp $vdd 0]
        set corrected [::pauta::osc::PulseWidth $geometry $passive $intent $pulse $process $temp $vdd 1]
        near [expr {$corrected / $plain}] $ratio
    } -result 1

    test centre-tp-$name "the model's t_p at $process, $temp C, $vdd V scales by the same ratio" -body {
        set plain [::pauta::osc::model $geometry $tables $intent $process $temp $vdd 0]
        set corrected [::pauta::osc::model $geometry $tables $intent $process $temp $vdd 1]
        near [expr {[dict get $corrected t_p] / [dict get $plain t_p]}] $ratio
    } -result 1

    test centre-t0-$name "the model's t_0 at $process, $temp C, $vdd V stretches by the bias current's ratio" -body {
        set plain [::pauta::osc::model $geometry $tables $intent $process $temp $vdd 0]
        set corrected [::pauta::osc::model $geometry $tables $intent $process $temp $vdd 1]
        set stretch [expr {[::pauta::osc::BiasCurrent $geometry $passive $process $temp 0] \
            / [::pauta::osc::BiasCurrent $geometry $passive $process $temp 1]}]
        puts [format "osc_centre: %s, %s C, %s V: t_0 ratio %.6f, I_bias(tc 0) / I_bias(tc 1) = %.6f" \
            $process $temp $vdd [expr {[dict get $corrected t_0] / [dict get $plain t_0]}] $stretch]
        near [expr {[dict get $corrected t_0] / [dict get $plain t_0]}] $stretch
    } -result 1
}

# Sense of the correction
puts "osc_centre: sense of the corrected frequency against the resistance"

test centre-neutral-1 {coefficients of exactly 1 leave the frequency as it was} -setup {
    neutralPassives
} -body {
    set result {}
    foreach {process temp vdd} {tt 27 1.0 ss -20 0.9 ff 85 1.1} {
        set plain [dict get [::pauta::osc::model $geometry $tables $intent $process $temp $vdd 0] f_mhz]
        set corrected [dict get [::pauta::osc::model $geometry $tables $intent $process $temp $vdd 1] f_mhz]
        lappend result [near $corrected $plain]
    }
    set result
} -cleanup {
    restorePassives
} -result {1 1 1}

# The kit's body model takes its coefficients from 25 C, so 27 C is checked for sense
# like the ends rather than for an unchanged frequency.
foreach {name temp} {cold -20 room 27 hot 85} {
    test centre-sense-$name "at $temp C the corrected frequency moves against the resistance, at every corner and supply" -body {
        set result {}
        foreach process $::pauta::osc::processes {
            set passive [::pauta::tables::passive $process $temp]
            set factor [expr {[dict get $passive r_tc_ohm_per_um] / [dict get $passive r_ohm_per_um]}]
            set reference [::pauta::tables::passive $process 27]
            set change [expr {[dict get $passive r_tc_ohm_per_um] / [dict get $reference r_tc_ohm_per_um]}]
            set expected [expr {$factor > 1.0 ? "lower" : "higher"}]
            puts [format "osc_centre: %s, %s C: r_tc / r = %.5f, r_tc against 27 C %.5f, so f should be %s" \
                $process $temp $factor $change $expected]
            foreach vdd $::pauta::osc::supplies {
                set plain [dict get [::pauta::osc::model $geometry $tables $intent $process $temp $vdd 0] f_mhz]
                set corrected [dict get [::pauta::osc::model $geometry $tables $intent $process $temp $vdd 1] f_mhz]
                set moved [expr {$corrected > $plain ? "higher" : ($corrected < $plain ? "lower" : "unchanged")}]
                if {$moved ne $expected} {
                    lappend result "$process $vdd V $moved ($plain MHz to $corrected MHz)"
                }
            }
        }
        set result
    } -result {}
}

file delete -force $variants
cleanupTests

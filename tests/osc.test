# Oscillator model tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
set cases [file join $here cases osc]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-osc-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Compare two numbers to a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Compare every figure of two dicts to a relative tolerance
proc nearAll {values expected {tolerance 1e-9}} {
    if {[lsort [dict keys $values]] ne [lsort [dict keys $expected]]} {
        return 0
    }
    dict for {name value} $expected {
        if {![near [dict get $values $name] $value $tolerance]} {
            return 0
        }
    }
    return 1
}

# Run pauta predict from the project root at a sign-off point
# An empty process, temp or VDD leaves that variable unset, and SIGNOFF_DIR is unset unless the
# last argument is -keep.
proc predict {process temp vdd args} {
    global env root scratch
    set saved [array get env SIGNOFF_*]
    if {[lindex $args end] eq "-keep"} {
        set args [lrange $args 0 end-1]
        array unset env SIGNOFF_PROCESS
        array unset env SIGNOFF_TEMP
        array unset env SIGNOFF_VDD
    } else {
        array unset env SIGNOFF_*
    }
    foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} value [list $process $temp $vdd] {
        if {$value ne ""} {
            set env($name) $value
        }
    }
    set errors [file join $scratch stderr.txt]
    set here [pwd]
    cd $root
    try {
        set status [catch {exec [info nameofexecutable] bin/pauta predict {*}$args 2> $errors} output]
    } finally {
        cd $here
        array unset env SIGNOFF_*
        array set env $saved
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set channel [open $errors]
    set message [string trimright [read $channel]]
    close $channel
    return [list $status $output $message]
}

# Read one printed figure, or an empty string when it is not there
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

# Equations
puts "osc: period, charge current and prediction error"

# Hand value: T_n = 2 x 300 fF x (0.3 V + 20 mV / 2) / 150 nA = 1.86e-13 / 1.5e-7 = 1.24 us,
# and 2 x (30 ns + 25 ns) = 110 ns, so T = 1.35 us. Without the 2 in T_n it would be 0.73 us.
test osc-period-1 {period against a hand value, to 0.1 %} -body {
    set period [::pauta::osc::period 300e-15 0.3 20e-3 150e-9 30e-9 25e-9]
    near $period 1.35e-6 1e-3
} -result 1

test osc-period-2 {a negative capacitance is refused} -body {
    ::pauta::osc::period -300e-15 0.3 20e-3 150e-9 30e-9 25e-9
} -returnCodes error -match glob -result {period: C, dV and I_c must be positive*}

test osc-period-3 {a negative dead time is refused} -body {
    ::pauta::osc::period 300e-15 0.3 20e-3 150e-9 -30e-9 25e-9
} -returnCodes error -match glob -result {period: h, t_d and t_p must not be negative*}

test osc-period-4 {a current that is not a number is refused} -body {
    ::pauta::osc::period 300e-15 0.3 20e-3 150nA 30e-9 25e-9
} -returnCodes error -result {period: I_c '150nA' is not a number}

test osc-current-1 {equal ramp currents give that current} -body {
    near [::pauta::osc::ChargeCurrent 0.8 0.3 20e-3 150e-9 150e-9] 150e-9
} -result 1

# Hand values with V_s 0.8 V, V_ref 0.3 V and h 20 mV: the rising ramp moves 0.31 V and the
# falling one 0.51 V, 0.82 V in all.
# I_up 100 nA, I_dn 200 nA: 0.82 / (0.31 / 100n + 0.51 / 200n) = 0.82 / 5.65e6 = 145.13 nA
# I_up 200 nA, I_dn 100 nA: 0.82 / (0.31 / 200n + 0.51 / 100n) = 0.82 / 6.65e6 = 123.31 nA
test osc-current-2 {unequal ramp currents give the combination between them, in both orders} -body {
    set first [::pauta::osc::ChargeCurrent 0.8 0.3 20e-3 100e-9 200e-9]
    set second [::pauta::osc::ChargeCurrent 0.8 0.3 20e-3 200e-9 100e-9]
    list [expr {$first > 100e-9 && $first < 200e-9}] [near $first [expr {0.82 / 5.65e6}]] \
        [expr {$second > 100e-9 && $second < 200e-9}] [near $second [expr {0.82 / 6.65e6}]]
} -result {1 1 1 1}

test osc-error-1 {prediction error in percent of the simulation} -body {
    near [::pauta::osc::PredictError 1.15 1.0] 15.0
} -result 1

test osc-error-2 {an error just over 15 % reads as over 15 % from either side} -body {
    set above [::pauta::osc::PredictError 1.1501 1.0]
    set below [::pauta::osc::PredictError 0.8499 1.0]
    list [expr {$above > 15.0}] [near $above 15.01 1e-6] [expr {$below > 15.0}] [near $below 15.01 1e-6]
} -result {1 1 1 1}

# Simulated frequency
puts "osc: f_mhz from the freq run's log"

test osc-log-1 {one f_mhz line gives its value} -body {
    ::pauta::osc::SimulatedFrequency [file join $cases freq_good.txt]
} -result 1.0234

foreach {name file message} {
    none    freq_none.txt   {*holds 0 f_mhz lines where one was expected}
    two     freq_two.txt    {*holds 2 f_mhz lines where one was expected}
    nan     freq_nan.txt    {*gives f_mhz = 'nan', not a positive number}
    blank   freq_blank.txt  {*gives f_mhz = '', not a positive number}
    missing freq_nosuch.txt {the freq run's log * is missing}
} {
    test osc-log-$name "a log like $file fails" -body {
        ::pauta::osc::SimulatedFrequency [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# Comparator timing
puts "osc: comparator timing table"

test osc-timing-1 {1.0 V lies halfway between the 0.9 V and 1.1 V rows} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_good.csv]]
    nearAll [::pauta::osc::timing $table tt 27 1.0] \
        {vcm_v 0.5 rate_v_per_us 1.0 ibias_na 25 delay_rise_ns 35 delay_fall_ns 32 hyst_mv 19 idd_ua 0.32}
} -result 1

test osc-timing-2 {0.9 V gives the 0.9 V row} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_good.csv]]
    nearAll [::pauta::osc::timing $table tt 27 0.9] \
        {vcm_v 0.45 rate_v_per_us 0.9 ibias_na 25 delay_rise_ns 40 delay_fall_ns 36 hyst_mv 20 idd_ua 0.3}
} -result 1

test osc-timing-3 {a temperature outside the table fails} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_good.csv]]
    ::pauta::osc::timing $table tt 85 1.0
} -returnCodes error -result {temperature 85.0 C is outside the comparator timing table at tt (27.0 C to 27.0 C)}

foreach {name vdd} {low 0.85 high 1.15} {
    test osc-timing-vdd-$name "VDD $vdd V outside the table fails" -body {
        set table [::pauta::osc::ReadTiming [file join $cases timing_good.csv]]
        ::pauta::osc::timing $table tt 27 $vdd
    } -returnCodes error -match glob -result "VDD $vdd V is outside the comparator timing table (0.9 V to 1.1 V)*"
}

foreach {name file message} {
    word    timing_word.csv   {*: garbled row 'tt,27,1.1,0.55,1.1,25,30,fast,18,0.34'}
    short   timing_short.csv  {*: garbled row 'tt,27,1.1,0.55,1.1,25,30,28,18'}
    header  timing_header.csv {*: header 'process,temp,vdd,vcm_v,rate_v_per_us,ibias_na,delay_ns,*' is not *}
    missing timing_nosuch.csv {comparator timing table * is missing*}
} {
    test osc-timing-$name "a table like $file fails" -body {
        ::pauta::osc::ReadTiming [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# Overdrive and delay of each decision
puts "osc: comparator decisions as overdrive and delay"

test osc-decision-1 {two rows give the hand values of overdrive and delay, and the delay at a third slope} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_decision.csv]]
    nearAll [::pauta::osc::decision $table tt 27 0.5e6] \
        {x_rise 0.024 t0_rise 40e-9 delay_rise 88e-9 x_fall 0 t0_fall 90e-9 delay_fall 90e-9}
} -result 1

test osc-decision-2 {each row's own slope gives back its delay, at both ends} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_decision.csv]]
    list [near [dict get [::pauta::osc::decision $table tt 27 0.4e6] delay_rise] 100e-9 1e-15] \
        [near [dict get [::pauta::osc::decision $table tt 27 0.6e6] delay_rise] 80e-9 1e-15]
} -result {1 1}

test osc-decision-3 {two rows at the same ramp rate fail} -body {
    ::pauta::osc::decision [::pauta::osc::ReadTiming [file join $cases timing_rates.csv]] tt 27 0.5e6
} -returnCodes error -result {the comparator timing table at tt, 27.0 C needs two different positive ramp rates}

test osc-decision-4 {a slope that is not positive fails} -body {
    ::pauta::osc::decision [::pauta::osc::ReadTiming [file join $cases timing_decision.csv]] tt 27 0
} -returnCodes error -result {decision: ramp slope '0' must be a positive number}

test osc-decision-5 {a temperature outside the table fails} -body {
    ::pauta::osc::decision [::pauta::osc::ReadTiming [file join $cases timing_decision.csv]] tt 85 0.5e6
} -returnCodes error -result {temperature 85.0 C is outside the comparator timing table at tt (27.0 C to 27.0 C)}

# Repeated rows, more supplies and other temperatures
puts "osc: timing tables with repeated rows, three supplies and other temperatures"

foreach {name file message} {
    1 timing_repeat.csv         {*: row 'tt,27,1.1,0.55,1.1,25,32,29,18,0.34' repeats process tt, 27 C, 1.1 V}
    2 timing_repeat_swapped.csv {*: row 'tt,27,1.1,0.55,1.1,25,30,28,18,0.34' repeats process tt, 27 C, 1.1 V}
} {
    test osc-timing-repeat-$name "a table like $file fails at its second row of the same key" -body {
        ::pauta::osc::ReadTiming [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test osc-timing-supply-1 {1.0 V gives the 1.0 V row, not the mean of 0.9 V and 1.1 V} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_three.csv]]
    nearAll [::pauta::osc::timing $table tt 27 1.0] \
        {vcm_v 0.6 rate_v_per_us 1.2 ibias_na 25 delay_rise_ns 30 delay_fall_ns 31 hyst_mv 17 idd_ua 0.36}
} -result 1

test osc-timing-supply-2 {0.95 V lies halfway between the 0.9 V and 1.0 V rows} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_three.csv]]
    nearAll [::pauta::osc::timing $table tt 27 0.95] \
        {vcm_v 0.525 rate_v_per_us 1.05 ibias_na 25 delay_rise_ns 35 delay_fall_ns 33.5 hyst_mv 18.5 idd_ua 0.33}
} -result 1

test osc-timing-supply-3 {1.05 V lies halfway between the 1.0 V and 1.1 V rows} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_three.csv]]
    nearAll [::pauta::osc::timing $table tt 27 1.05] \
        {vcm_v 0.575 rate_v_per_us 1.15 ibias_na 25 delay_rise_ns 32 delay_fall_ns 29.5 hyst_mv 17.5 idd_ua 0.35}
} -result 1

# Hand value: 56 C is (56 - 27) / (85 - 27) = 0.5 of the way from 27 C to 85 C, so
# delay_rise_ns at 0.9 V is 40 + 0.5 (30 - 40) = 35.
test osc-timing-temp-1 {56 C lies between the 27 C and 85 C rows, at the linear value} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_temps.csv]]
    set point [::pauta::osc::timing $table tt 56 0.9]
    set result [near [dict get $point delay_rise_ns] 35]
    dict for {name value} $point {
        set cold [dict get $table tt 27.0 0.9 $name]
        set hot [dict get $table tt 85.0 0.9 $name]
        lappend result [expr {$value > min($cold, $hot) && $value < max($cold, $hot)}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test osc-timing-temp-2 {27 C and 85 C give the stored rows} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_temps.csv]]
    list [expr {[::pauta::osc::TimingRows $table tt 27] eq [dict get $table tt 27.0]}] \
        [expr {[::pauta::osc::TimingRows $table tt 85] eq [dict get $table tt 85.0]}]
} -result {1 1}

foreach {name temp} {3 86 4 26} {
    test osc-timing-temp-$name "$temp C outside the table's 27 C to 85 C fails" -body {
        ::pauta::osc::timing [::pauta::osc::ReadTiming [file join $cases timing_temps.csv]] tt $temp 1.0
    } -returnCodes error \
        -result "temperature $temp.0 C is outside the comparator timing table at tt (27.0 C to 85.0 C)"
}

test osc-timing-temp-5 {a process without rows fails} -body {
    ::pauta::osc::timing [::pauta::osc::ReadTiming [file join $cases timing_temps.csv]] ss 56 1.0
} -returnCodes error -result {the comparator timing table has no rows at process ss}

test osc-timing-temp-6 {other supplies at the two temperatures around it fail} -body {
    ::pauta::osc::timing [::pauta::osc::ReadTiming [file join $cases timing_unmatched.csv]] tt 56 0.9
} -returnCodes error -result {the comparator timing table at tt holds other supplies at 27.0 C than at 85.0 C}

# Least-squares decisions
puts "osc: comparator decisions fitted over three supplies"

# Hand value: at 0.5 V/us, 1 / s = 2 us/V, so the rise takes 40 + 24 (2) = 88 ns and the
# fall 50 + 12 (2) = 74 ns.
test osc-decision-6 {three rows on a line give back its overdrive and delay} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_line.csv]]
    nearAll [::pauta::osc::decision $table tt 27 0.5e6] \
        {x_rise 0.024 t0_rise 40e-9 delay_rise 88e-9 x_fall 0.012 t0_fall 50e-9 delay_fall 74e-9}
} -result 1

# Hand value, with u = 1 / s in us/V and d in ns: u = 4, 2, 1 with mean 7/3, so
# sum (u - mean)^2 = (25 + 1 + 16) / 9 = 14/3. The rise delays 82, 54, 54 have mean 190/3
# and sum (u - mean) (d - mean) = (5 (56) + (-1) (-28) + (-4) (-28)) / 9 = 140/3, so
# X = 10 mV and t_0 = 190/3 - 10 (7/3) = 40 ns. The fall delays 81, 67, 67 have mean 215/3
# and the sum (5 (28) + (-1) (-14) + (-4) (-14)) / 9 = 70/3, so X = 5 mV and t_0 = 60 ns.
# At 0.5 V/us (u = 2) that is 60 ns and 70 ns, not the 1.0 V row's own 54 ns and 67 ns.
test osc-decision-7 {three rows off a line give the least-squares overdrive and delay} -body {
    set table [::pauta::osc::ReadTiming [file join $cases timing_scatter.csv]]
    nearAll [::pauta::osc::decision $table tt 27 0.5e6] \
        {x_rise 0.010 t0_rise 40e-9 delay_rise 60e-9 x_fall 0.005 t0_fall 60e-9 delay_fall 70e-9}
} -result 1

test osc-decision-8 {two rows whose ramp rates differ by 2e-7 of their value fail} -body {
    ::pauta::osc::decision [::pauta::osc::ReadTiming [file join $cases timing_close.csv]] tt 27 0.5e6
} -returnCodes error -result {the comparator timing table at tt, 27.0 C needs two different positive ramp rates}

# Corrected frequency
puts "osc: frequency with the resistor coefficients"

test osc-corrected-1 {equal predictions leave the simulated frequency} -body {
    near [::pauta::osc::Corrected 1.0234 0.9944 0.9944] 1.0234
} -result 1

# Hand value: simulated 1 MHz, plain prediction 1.05 MHz, and the coefficients lengthen the
# predicted period by 10 % to 1.1 / 1.05 us. Then 1 / f_tc = 1 + 1.1 / 1.05 - 1 / 1.05
# = 1.15 / 1.05 us, so f_tc = 1.05 / 1.15 = 0.91304 MHz.
test osc-corrected-2 {a 10 % longer predicted period lowers the simulated frequency by the same time} -body {
    set corrected [::pauta::osc::Corrected 1.0 1.05 [expr {1.05 / 1.1}]]
    list [near $corrected [expr {1.05 / 1.15}]] [expr {$corrected < 1.0}]
} -result {1 1}

test osc-corrected-3 {a shorter predicted period raises it} -body {
    expr {[::pauta::osc::Corrected 1.0 1.05 [expr {1.05 / 0.9}]] > 1.0}
} -result 1

# Design intent
puts "osc: design intent"

test osc-intent-1 {the project's design file loads with every setting} -body {
    set intent [::pauta::osc::intent [file join $root design pauta_osc.tcl]]
    set missing {}
    foreach name {target reference reference_current_na resistor nmos_diode copy_units discharge_units
            comparator_bias_na bias charge_switch discharge_switch set_switch set_diode reset_switch pulse
            logic buffer timing_capacitor} {
        if {![dict exists $intent $name]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

# Copies of the project's design file with one line changed
proc design {name pattern replacement} {
    set channel [open [file join $::root design pauta_osc.tcl]]
    set text [read $channel]
    close $channel
    regsub -line $pattern $text $replacement text
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

foreach {name pattern replacement message} {
    reference {^set reference .*$} {}                                      {*: 'reference' is not set}
    units     {^set reference .*$} {set reference {w 4 l 2}}                {*: reference has no units}
    tap       {^set resistor .*$}  {set resistor {segments 10 tap_segments 10}} {*: resistor tap_segments must be fewer than its segments}
} {
    test osc-intent-$name "a design file with '$replacement' fails" -body {
        ::pauta::osc::intent [design $name.tcl $pattern $replacement]
    } -returnCodes error -match glob -result $message
}

# Cell geometry
puts "osc: geometry from the cell netlists"

test osc-geometry-1 {the project's cells give the reference, the MIM and the resistor segments} -body {
    set geometry [::pauta::osc::geometry [file join $root cells]]
    set segments [dict get $geometry segments]
    list [dict exists $geometry reference] [dict exists $geometry mim w] [dict exists $geometry mim l] \
        [expr {[llength $segments] > 0}] [llength [lsearch -all -not -regexp $segments {^[0-9.]+$}]]
} -result {1 1 1 1 0}

test osc-geometry-2 {a cell folder without pauta_vref fails} -body {
    set folder [file join $scratch no_vref]
    file mkdir $folder
    foreach path [glob -directory [file join $root cells] *.spice] {
        if {[file tail $path] ne "pauta_vref.spice"} {
            file copy $path $folder
        }
    }
    ::pauta::osc::geometry $folder
} -returnCodes error -match glob -result {cell netlist */pauta_vref.spice is missing}

test osc-geometry-3 {a MIM with a width that is not a number fails} -body {
    set folder [file join $scratch garbled_cells]
    file mkdir $folder
    foreach path [glob -directory [file join $root cells] *.spice] {
        file copy $path $folder
    }
    set path [file join $folder pauta_osc.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -line {^(Xc vc vss sky130_fd_pr__cap_mim_m3_1) w=\S+} $text {\1 w=abc} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    ::pauta::osc::geometry $folder
} -returnCodes error -match glob -result {*pauta_osc.spice: cannot read size 'w=abc' in: Xc vc vss *}

# Command line
puts "osc: pauta predict at tt, 27 C, 1.0 V"

test osc-predict-1 {predict prints the error and the corrected frequency as numbers} -body {
    lassign [predict tt 27 1.0 -log [file join $cases freq_good.txt]] status output
    list $status [::pauta::spice::IsNumber [figure $output f_predicted_mhz]] \
        [::pauta::spice::IsNumber [figure $output predict_error_pct]] [::pauta::spice::IsNumber [figure $output f_tc_mhz]]
} -result {0 1 1 1}

test osc-predict-2 {a log at the predicted frequency gives an error near 0 %} -body {
    lassign [predict tt 27 1.0 -log [file join $cases freq_good.txt]] status output
    set log [file join $scratch freq_predicted.txt]
    set channel [open $log w]
    puts $channel "f_mhz = [figure $output f_predicted_mhz]"
    close $channel
    lassign [predict tt 27 1.0 -log $log] status output
    list $status [expr {[figure $output predict_error_pct] < 0.01}]
} -result {0 1}

test osc-predict-3 {a temperature above the tables fails} -body {
    lassign [predict tt 86 1.0 -log [file join $cases freq_good.txt]] status output message
    list $status [string match {pauta: *86*} $message]
} -result {1 1}

test osc-predict-4 {no SIGNOFF_PROCESS fails} -body {
    lassign [predict "" 27 1.0 -log [file join $cases freq_good.txt]] status output message
    list $status $message
} -result {1 {pauta: SIGNOFF_PROCESS is not set; pauta predict runs as the post step of the freq bench}}

test osc-predict-5 {a garbled log fails} -body {
    lassign [predict tt 27 1.0 -log [file join $cases freq_nan.txt]] status output message
    list $status [string match {pauta: *not a positive number} $message]
} -result {1 1}

# A charge mirror drawn at W 8 um, which no design file draws and the committed tables lack
proc wideCells {} {
    global root scratch
    set folder [file join $scratch wide_cells]
    file delete -force $folder
    file copy [file join $root cells] $folder
    set path [file join $folder pauta_iref.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regsub -all -line {^(Xmcp_[0-9]+ cp g vdd vdd sky130_fd_pr__pfet_01v8_lvt) w=4 } $text {\1 w=8 } text] != 4} {
        error "cells/pauta_iref.spice has no four units of mcp at W 4 um"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test osc-predict-spare-1 {outside a sign-off run a width without tables fails} -body {
    lassign [predict tt 27 1.0 -log [file join $cases freq_good.txt] -cells [wideCells]] status output message
    list $status [string match {pauta: no table of pfet_01v8_lvt at W 8 um in *; it holds W *} $message]
} -result {1 1}

test osc-predict-spare-2 {in a sign-off run a width without tables is built in the run's folder} -body {
    set run [file join $scratch spare_run]
    file delete -force $run
    file mkdir $run
    set env(SIGNOFF_DIR) $run
    try {
        lassign [predict tt 27 1.0 -log [file join $cases freq_good.txt] -cells [wideCells] -keep] status output message
    } finally {
        unset env(SIGNOFF_DIR)
    }
    puts "osc: [lindex [split $message \n] 0]"
    list $status [::pauta::spice::IsNumber [figure $output f_predicted_mhz]] \
        [file exists [file join $run tables pfet_01v8_lvt w8 tt_27.csv]] \
        [string match "*building pfet_01v8_lvt/w8/tt_27 in [file join $run tables]*" $message]
} -result {0 1 1 1}

test osc-predict-spare-3 {a width the kit has no model for is refused with the build's error} -body {
    set ::pauta::tables::spare [file join $scratch spare_refused]
    try {
        ::pauta::tables::lookup nfet_01v8_lvt tt 27 id_w -w 0.3 -l 1 -vds 0.4 -vgs 0.4
    } finally {
        set ::pauta::tables::spare ""
    }
} -returnCodes error -match glob -result "no table of nfet_01v8_lvt at W 0.3 um in *, and building it in [file join $scratch spare_refused] failed: *"

# Injection index against a hand value: 40 nA into 200 nA is m = 0.2
test osc-index-1 {m = I_i / I_c} -body {
    near [::pauta::osc::index 40e-9 200e-9] 0.2
} -result 1

test osc-index-2 {a zero or garbled I_c is refused} -body {
    list [catch {::pauta::osc::index 40e-9 0}] [catch {::pauta::osc::index 40e-9 abc}]
} -result {1 1}

# Counts are whole numbers and infinities are refused
test osc-count-1 {a resistor of 10.5 segments is refused} -body {
    ::pauta::osc::intent [design seg.tcl {^set resistor .*$} {set resistor {segments 10.5 tap_segments 4}}]
} -returnCodes error -match glob -result {*segments*}

test osc-count-2 {a reference of 2.5 units is refused} -body {
    ::pauta::osc::intent [design units.tcl {^set reference .*$} {set reference {w 4 l 2 units 2.5}}]
} -returnCodes error -match glob -result {*units*}

test osc-count-3 {an infinite charge current is refused} -body {
    ::pauta::osc::period 300e-15 0.3 20e-3 Inf 30e-9 25e-9
} -returnCodes error -match glob -result {period: *}

test osc-count-4 {an infinite capacitance is refused} -body {
    ::pauta::osc::period Inf 0.3 20e-3 150e-9 30e-9 25e-9
} -returnCodes error -match glob -result {period: *}

file delete -force $scratch
cleanupTests

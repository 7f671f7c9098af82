# Prediction between the tables' temperatures

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
set built [file join $here cases tables_56]
cd $root

set intent [::pauta::osc::intent design/pauta_osc.tcl]
set timing [::pauta::osc::ReadTables tables/pauta_cmp/timing.csv tables/pauta_pulse/timing.csv]
set geometry [::pauta::osc::geometry cells]

# Predict the frequency at tt, 1.0 V from the tables in FOLDER
proc predicted {temp {folder ""} {process tt}} {
    set saved $::pauta::tables::folder
    if {$folder ne ""} {
        set ::pauta::tables::folder $folder
    }
    try {
        return [dict get [::pauta::osc::model $::geometry $::timing $::intent $process $temp 1.0] f_mhz]
    } finally {
        set ::pauta::tables::folder $saved
    }
}

puts "predict_temp: the model between the tables' temperatures"

test predict-temp-1 {56 C lies between 27 C and 85 C} -body {
    set low [predicted 27]
    set middle [predicted 56]
    set high [predicted 85]
    puts [format "predict_temp: tt, 1.0 V: %.4f MHz at 27 C, %.4f MHz at 56 C, %.4f MHz at 85 C" $low $middle $high]
    expr {($low < $middle && $middle < $high) || ($low > $middle && $middle > $high)}
} -result 1

test predict-temp-2 {56 C from interpolated tables agrees within 1 % with tables built at 56 C} -body {
    set interpolated [predicted 56]
    set exact [predicted 56 $built]
    set error [expr {100.0 * ($interpolated - $exact) / $exact}]
    puts [format "predict_temp: tt, 56 C, 1.0 V: %.4f MHz interpolated, %.4f MHz from tables built at 56 C, %+.2f %%" \
        $interpolated $exact $error]
    expr {abs($error) <= 1.0}
} -result 1

test predict-temp-3 {the tables built at 56 C are the ones read, not the grid's} -body {
    set path [::pauta::tables::Path $built pfet_01v8_lvt tt 56 4]
    list [file exists $path] [::pauta::tables::TempWeights $built pfet_01v8_lvt tt 56 4]
} -result {1 {56 1.0}}

test predict-temp-4 {-21 C fails} -body {
    predicted -21
} -returnCodes error -match glob -result {*-21 C is outside the tables (-20 C to 85 C)*}

test predict-temp-5 {86 C fails} -body {
    predicted 86
} -returnCodes error -match glob -result {*86 C is outside the tables (-20 C to 85 C)*}

test predict-temp-6 {a corner without tables fails} -body {
    predicted 27 "" sf
} -returnCodes error -match glob -result {*no tables at process 'sf'*}

test predict-temp-7 {-20 C and 85 C, the ends, still predict} -body {
    list [expr {[predicted -20] > 0}] [expr {[predicted 85] > 0}]
} -result {1 1}

cleanupTests

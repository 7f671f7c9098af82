# Dead time of the prediction against the comparator's bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
cd $root

# Rows of the committed timing table at tt, 27 C
proc tableRows {} {
    set rows [dict create]
    foreach line [::pauta::spice::ReadLines tables/pauta_cmp/timing.csv] {
        set fields [split $line ,]
        if {[lrange $fields 0 1] eq {tt 27}} {
            dict set rows [lindex $fields 2] $fields
        }
    }
    return $rows
}

# Run the comparator's bench once at the table's conditions
puts "osc_timing: comparator bench at tt, 27 C, on its schematic"
set rows [tableRows]
set conditions [dict create]
foreach vdd {0.9 1.1} {
    lassign [dict get $rows $vdd] process temp supply vcm rate bias
    dict set conditions $vdd [list $vcm $rate [expr {$bias * 1e-9}]]
}
set benchRows [::pauta::osc::RunComparator tt 27 cells/pauta_cmp.spice benches/cmp.sp $conditions]

test osc-timing-1 {the table's delays are what the comparator's bench prints at the same corner} -body {
    set result {}
    foreach line $benchRows {
        set fields [split $line ,]
        set table [dict get $rows [lindex $fields 2]]
        foreach index {6 7} {
            lappend result [expr {abs([lindex $fields $index] - [lindex $table $index]) <= 0.01 * [lindex $table $index]}]
        }
    }
    set result
} -result {1 1 1 1}

test osc-timing-2 {the prediction's dead time at 0.9 V is the mean of the bench's two delays} -body {
    set fields [split [lindex $benchRows 0] ,]
    set bench [expr {([lindex $fields 6] + [lindex $fields 7]) / 2.0 * 1e-9}]
    set tables [::pauta::osc::ReadTables tables/pauta_cmp/timing.csv tables/pauta_pulse/timing.csv]
    set point [::pauta::osc::model [::pauta::osc::geometry cells] $tables \
        [::pauta::osc::intent design/pauta_osc.tcl] tt 27 0.9]
    expr {abs([dict get $point t_d] - $bench) <= 0.01 * $bench}
} -result 1

test osc-timing-3 {a dead time from the rising delay alone is told apart} -body {
    set fields [split [lindex $benchRows 0] ,]
    set rising [expr {[lindex $fields 6] * 1e-9}]
    set falling [expr {[lindex $fields 7] * 1e-9}]
    set tables [::pauta::osc::ReadTables tables/pauta_cmp/timing.csv tables/pauta_pulse/timing.csv]
    set point [::pauta::osc::model [::pauta::osc::geometry cells] $tables \
        [::pauta::osc::intent design/pauta_osc.tcl] tt 27 0.9]
    expr {abs($rising - $falling) > 0.02 * $rising && abs([dict get $point t_d] - $rising) > 0.005 * $rising}
} -result 1

cleanupTests

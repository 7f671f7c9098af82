# Phase map and lock edges

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
cd $root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-phasemap-test-[pid]]
file delete -force $scratch
file mkdir $scratch

set intent [::pauta::osc::intent design/pauta_osc.tcl]
set timing [::pauta::osc::ReadTables tables/pauta_cmp/timing.csv tables/pauta_pulse/timing.csv]
set geometry [::pauta::osc::geometry cells]

# The thesis's oscillator: 100 fC a ramp at 100 nA, so T_n is 2 us
set symmetric [::pauta::phasemap::symmetric 1e-13 1e-7]

# First-order lock edge of thesis equation 4.18, as a detuning
proc firstOrder {m} {
    return [expr {2.0 * $m / acos(-1.0)}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Edges at tt, 27 C, 1.0 V from the sizing model of the committed cells
proc modelEdges {indices} {
    return [dict get [::pauta::phasemap::lockrange $::geometry $::timing $::intent tt 27 1.0 $indices] edges]
}

# Run a copy of the library with PATCH applied and print the symmetric edges at M
proc patchedEdges {patch m} {
    global root scratch
    set copy [file join $scratch patched]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root lib] $copy
    exec patch -s -d $copy -p1 -i [file join $root $patch]
    set script [file join $scratch patched.tcl]
    set lines [list [list source [file join $copy lib pauta main.tcl]] \
        "puts \[::pauta::phasemap::edges \[::pauta::phasemap::symmetric 1e-13 1e-7\] $m\]"]
    ::pauta::files::write $script [join $lines \n]\n
    return [exec [info nameofexecutable] $script]
}

puts "phasemap: the thesis's oscillator against equation 4.18"

test phasemap-418-1 {with equal halves and no dead time the edges at m = 0.01 are 2 m / pi within 1 %} -body {
    lassign [::pauta::phasemap::edges $symmetric 0.01] low high
    puts [format "phasemap: m = 0.01: %+.5f %% and %+.5f %% against +-%.5f %%" [expr {100 * $low}] [expr {100 * $high}] [expr {100 * [firstOrder 0.01]}]]
    list [near [expr {-$low}] [firstOrder 0.01] 0.01] [near $high [firstOrder 0.01] 0.01]
} -result {1 1}

test phasemap-418-2 {at m = 0.1 and 0.2 the exact map of equal halves still gives 2 m / pi} -body {
    set result {}
    foreach m {0.1 0.2} {
        lassign [::pauta::phasemap::edges $symmetric $m] low high
        puts [format "phasemap: m = %s: %+.4f %% and %+.4f %% against +-%.4f %%" $m [expr {100 * $low}] [expr {100 * $high}] [expr {100 * [firstOrder $m]}]]
        lappend result [near [expr {-$low}] [firstOrder $m] 0.01] [near $high [firstOrder $m] 0.01]
    }
    set result
} -result {1 1 1 1}

test phasemap-period-1 {the free-running period of the halves is the sizing model's} -body {
    set point [::pauta::osc::model $geometry $timing $intent tt 27 1.0]
    near [::pauta::phasemap::period [::pauta::phasemap::halves $point]] [dict get $point period_s] 1e-9
} -result 1

test phasemap-locks-1 {just inside the symmetric edge locks, just outside does not, on both sides} -body {
    set natural [expr {1.0 / [::pauta::phasemap::period $symmetric]}]
    set edge [firstOrder 0.1]
    lmap scale {0.99 1.01 -0.99 -1.01} {
        ::pauta::phasemap::locks $symmetric 0.1 [expr {$natural * (1.0 + $scale * $edge)}]
    }
} -result {1 0 1 0}

puts "phasemap: the oscillator's halves at tt, 27 C, 1.0 V"

test phasemap-scale-1 {the edges at m = 0.02 are twice those at m = 0.01 within 2 %} -body {
    set edges [modelEdges {0.01 0.02}]
    lassign [dict get $edges 0.01] low1 high1
    lassign [dict get $edges 0.02] low2 high2
    puts [format "phasemap: m = 0.01: %+.4f %% / %+.4f %%, m = 0.02: %+.4f %% / %+.4f %%" \
        [expr {100 * $low1}] [expr {100 * $high1}] [expr {100 * $low2}] [expr {100 * $high2}]]
    list [near [expr {$low2 / $low1}] 2.0 0.02] [near [expr {$high2 / $high1}] 2.0 0.02] \
        [expr {$low1 < 0 && $high1 > 0}]
} -result {1 1 1}

test phasemap-dead-1 {the dead time, in which the injection moves nothing, narrows the range below 2 m / pi} -body {
    lassign [dict get [modelEdges 0.1] 0.1] low high
    list [expr {-$low < [firstOrder 0.1]}] [expr {$high < [firstOrder 0.1]}] [expr {-$low > 0.5 * [firstOrder 0.1]}]
} -result {1 1 1}

puts "phasemap: the planted sign fault in one half period"

test phasemap-fault-1 {the injection's sign flipped in the charging half alone moves the edges} -body {
    set faulted [patchedEdges tests/faults/phasemap_sign_half.patch 0.1]
    lassign [::pauta::phasemap::edges $symmetric 0.1] low high
    puts "phasemap: faulted edges $faulted against $low $high"
    lassign $faulted faultLow faultHigh
    list [expr {abs($faultLow - $low) > 0.5 * abs($low)}] [expr {abs($faultHigh - $high) > 0.5 * abs($high)}]
} -result {1 1}

puts "phasemap: missing and garbled inputs"

test phasemap-input-1 {a point of the model without a dead time fails with its name} -body {
    set point [::pauta::osc::model $geometry $timing $intent tt 27 1.0]
    ::pauta::phasemap::halves [dict remove $point t_pr]
} -returnCodes error -match glob -result {*no number for t_pr*}

test phasemap-input-2 {a half period without current fails} -body {
    ::pauta::phasemap::period [::pauta::phasemap::symmetric 1e-13 0]
} -returnCodes error -match glob -result {*positive charge and current*}

test phasemap-input-3 {an injection as large as the half period's current fails} -body {
    ::pauta::phasemap::edges $symmetric 1.0
} -returnCodes error -match glob -result {*not below the half period's current*}

test phasemap-input-4 {an index that is not a positive number fails} -body {
    ::pauta::phasemap::edges $symmetric abc
} -returnCodes error -match glob -result {*injection index 'abc'*}

test phasemap-input-5 {a cells folder without the oscillator's cells fails} -body {
    exec [info nameofexecutable] bin/pauta lockrange -cells [file join $scratch nocells] -o [file join $scratch a.csv]
} -returnCodes error -match glob -result {*nocells*}

test phasemap-input-6 {a missing timing table fails with its path} -body {
    exec [info nameofexecutable] bin/pauta lockrange -timing [file join $scratch none.csv] -o [file join $scratch b.csv]
} -returnCodes error -match glob -result {*none.csv is missing*}

test phasemap-input-7 {a corner without tables fails} -body {
    ::pauta::phasemap::lockrange $geometry $timing $intent sf 27 1.0 0.1
} -returnCodes error -match glob -result {*sf*}

test phasemap-input-8 {a garbled timing table fails with its row} -body {
    set garbled [file join $scratch garbled.csv]
    set lines [split [string trimright [::pauta::files::read tables/pauta_cmp/timing.csv "no timing table"] \n] \n]
    ::pauta::files::write $garbled [join [list {*}[lrange $lines 0 end-1] "tt,27,1.0,0.2,x"] \n]\n
    ::pauta::osc::ReadTables $garbled tables/pauta_pulse/timing.csv
} -returnCodes error -match glob -result {*garbled row*}

puts "phasemap: the table that pauta lockrange writes"

test phasemap-table-1 {the table names its generator first and holds two indices at each corner} -body {
    set path [file join $scratch lockrange.csv]
    exec [info nameofexecutable] bin/pauta lockrange -o $path
    set lines [split [string trimright [::pauta::files::read $path "no table"] \n] \n]
    list [string match "# pauta_osc lock edges: generated by pauta lockrange*" [lindex $lines 0]] \
        [lindex $lines 2] [llength $lines] [lmap line [lrange $lines 3 end] {join [lreplace [lrange [split $line ,] 0 4] 3 3] ,}]
} -result {1 process,temp,vdd,f_n_mhz,m,low_pct,high_pct 9 {tt,27,1.0,0.1 tt,27,1.0,0.2 ss,27,1.0,0.1 ss,27,1.0,0.2 ff,27,1.0,0.1 ff,27,1.0,0.2}}

puts "phasemap: the plot and its transient edges"

# Write bench lockedge logs of CORNER -> text under a fresh folder
proc lockedgeLogs {name logs} {
    set folder [file join $::scratch $name]
    dict for {corner text} $logs {
        file mkdir [file join $folder $corner]
        ::pauta::files::write [file join $folder $corner command.log] $text
    }
    return $folder
}

test phasemap-plot-1 {the transient edges are read from each corner's log} -body {
    set folder [lockedgeLogs logs1 {tt "m010_low_pct = 3.1\ntransient_m010_low_pct = -6.1\ntransient_m020_high_pct = 10.9\n" ss "transient_m010_high_pct = 5.5\n"}]
    ::pauta::phasemap::TransientEdges $folder
} -result {ss {m010_high 5.5} tt {m010_low -6.1 m020_high 10.9}}

test phasemap-plot-2 {a folder without lockedge logs fails} -body {
    ::pauta::phasemap::TransientEdges [file join $scratch nologs]
} -returnCodes error -match glob -result {*no bench lockedge log*}

test phasemap-plot-3 {a transient edge that is not a number fails with its log} -body {
    ::pauta::phasemap::TransientEdges [lockedgeLogs logs3 {tt "transient_m010_low_pct = nan\n"}]
} -returnCodes error -match glob -result {*logs3/tt/command.log*nan*}

test phasemap-plot-4 {a transient point lands at its m and edge in the plot} -body {
    set curves [dict create tt {0.05 {-0.03 0.03} 0.3 {-0.18 0.17}}]
    set svg [::pauta::phasemap::Plot $curves {tt {m020_low -10.0}} folder]
    list [string match "<!-- pauta_osc lock edges against m: generated by pauta lockrange*" $svg] \
        [regexp [format {<circle cx="%.1f" cy="%.1f"} [::pauta::phasemap::X 0.2] [::pauta::phasemap::Y -10.0]] $svg] \
        [expr {[::pauta::phasemap::Y -10.0] > [::pauta::phasemap::Y 10.0]}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests

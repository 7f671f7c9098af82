# Counts study tests

package require tcltest
namespace import ::tcltest::*
set workspace [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] study-counts-test-[pid]]
file mkdir $workspace
configure -verbose {start pass error} -tmpdir $workspace {*}$argv

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project design study counts run.tcl]
set ::pauta::spice::root [file join $workspace runs]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Stand-in edges: five periods of 1 us, each drawing 1 pC, then five of 0.5 us drawing 1 pC
set steady [dict create first 2e-6 periods {1e-6 1e-6 1e-6 1e-6 1e-6 5e-7 5e-7 5e-7 5e-7 5e-7} \
    charges {-1e-12 -1e-12 -1e-12 -1e-12 -1e-12 -1e-12 -1e-12 -1e-12 -1e-12 -1e-12}]

puts "counts: windows on stand-in edges"

test counts-window-1 {a window gives the frequency and current of its periods} -body {
    set low [::counts::window $steady 1 5]
    set high [::counts::window $steady 6 5]
    set across [::counts::window $steady 4 4]
    list [near [dict get $low f_mhz] 1.0] [near [dict get $low idd_ua] 1.0] [near [dict get $high f_mhz] 2.0] \
        [near [dict get $high idd_ua] 2.0] [near [dict get $across f_mhz] [expr {4.0 / 3.0}]]
} -result {1 1 1 1 1}

test counts-window-2 {the last edge of the data closes a window, one more fails} -body {
    list [near [dict get [::counts::window $steady 10 1] f_mhz] 2.0] \
        [catch {::counts::window $steady 10 2} message] $message
} -result {1 1 {a window of 2 periods after 10 needs edge 12; the data ends at edge 11}}

foreach {name data settle length message} [list \
    missing   [dict remove $steady charges]                          1 2 {the edge data has no charges} \
    unequal   [dict replace $steady charges {-1e-12}]                1 2 {the edge data holds 10 periods and 1 charges} \
    zero      [dict replace $steady periods [lreplace [dict get $steady periods] 1 1 0]]     1 2 {period '0' of the edge data is not a positive number} \
    text      [dict replace $steady periods [lreplace [dict get $steady periods] 1 1 1e-6x]] 1 2 {period '1e-6x' of the edge data is not a positive number} \
    nan       [dict replace $steady charges [lreplace [dict get $steady charges] 1 1 nan]]   1 2 {charge 'nan' of the edge data is not a number} \
    settle    $steady                                                0 2 {a window needs at least one settling and one measured period, not 0 and 2} \
] {
    test counts-window-bad-$name "garbled edge data or a bad window fails: $name" -body {
        ::counts::window $data $settle $length
    } -returnCodes error -result $message
}

puts "counts: the choice of a window"

# Two points whose errors differ, so that the worst of them decides in either order
proc errorsOf {values} {
    set errors [dict create]
    foreach {window value} $values {
        dict set errors $window f_mhz $value
    }
    return $errors
}

test counts-choose-1 {the shortest window under the bound at every point is chosen, in both orders} -body {
    set a [errorsOf {{2 4} 0.01 {3 4} 0.01 {2 8} 0.001}]
    set b [errorsOf {{2 4} -0.0251 {3 4} 0.0249 {2 8} 0.001}]
    list [::counts::choose [list a $a b $b] f_mhz 0.025] [::counts::choose [list b $b a $a] f_mhz 0.025]
} -result {{3 4} {3 4}}

test counts-choose-2 {of two windows of as many edges the one with fewer settling periods wins} -body {
    set a [errorsOf {{4 4} 0.001 {3 5} 0.001 {5 3} 0.001}]
    list [::counts::choose [list a $a] f_mhz 0.025]
} -result {{3 5}}

test counts-choose-3 {a bound that no window meets fails} -body {
    ::counts::choose [list a [errorsOf {{2 4} 0.03}]] f_mhz 0.025
} -returnCodes error -result {no window keeps the error of f_mhz under 0.025 % at every point}

test counts-choose-4 {a point without the window's error fails} -body {
    ::counts::choose [list a [errorsOf {{2 4} 0.01}] b [errorsOf {{3 4} 0.01}]] f_mhz 0.025
} -returnCodes error -result {point b has no error of f_mhz for 2 settling and 4 measured periods}

test counts-choose-5 {no point fails} -body {
    ::counts::choose {} f_mhz 0.025
} -returnCodes error -result {no point to choose a window of f_mhz from}

test counts-errors-1 {errors are taken against the long mean in percent} -body {
    set data [dict create first 2e-6 periods [lrepeat 70 1e-6] charges [lrepeat 70 -1e-12]]
    dict set data periods [lreplace [dict get $data periods] 0 0 0.5e-6]
    set errors [::counts::errors $data]
    list [near [dict get $errors {1 4} f_mhz] [expr {100.0 * (4 / 3.5 - 1)}]] \
        [near [dict get $errors {1 4} idd_ua] [expr {100.0 * (4 / 3.5 - 1)}]] [expr {abs([dict get $errors {2 4} f_mhz]) < 1e-9}]
} -result {1 1 1}

# The counts of benches freq and current on the oscillator at ss, -20 C, 0.9 V, the latest start
# of the three points that the study runs
proc counts {bench} {
    set text [::pauta::files::read [file join $::project benches $bench.sp] "bench $bench is missing"]
    if {![regexp -line {^\.param settle=(\d+) periods=(\d+)$} $text -> settle periods]} {
        error "bench $bench has no .param settle and periods line"
    }
    return [list $settle $periods]
}

test counts-benches-1 {the counts of benches freq and current hold their errors at ss, -20 C, 0.9 V} -body {
    puts "counts: edge deck at ss, -20 C, 0.9 V"
    set errors [::counts::errors [::counts::measure ss -20 0.9 [file join $workspace ss_m20_0v9]]]
    set freq [dict get $errors [counts freq] f_mhz]
    set current [dict get $errors [counts current] idd_ua]
    puts [format "counts: bench freq %s off by %.4f %%, bench current %s off by %.4f %%" \
        [counts freq] $freq [counts current] $current]
    list [expr {abs($freq) < 0.05}] [expr {abs($current) < 0.5}]
} -result {1 1}

file delete -force $workspace
cleanupTests

# Layout tests: pairs, nests and blocks

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Pairs
puts "layout place: pairs"
test layout-pairs-1 {equal devices on one source other than a rail pair up, in design order} -body {
    set design [loadText pair $pairText]
    ::pauta::layout::pairs $design [::pauta::layout::routes $design]
} -result {{min1 min2} {msa msb}}

test layout-pairs-width {devices that differ in width do not pair, in either order} -body {
    set results {}
    foreach widths {{4 4.01} {4.01 4}} {
        lassign $widths first second
        set text "cell w {vdd vss x y}\n"
        append text "device m1 pfet_01v8_lvt {x x s vdd} -w $first -l 0.35\n"
        append text "device m2 pfet_01v8_lvt {y y s vdd} -w $second -l 0.35\n"
        append text "device m3 pfet_01v8_lvt {s s vdd vdd} -w 1 -l 1\n"
        append text "device m4 nfet_01v8_lvt {x y vss vss} -w 1 -l 1\n"
        append text "device m5 nfet_01v8_lvt {y x vss vss} -w 1 -l 1\n"
        set design [loadText width $text]
        lappend results [::pauta::layout::pairs $design [::pauta::layout::routes $design]]
    }
    set results
} -result {{} {}}

# Nests and blocks
puts "layout place: nests and blocks"
test layout-nests-1 {the hysteresis pair wraps the wider input pair when both sides share local nets} -body {
    set design [::pauta::design::load [file join $cases local_cmp.tcl]]
    set routes [::pauta::layout::routes $design]
    set pairs [::pauta::layout::pairs $design $routes]
    set widths {min1 900 min2 900 msa 300 msb 300}
    list $pairs [::pauta::layout::nests $design $routes $pairs {a b} $widths] \
        [::pauta::layout::nests $design $routes $pairs {a} $widths] \
        [::pauta::layout::nests $design $routes $pairs {} $widths]
} -result {{{min1 min2} {msa msb}} {{{msa msb} {min1 min2}}} {} {}}

test layout-block-states {the groups of a block turn apart, so their counts multiply} -body {
    set items [list [dict create variants {v v v v}] [dict create variants {w w w w w w}]]
    list [::pauta::layout::BlockStates $items {{0 0 0} {1 1 1}}] [::pauta::layout::BlockStates $items {{0 0} {1 1}}]
} -result {{24 {0 4 1 6}} {4 {0 4}}}

# Clusters
puts "layout place: clusters"
test layout-clump-1 {two blocks that want one place share it, keeping their order} -body {
    ::pauta::layout::clump {{100 50 x x} {100 50 x x}} 0 1000
} -result {40 160}

test layout-clump-edge {a block that wants to start left of the row starts at its edge} -body {
    ::pauta::layout::clump {{-30 50 x x} {500 50 x x}} 0 1000
} -result {0 500}

test layout-clump-right {a block that wants to end right of the row ends at its edge} -body {
    ::pauta::layout::clump {{980 50 x x}} 0 1000
} -result 950

file delete -force $scratch
cleanupTests

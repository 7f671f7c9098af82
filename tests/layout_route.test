# Layout tests: via runs

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Runs
puts "layout route: runs"
test layout-runs-1 {vias of one net join up to the reach and split just past it} -body {
    list [::pauta::layout::runs {{0 5 a 0} {260 5 a 1}} 260] [::pauta::layout::runs {{0 5 a 0} {261 5 a 1}} 260]
} -result {{{{0 5 a 0} {260 5 a 1}}} {{{0 5 a 0}} {{261 5 a 1}}}}

test layout-runs-between {a via of another net between two of one net keeps them apart} -body {
    llength [::pauta::layout::runs {{200 5 a 2} {0 5 a 0} {100 5 b 1}} 260]
} -result 3

test layout-runs-free {only another net's via splits a run of a free net, however far apart} -body {
    list [llength [::pauta::layout::runs {{0 5 a 0} {400 5 a 1}} 260 a]] \
        [llength [::pauta::layout::runs {{0 5 a 0} {400 5 a 1}} 260]] \
        [llength [::pauta::layout::runs {{0 5 a 0} {200 5 b 2} {400 5 a 1}} 260 a]]
} -result {1 2 3}

file delete -force $scratch
cleanupTests

# Layout tests: local nets

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Reach and crossing
puts "layout local: reach and crossing"
test layout-local-reach {a local net's runs, ends and free stretch in one row} -body {
    list [::pauta::layout::LocalReach {{100 a} {200 x} {300 x} {400 b} {500 x}} x 84] \
        [::pauta::layout::LocalReach {{200 x} {300 y}} x 84] [::pauta::layout::LocalReach {{200 y}} x 84]
} -result {{2 200 500 184 {}} {1 200 200 {} 216} {0 {} {} {} {}}}

test layout-local-crossing-x {the crossing sits in the middle of where both rows overlap, inside both free stretches} -body {
    list [::pauta::layout::Crossing {1 200 300 184 400} {1 350 500 250 600}] \
        [::pauta::layout::Crossing {1 100 150 {} 200} {1 400 450 300 {}}] \
        [::pauta::layout::Crossing {1 100 150 {} {}} {1 400 450 {} {}}]
} -result {{0 325} {100 300} {0 275}}

# Wiring
puts "layout local: wiring"
test layout-local-meet {two local nets that would wire into one gap of a row: the second goes to the channel} -body {
    ::pauta::layout::localWiring {n {{100 a} {500 b}} p {{200 b} {400 a}}} {a b} 84
} -result {{a 284} {{b meet {n a 52}}}}

test layout-local-split-runs {another net's terminal splits a local net's run in its row} -body {
    ::pauta::layout::localWiring {n {{100 a} {200 b} {300 a}} p {}} {a} 84
} -result {{} {{a split {n 2}}}}

file delete -force $scratch
cleanupTests

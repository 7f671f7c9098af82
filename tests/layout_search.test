# Layout tests: placement search

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Stubs that meet
puts "layout search: stubs that meet"
test layout-conflicts-1 {stubs of different nets meet one unit inside the reach and pass at the reach} -body {
    list [::pauta::layout::Conflicts {{100 a}} {{183 b}} 84] [::pauta::layout::Conflicts {{100 a}} {{184 b}} 84] \
        [::pauta::layout::Conflicts {{183 a}} {{100 b}} 84] [::pauta::layout::Conflicts {{100 a}} {{150 a}} 84]
} -result {1 0 1 0}

file delete -force $scratch
cleanupTests

# Layout tests: guard rings

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Sides
puts "layout ring: sides"
test layout-ring-1 {four sides of a ring close} -body {
    set sides [::pauta::layout::ringSides 0 0 1000 400 88]
    list [lindex $sides 0] [lindex $sides 3] [::pauta::layout::ringClosed $sides]
} -result {{-44 -44 1044 44} {-44 -44 44 444} 1}

test layout-ring-gap {a side pulled 1 unit away leaves the ring open} -body {
    set sides [::pauta::layout::ringSides 0 0 1000 400 88]
    lset sides 1 {1045 -44 1132 444}
    ::pauta::layout::ringClosed $sides
} -result 0

test layout-ring-touch {sides that only touch at an edge do not close the ring} -body {
    set sides [::pauta::layout::ringSides 0 0 1000 400 88]
    lset sides 1 {1044 -44 1132 444}
    ::pauta::layout::ringClosed $sides
} -result 0

test layout-ring-three {three sides are no ring} -body {
    ::pauta::layout::ringClosed [lrange [::pauta::layout::ringSides 0 0 1000 400 88] 0 2]
} -result 0

test layout-ring-empty {a ring with no inside fails} -body {
    ::pauta::layout::ringSides 0 0 0 400 88
} -returnCodes error -result {ring 0 0 0 400 of width 88 is empty}

file delete -force $scratch
cleanupTests

# Layout tests: shapes of generated devices

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Boxes
puts "layout geometry: boxes"
test layout-bound-1 {the bounding box is the same in both orders} -body {
    list [::pauta::layout::bound {0 5 10 20} {-3 7 4 30}] [::pauta::layout::bound {-3 7 4 30} {0 5 10 20}]
} -result {{-3 5 10 30} {-3 5 10 30}}

test layout-merge-1 {touching boxes merge and apart ones stay, sorted by x} -body {
    ::pauta::layout::merge {{50 0 60 10} {0 0 10 10} {10 5 20 30} {61 0 70 10}}
} -result {{0 0 20 30} {50 0 60 10} {61 0 70 10}}

# Gate columns and fingers
puts "layout geometry: gate columns and fingers"
test layout-gate-1 {a wide finger takes the gate via over a middle finger, mirrored on the right} -body {
    set strips {{-10 0 10 100} {190 0 210 100} {390 0 410 100} {590 0 610 100} {790 0 810 100}}
    list [::pauta::layout::gateColumn $strips left] [::pauta::layout::gateColumn $strips right]
} -result {300 500}

test layout-gate-2 {a finger one unit too narrow takes the gate via beside the outer strip} -body {
    set strips {{-10 0 10 100} {157 0 177 100}}
    list [::pauta::layout::gateColumn $strips left] [::pauta::layout::gateColumn $strips right]
} -result {-100 267}

test layout-gate-3 {a finger just wide enough takes the gate via over it} -body {
    ::pauta::layout::gateColumn {{-10 0 10 100} {158 0 178 100}} left
} -result 84

test layout-fingers-1 {a gate just under the limit is split into single-finger instances} -body {
    list [::pauta::layout::fingers {l 0.259 units 3}] [::pauta::layout::fingers {l 0.26 units 3}]
} -result {1 3}

# Magic files
puts "layout geometry: Magic files"
test layout-mag-1 {a cell without magscale is read in lambda, two internal units each} -body {
    set path [writeText plain.mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 5\n<< checkpaint >>\nrect -99 -99 99 99\n"]
    dict get [::pauta::layout::readMag $path] layers
} -result {metal1 {{0 0 20 10}}}

test layout-mag-2 {magscale 1 2 is read as it stands} -body {
    set path [writeText scaled.mag "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 5\n"]
    dict get [::pauta::layout::readMag $path] layers
} -result {metal1 {{0 0 10 5}}}

test layout-mag-garbled {a file that is no Magic cell fails} -body {
    ::pauta::layout::readMag [writeText garbled.mag "<< metal1 >>\nrect 0 0 10 5\n"]
} -returnCodes error -match glob -result {*garbled.mag is not a Magic cell}

test layout-mag-missing {a missing cell file fails} -body {
    ::pauta::layout::readMag [file join $scratch nosuch.mag]
} -returnCodes error -match glob -result {cell file *nosuch.mag is missing}

# Devices and their variants
puts "layout geometry: devices and their variants"
# Device geometry as the generator draws it: strips over the diffusion, gate pads beyond it
set device {
    ndiff {{-100 -200 100 200}}
    metal1 {{-95 -190 -50 190} {50 -190 95 190} {-40 220 40 260}}
}

test layout-device-1 {one finger gives two strips and a gate pad above them} -body {
    ::pauta::layout::deviceGeometry [dict create layers $device] 1
} -result {box {-100 -200 100 260} strips {{-95 -190 -50 190} {50 -190 95 190}} gate {-40 220 40 260}}

test layout-device-both-sides {gate pads above and below the diffusion fail} -body {
    set layers $device
    dict set layers metal1 {{-95 -190 -50 190} {50 -190 95 190} {-40 220 40 260} {110 -260 190 -220}}
    dict set layers ndiff {{-100 -200 200 200}}
    dict lappend layers metal1 {195 -190 240 190}
    ::pauta::layout::deviceGeometry [dict create layers $layers] 2
} -returnCodes error -result {generated device has gate contacts on both sides of its diffusion}

test layout-device-count {a strip count that does not fit the fingers fails} -body {
    ::pauta::layout::deviceGeometry [dict create layers $device] 2
} -returnCodes error -match glob -result {generated device with 2 fingers has 2 diffusion strips and 1 gate pads*}

test layout-variants-mirror {each way to connect a device mirrors back to itself, and swap moves the drain} -body {
    set geometry [::pauta::layout::deviceGeometry [dict create layers $device] 1]
    set ways [::pauta::layout::variants $geometry {d g s b} "" n {}]
    list [llength $ways] [lmap way $ways {dict get [lindex $ways [dict get $way mirror]] mirror}] \
        [dict get [lindex $ways 0] nets] [dict get [lindex $ways end] nets]
} -result {4 {0 1 2 3} {d s} {s d}}

test layout-variants-outer {a net sent beyond the row has its via at the far end of its strip} -body {
    set geometry [::pauta::layout::deviceGeometry [dict create layers $device] 1]
    set way [lindex [::pauta::layout::variants $geometry {d g s b} "" n s] 0]
    list [dict get $way terminals] [lrange [dict get $way vias] 0 1]
} -result {{d -73 g -173} {{d -73 158} {s 72 -158}}}

file delete -force $scratch
cleanupTests

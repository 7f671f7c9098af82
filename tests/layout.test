# Layout generator tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta design.tcl]
source [file join $root lib pauta layout.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-layout-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Write a text file in the scratch folder and return its path
proc writeText {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Load a design given as text
proc loadText {name text} {
    ::pauta::design::load [writeText $name.tcl $text]
}

# Build a design dict directly, for models that the design reader refuses
proc designOf {ports devices} {
    set table [dict create]
    foreach {name model pins} $devices {
        dict set table $name [dict create model $model pins $pins units 1 w 1.0 l 0.5]
    }
    dict create name test ports $ports devices $table values {}
}

set inverter "cell inv {vdd vss in out}\n"
append inverter "device mn nfet_01v8_lvt {out in vss vss} -w 1 -l 0.5\n"
append inverter "device mp pfet_01v8_lvt {out in vdd vdd} -w 1 -l 0.5\n"

# Routes
test layout-routes-1 {an inverter routes in and out through the channel and ties nothing} -body {
    set routes [::pauta::layout::routes [loadText inverter $inverter]]
    list [dict get $routes rings] [dict get $routes nets in] [dict get $routes nets out tie] \
        [dict get $routes nets vss]
} -result {{n vss p vdd} {n {{mn g}} p {{mp g}} tie {}} {} {n {} p {} tie {}}}

test layout-routes-2 {a gate on a rail is tied to that rail's ring} -body {
    set design [designOf {vdd vss out} {
        mn nfet_01v8_lvt {out vdd vss vss}
        mp pfet_01v8_lvt {out vss vdd vdd}
    }]
    set routes [::pauta::layout::routes $design]
    list [dict get $routes nets vdd] [dict get $routes nets vss tie]
} -result {{n {{mn g}} p {} tie p} n}

test layout-routes-unknown {a model without a generator fails and names the device} -body {
    ::pauta::layout::routes [designOf {vdd vss a} {m1 nfet_nokit {a a vss vss} m2 nfet_01v8_lvt {a a vss vss}}]
} -returnCodes error -match glob -result {device m1: model nfet_nokit has no layout generator (supported: *)}

test layout-routes-float {a net with one terminal fails} -body {
    ::pauta::layout::routes [loadText float "cell f {vdd vss in}\ndevice m1 nfet_01v8_lvt {x in vss vss} -w 1 -l 0.5\ndevice m2 pfet_01v8_lvt {vss in vdd vdd} -w 1 -l 0.5\n"]
} -returnCodes error -result {net x reaches only m1.d, so it would float}

test layout-routes-port {a port with one terminal is kept} -body {
    dict get [::pauta::layout::routes [loadText port $inverter]] nets out n
} -result {{mn d}}

test layout-routes-bulk {two nfet bulks cannot share one p-tap ring} -body {
    ::pauta::layout::routes [designOf {vdd vss a} {m1 nfet_01v8_lvt {a a vss vss} m2 nfet_01v8_lvt {a a vss a}}]
} -returnCodes error -result {the nfets sit on one p-tap ring, so they need one bulk net, not vss, a}

test layout-routes-same-bulk {nfets and pfets on one bulk net fail} -body {
    ::pauta::layout::routes [designOf {vdd vss a} {m1 nfet_01v8_lvt {a a vss vss} m2 pfet_01v8_lvt {a a vdd vss}}]
} -returnCodes error -result {nfet and pfet bulks are both vss}

test layout-design-missing {a missing design file fails before Magic runs} -body {
    ::pauta::layout::build [file join $scratch nosuch.tcl]
} -returnCodes error -result "design file [file join $scratch nosuch.tcl] is missing or unreadable"

# Pairs and net classes
set pairText "cell pair {vdd vss inp inn ibias out}\n"
append pairText "device mbias pfet_01v8_lvt {ibias ibias vdd vdd} -w 1 -l 2\n"
append pairText "device mtail pfet_01v8_lvt {tail ibias vdd vdd} -w 1 -l 2\n"
append pairText "device min1 pfet_01v8_lvt {a inp tail vdd} -w 4 -l 0.35\n"
append pairText "device min2 pfet_01v8_lvt {b inn tail vdd} -w 4 -l 0.35\n"
append pairText "device mla nfet_01v8_lvt {a a vss vss} -w 0.5 -l 0.35\n"
append pairText "device mlb nfet_01v8_lvt {b b vss vss} -w 0.5 -l 0.35\n"
append pairText "device msa pfet_01v8_lvt {a out hys vdd} -w 0.42 -l 0.35\n"
append pairText "device msb pfet_01v8_lvt {b outb hys vdd} -w 0.42 -l 0.35\n"
append pairText "device mhys pfet_01v8_lvt {hys ibias vdd vdd} -w 1 -l 2\n"
append pairText "device mon nfet_01v8_lvt {out b vss vss} -w 0.42 -l 0.35\n"
append pairText "device mop pfet_01v8_lvt {out b vdd vdd} -w 0.42 -l 0.35\n"
append pairText "device mbn nfet_01v8_lvt {outb out vss vss} -w 0.42 -l 0.35\n"
append pairText "device mbp pfet_01v8_lvt {outb out vdd vdd} -w 0.42 -l 0.35\n"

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

test layout-nets-quiet {rails, the bias input and the input pair's tail are quiet; the hysteresis source is not} -body {
    set design [loadText pair $pairText]
    set routes [::pauta::layout::routes $design]
    ::pauta::layout::quietNets $design $routes [::pauta::layout::pairs $design $routes]
} -result {ibias tail vdd vss}

test layout-nets-driven {an inverter output is driven; a diode node is not} -body {
    set design [loadText pair $pairText]
    ::pauta::layout::drivenNets $design [::pauta::layout::routes $design]
} -result {out outb}

# Placement helpers
test layout-clump-1 {two blocks that want one place share it, keeping their order} -body {
    ::pauta::layout::clump {{100 50 x x} {100 50 x x}} 0 1000
} -result {40 160}

test layout-clump-edge {a block that wants to start left of the row starts at its edge} -body {
    ::pauta::layout::clump {{-30 50 x x} {500 50 x x}} 0 1000
} -result {0 500}

test layout-clump-right {a block that wants to end right of the row ends at its edge} -body {
    ::pauta::layout::clump {{980 50 x x}} 0 1000
} -result 950

test layout-conflicts-1 {stubs of different nets meet one unit inside the reach and pass at the reach} -body {
    list [::pauta::layout::Conflicts {{100 a}} {{183 b}} 84] [::pauta::layout::Conflicts {{100 a}} {{184 b}} 84] \
        [::pauta::layout::Conflicts {{183 a}} {{100 b}} 84] [::pauta::layout::Conflicts {{100 a}} {{150 a}} 84]
} -result {1 0 1 0}

test layout-runs-1 {vias of one net join up to the reach and split just past it} -body {
    list [::pauta::layout::runs {{0 5 a 0} {260 5 a 1}} 260] [::pauta::layout::runs {{0 5 a 0} {261 5 a 1}} 260]
} -result {{{{0 5 a 0} {260 5 a 1}}} {{{0 5 a 0}} {{261 5 a 1}}}}

test layout-runs-between {a via of another net between two of one net keeps them apart} -body {
    llength [::pauta::layout::runs {{200 5 a 2} {0 5 a 0} {100 5 b 1}} 260]
} -result 3

# Channel
proc channelNet {lo hi {n 1} {p 1} {weight 1}} {
    dict create lo $lo hi $hi weight $weight sensitive [expr {$weight > 0.3}] n $n p $p xs [dict create n {} p {}]
}

test layout-channel-legal {tracks on one row may stand exactly the spacing apart, not one unit less} -body {
    set nets [dict create a [channelNet 0 100] b [channelNet 160 300] c [channelNet 159 300]]
    list [::pauta::layout::ChannelLegal $nets {} {{a b} c}] [::pauta::layout::ChannelLegal $nets {} {{a c} b}]
} -result {1 0}

test layout-channel-order {a net whose stubs meet another's must sit below it} -body {
    set nets [dict create a [channelNet 0 100] b [channelNet 500 600]]
    list [::pauta::layout::ChannelLegal $nets {{a b}} {b a}] [::pauta::layout::ChannelLegal $nets {{a b}} {a b}] \
        [lsearch [::pauta::layout::channel $nets {{b a}} {} 0] *a*]
} -result {0 1 1}

test layout-channel-loop {stubs that block each other both ways fail} -body {
    ::pauta::layout::channel [dict create a [channelNet 0 100] b [channelNet 0 100]] {{a b} {b a}} {} 0
} -returnCodes error -result {the channel cannot route a, b: their stubs block each other}

test layout-channel-apart {two long sensitive tracks are not put on neighbouring rows} -body {
    set nets [dict create a [channelNet 0 4000 1 0] b [channelNet 0 4000 1 0] q [channelNet 0 4000 1 0 0.3]]
    set rows [::pauta::layout::channel $nets {} {} 0]
    expr {abs([lsearch $rows *a*] - [lsearch $rows *b*]) > 1}
} -result 1

test layout-estimate-neighbours {tracks one row apart couple equally, whichever comes first} -body {
    set nets [dict create a [channelNet 0 2000 0 0] b [channelNet 1000 3000 0 0]]
    lassign [::pauta::layout::ChannelEstimate $nets {a b} {} 0] capacitance first
    lassign [::pauta::layout::ChannelEstimate $nets {b a} {} 0] -> second
    list [format %.3f [dict get $first {a b}]] [format %.3f [dict get $second {a b}]]
} -result {0.520 0.520}

test layout-estimate-shield {a track between two others shields part of their coupling} -body {
    set nets [dict create a [channelNet 0 2000 0 0] b [channelNet 0 2000 0 0] q [channelNet 0 1000 0 0 0.3]]
    set open [dict get [lindex [::pauta::layout::ChannelEstimate $nets {a {} b} {} 0] 1] {a b}]
    set shielded [dict get [lindex [::pauta::layout::ChannelEstimate $nets {a q b} {} 0] 1] {a b}]
    list [format %.3f $open] [format %.3f $shielded]
} -result {0.540 0.351}

test layout-pack-1 {spans that do not overlap share a row} -body {
    ::pauta::layout::packRows [dict create a {lo 0 hi 100} b {lo 160 hi 300} c {lo 50 hi 200}]
} -result {{a b} c}

# Rings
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

# Geometry helpers
test layout-bound-1 {the bounding box is the same in both orders} -body {
    list [::pauta::layout::bound {0 5 10 20} {-3 7 4 30}] [::pauta::layout::bound {-3 7 4 30} {0 5 10 20}]
} -result {{-3 5 10 30} {-3 5 10 30}}

test layout-merge-1 {touching boxes merge and apart ones stay, sorted by x} -body {
    ::pauta::layout::merge {{50 0 60 10} {0 0 10 10} {10 5 20 30} {61 0 70 10}}
} -result {{0 0 20 30} {50 0 60 10} {61 0 70 10}}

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

# Magic status
test layout-status-garbled {a garbled status file fails} -body {
    ::pauta::layout::readStatus [writeText garbled.status "drc \{1 2\n"]
} -returnCodes error -match glob -result {unreadable Magic status in *}

test layout-status-count {a status with a count that is not a number fails} -body {
    ::pauta::layout::readStatus [writeText word.status "drc none why {} failures {}\n"]
} -returnCodes error -match glob -result {unreadable Magic status in *}

test layout-status-missing {a missing status file fails} -body {
    ::pauta::layout::readStatus [file join $scratch nosuch.status]
} -returnCodes error -match glob -result {Magic wrote no status file *}

# Magic stand-ins
proc buildWith {program} {
    set project [file join $::scratch standin]
    file mkdir [file join $project design]
    set channel [open [file join $project design inv.tcl] w]
    puts -nonewline $channel $::inverter
    close $channel
    set saved [pwd]
    set savedProgram $::pauta::layout::magic
    set ::pauta::layout::magic $program
    cd $project
    try {
        ::pauta::layout::build design/inv.tcl
    } finally {
        cd $saved
        set ::pauta::layout::magic $savedProgram
    }
}

test layout-magic-exit {a Magic that exits with an error fails the layout} -body {
    buildWith {sh -c {exit 3}}
} -returnCodes error -match glob -result {Magic exited with 3 on probe.tcl *}

test layout-magic-silent {a Magic that writes nothing fails the layout} -body {
    buildWith true
} -returnCodes error -match glob -result {the device probe wrote no *devices.txt}

# One Magic run: an inverter, drawn and checked
test layout-magic-1 {an inverter is drawn with no Magic DRC error and every port labelled} -body {
    set project [file join $scratch project]
    file mkdir [file join $project design]
    set path [file join $project design inv.tcl]
    set channel [open $path w]
    puts -nonewline $channel $inverter
    close $channel
    set saved [pwd]
    cd $project
    try {
        set result [::pauta::layout::build design/inv.tcl]
    } finally {
        cd $saved
    }
    set channel [open [file join $project build mag inv.mag]]
    set mag [read $channel]
    close $channel
    list [dict get $result drc] [dict get $result failures] [regexp -all -line {^port \d+ } $mag] \
        [expr {[file size [file join $project build gds inv.gds]] > 0}] [expr {[dict get $result area] > 10}]
} -result {0 {} 4 1 1}

test layout-magic-pair {a comparator core with pairs, a tail beyond its row and logic nets is drawn with no Magic DRC error} -body {
    set project [file join $scratch pairproject]
    file mkdir [file join $project design]
    set channel [open [file join $project design pair.tcl] w]
    puts -nonewline $channel $pairText
    close $channel
    set saved [pwd]
    cd $project
    try {
        set result [::pauta::layout::build design/pair.tcl]
    } finally {
        cd $saved
    }
    list [dict get $result drc] [dict get $result failures]
} -result {0 {}}

# Local nets
set cases [file join $root tests cases]

# Probe the devices of a design in Magic and plan it, with the local nets given if any
proc planOf {path args} {
    set design [::pauta::design::load $path]
    if {[llength $args]} {
        dict set design local [lindex $args 0]
    }
    set routes [::pauta::layout::routes $design]
    set folder [file join $::scratch probe-[file rootname [file tail $path]]]
    file mkdir $folder
    ::pauta::layout::writeFile [file join $folder probe.tcl] [::pauta::layout::probeScript $design $routes]
    ::pauta::layout::runMagic probe.tcl $folder [file join $folder magic.log]
    ::pauta::layout::plan $design $routes [::pauta::layout::readProbe $folder]
}

# Return the metal2 wires that run from below the nfet ring's top to above the pfet ring's bottom at x
proc crossingsAt {plan x} {
    set low [lindex [dict get $plan rings n] 3]
    set high [lindex [dict get $plan rings p] 1]
    set half [expr {[dict get $::pauta::layout::sizes stub] / 2}]
    lmap shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        expr {$layer eq "m2" && $x0 == $x - $half && $x1 == $x + $half && $y0 < $low && $y1 > $high ? $shape : [continue]}
    }
}

test layout-local-reach {a local net's runs, ends and free stretch in one row} -body {
    list [::pauta::layout::LocalReach {{100 a} {200 x} {300 x} {400 b} {500 x}} x 84] \
        [::pauta::layout::LocalReach {{200 x} {300 y}} x 84] [::pauta::layout::LocalReach {{200 y}} x 84]
} -result {{2 200 500 184 {}} {1 200 200 {} 216} {0 {} {} {} {}}}

test layout-local-crossing-x {the crossing sits in the middle of where both rows overlap, inside both free stretches} -body {
    list [::pauta::layout::Crossing {1 200 300 184 400} {1 350 500 250 600}] \
        [::pauta::layout::Crossing {1 100 150 {} 200} {1 400 450 300 {}}] \
        [::pauta::layout::Crossing {1 100 150 {} {}} {1 400 450 {} {}}]
} -result {{0 325} {100 300} {0 275}}

test layout-local-meet {two local nets that would wire into one gap of a row: the second goes to the channel} -body {
    ::pauta::layout::localWiring {n {{100 a} {500 b}} p {{200 b} {400 a}}} {a b} 84
} -result {{a 284} {{b meet {n a 52}}}}

test layout-local-split-runs {another net's terminal splits a local net's run in its row} -body {
    ::pauta::layout::localWiring {n {{100 a} {200 b} {300 a}} p {}} {a} 84
} -result {{} {{a split {n 2}}}}

test layout-runs-free {only another net's via splits a run of a free net, however far apart} -body {
    list [llength [::pauta::layout::runs {{0 5 a 0} {400 5 a 1}} 260 a]] \
        [llength [::pauta::layout::runs {{0 5 a 0} {400 5 a 1}} 260]] \
        [llength [::pauta::layout::runs {{0 5 a 0} {200 5 b 2} {400 5 a 1}} 260 a]]
} -result {1 2 3}

test layout-block-states {the groups of a block turn apart, so their counts multiply} -body {
    set items [list [dict create variants {v v v v}] [dict create variants {w w w w w w}]]
    list [::pauta::layout::BlockStates $items {{0 0 0} {1 1 1}}] [::pauta::layout::BlockStates $items {{0 0} {1 1}}]
} -result {{24 {0 4 1 6}} {4 {0 4}}}

test layout-nests-1 {the hysteresis pair wraps the wider input pair when both sides share local nets} -body {
    set design [::pauta::design::load [file join $cases local_cmp.tcl]]
    set routes [::pauta::layout::routes $design]
    set pairs [::pauta::layout::pairs $design $routes]
    set widths {min1 900 min2 900 msa 300 msb 300}
    list $pairs [::pauta::layout::nests $design $routes $pairs {a b} $widths] \
        [::pauta::layout::nests $design $routes $pairs {a} $widths] \
        [::pauta::layout::nests $design $routes $pairs {} $widths]
} -result {{{min1 min2} {msa msb}} {{{msa msb} {min1 min2}}} {} {}}

test layout-local-small {the local nets of a small design get no track, and each crosses the channel on one metal2 wire} -body {
    set plan [planOf [file join $cases local_small.tcl]]
    set tracks [dict get $plan tracks]
    set result [list [dict keys [dict get $plan local]] [dict get $plan channelled] \
        [lmap net {a c} {dict exists $tracks $net}] [expr {[dict size $tracks] > 0}]]
    dict for {net x} [dict get $plan local] {
        lappend result [llength [crossingsAt $plan $x]]
    }
    set result
} -result {{a c} {} {0 0} 1 1 1}

test layout-local-split {a local net that another local net splits goes to the channel and says why} -body {
    set plan [planOf [file join $cases local_split.tcl]]
    list [dict keys [dict get $plan local]] [dict get $plan channelled] \
        [dict exists [dict get $plan tracks] x] [dict exists [dict get $plan tracks] y]
} -result {x {{y {other nets split its nfet terminals into 2 runs}}} 0 1}

test layout-local-none {a design without local nets plans exactly as before local nets existed} -body {
    set plan [planOf [file join $cases local_cmp.tcl] {}]
    set channel [open [file join $cases local_cmp_plan.txt]]
    set expected [read $channel]
    close $channel
    regsub {^#[^\n]*\n} $expected {} expected
    set differences {}
    dict for {key value} $expected {
        if {[lrange [dict get $plan $key] 0 end] ne [lrange $value 0 end]} {
            lappend differences $key
        }
    }
    list $differences [dict get $plan local] [dict get $plan channelled] \
        [lsort [dict keys $plan]] [expr {[llength [dict get $plan shapes]] > 100}]
} -result {{} {} {} {bounds channel channelled instances labels local name rings shapes tracks} 1}

# Magic runs with local nets
proc layoutIn {project path} {
    file mkdir [file join $project design]
    file copy -force $path [file join $project design]
    set saved [pwd]
    cd $project
    try {
        ::pauta::cli::layout [file join design [file tail $path]]
    } finally {
        cd $saved
    }
}

test layout-magic-local {a small design with local nets is drawn with no Magic DRC error and none on the channel} -body {
    layoutIn [file join $scratch localproject] [file join $cases local_small.tcl]
} -match glob -output {*Magic full DRC count 0
} -result {}

test layout-magic-local-channel {a local net that falls back to the channel is named in the output} -body {
    layoutIn [file join $scratch splitproject] [file join $cases local_split.tcl]
} -match glob -output {*Magic full DRC count 0
pauta layout: net y routed on the channel: other nets split its nfet terminals into 2 runs
} -result {}

file delete -force $scratch
cleanupTests

# Layout tests: plans

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Probe the devices of a design in Magic and plan it, with the local nets given if any
proc planOf {path args} {
    set design [::pauta::design::load $path]
    if {[llength $args]} {
        dict set design local [lindex $args 0]
    }
    set routes [::pauta::layout::routes $design]
    set folder [file join $::scratch probe-[file rootname [file tail $path]]]
    file mkdir $folder
    ::pauta::files::write [file join $folder probe.tcl] [::pauta::layout::probeScript $design $routes]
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

# Draw a design in a project folder of its own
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

# Local nets
puts "layout plan: local nets"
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
puts "layout plan: Magic runs with local nets"
test layout-magic-local {a small design with local nets is drawn with no Magic DRC error and none on the channel} -body {
    layoutIn [file join $scratch localproject] [file join $cases local_small.tcl]
} -match glob -output {*Magic full DRC count 0
} -result {}

test layout-magic-local-channel {a local net that falls back to the channel is named in the output} -body {
    layoutIn [file join $scratch splitproject] [file join $cases local_split.tcl]
} -match glob -output {*Magic full DRC count 0
pauta layout: net y routed on the channel: other nets split its nfet terminals into 2 runs
} -result {}

# Comparator, against the script that pauta layout wrote before the generator was split into
# steps. After a change to design/pauta_cmp.tcl, run make and copy
# build/pauta_cmp/pauta_cmp.magic.tcl over the committed one.
puts "layout plan: comparator script against tests/cases/pauta_cmp.magic.tcl"
test layout-cmp-script {the comparator's Magic script is the committed one, line for line} -body {
    set plan [planOf [file join $root design pauta_cmp.tcl]]
    set written [split [::pauta::layout::magicScript $plan design/pauta_cmp.tcl] \n]
    set channel [open [file join $cases pauta_cmp.magic.tcl]]
    set expected [split [read $channel] \n]
    close $channel
    set differences {}
    for {set index 0} {$index < max([llength $written], [llength $expected])} {incr index} {
        if {[lindex $written $index] ne [lindex $expected $index]} {
            lappend differences "line [expr {$index + 1}]: [lindex $written $index]"
        }
    }
    list [expr {[llength $expected] > 500}] [lrange $differences 0 2]
} -result {1 {}}

file delete -force $scratch
cleanupTests

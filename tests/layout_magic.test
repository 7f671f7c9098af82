# Layout tests: Magic runs

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Build the inverter with another program in the place of Magic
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

# Missing and garbled inputs
puts "layout magic: missing and garbled inputs"
test layout-design-missing {a missing design file fails before Magic runs} -body {
    ::pauta::layout::build [file join $scratch nosuch.tcl]
} -returnCodes error -result "design file [file join $scratch nosuch.tcl] is missing or unreadable"

test layout-status-garbled {a garbled status file fails} -body {
    ::pauta::layout::readStatus [writeText garbled.status "drc \{1 2\n"]
} -returnCodes error -match glob -result {unreadable Magic status in *}

test layout-status-count {a status with a count that is not a number fails} -body {
    ::pauta::layout::readStatus [writeText word.status "drc none why {} failures {}\n"]
} -returnCodes error -match glob -result {unreadable Magic status in *}

test layout-status-missing {a missing status file fails} -body {
    ::pauta::layout::readStatus [file join $scratch nosuch.status]
} -returnCodes error -match glob -result {Magic wrote no status file *}

# Stand-ins for Magic
puts "layout magic: stand-ins"
test layout-magic-exit {a Magic that exits with an error fails the layout} -body {
    buildWith {sh -c {exit 3}}
} -returnCodes error -match glob -result {Magic exited with 3 on probe.tcl *}

test layout-magic-silent {a Magic that writes nothing fails the layout} -body {
    buildWith true
} -returnCodes error -match glob -result {the device probe wrote no *devices.txt}

# Drawn cells
puts "layout magic: drawn cells"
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

file delete -force $scratch
cleanupTests

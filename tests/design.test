# Design reader tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta files.tcl]
source [file join $root lib pauta design.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-design-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Write a design file and load it
proc loadText {name text} {
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [::pauta::design::load $path]
}

set header "cell c {a b}\n"

# Good designs
test design-good-1 {the comparator loads with its ports and uses only low-threshold devices} -body {
    set design [::pauta::design::load [file join $root design pauta_cmp.tcl]]
    set models [lsort -unique [lmap {name device} [dict get $design devices] {dict get $device model}]]
    list [dict get $design name] [dict get $design ports] \
        [expr {[llength [lsearch -all -not -glob $models *_01v8_lvt]] == 0}]
} -result {pauta_cmp {vdd vss inp inn ibias out} 1}

test design-good-2 {variables set by the design are kept as values} -body {
    dict get [loadText values "set target 1.0\n${header}device m1 nfet_01v8 {a a b b} -w 1 -l 0.15\n"] values
} -result {target 1.0}

# Local nets
set localHeader "cell c {a b}\ndevice m1 nfet_01v8 {x a y b} -w 1 -l 0.15\ndevice m2 pfet_01v8 {y x x a} -w 1 -l 0.15\n"

test design-local-default {a design without local nets has an empty list of them, and the keys of a design are these} -body {
    set design [::pauta::design::load [file join $root tests cases netlist_small.tcl]]
    list [dict get $design local] [dict keys $design]
} -result {{} {name ports devices local pairs decision values}}

test design-local-1 {local nets are kept in the order named, over several statements, and are no values} -body {
    set design [loadText local "${localHeader}local y\nlocal x\n"]
    list [dict get $design local] [dict get $design values]
} -result {{y x} {}}

test design-local-before-devices {a local net may be named before the devices that reach it} -body {
    dict get [loadText early "cell c {a b}\nlocal x\ndevice m1 nfet_01v8 {x a x b} -w 1 -l 0.15\n"] local
} -result x

foreach {name text message} {
    unknown     "local x z"                {local net z reaches no device}
    port        "local x a"                {local net a is a port of cell c}
    rail        "device m3 nfet_01v8 {a a y s} -w 1 -l 0.15\nlocal s"  {local net s is a rail, the bulk of m3}
    twice       "local x y x"              {local net x is named twice}
    twice-apart "local x\nlocal y\nlocal x" {local net x is named twice}
    empty       "local"                    {local needs at least one net}
    name        "local x b=1"              {local: net 'b=1' is not a plain net name}
} {
    test design-local-bad-$name "a bad local statement fails: $name" -body {
        loadText local-$name "$localHeader$text\n"
    } -returnCodes error -result "[file join $scratch local-$name.tcl]: $message"
}

test design-local-no-cell {a local statement before the cell fails} -body {
    loadText local-nocell "local x\n$localHeader"
} -returnCodes error -result "[file join $scratch local-nocell.tcl]: local comes before its cell"

# Pairs and the decision node
puts "design: pairs and the decision node"
test design-pair-1 {pairs are kept in order and the decision as node and output} -body {
    set design [loadText pairs "${localHeader}pair m1 m2\npair m2 m3\ndevice m3 nfet_01v8 {a y b b} -w 1 -l 0.15\ndecision y b\n"]
    list [dict get $design pairs] [dict get $design decision] [dict get $design values]
} -result {{{m1 m2} {m2 m3}} {y b} {}}

test design-pair-2 {the comparator declares its pairs and its decision node} -body {
    set design [::pauta::design::load [file join $root design pauta_cmp.tcl]]
    list [llength [dict get $design pairs]] [dict get $design decision]
} -result {7 {n2 out}}

foreach {name text message} {
    unknown         "pair m1 m9"                 {pair m1 m9: no device m9}
    unknown-first   "pair m9 m1"                 {pair m9 m1: no device m9}
    twice           "pair m1 m2\npair m1 m2"     {pair m1 m2 is named twice}
    twice-reversed  "pair m1 m2\npair m2 m1"     {pair m2 m1 is named twice}
    same            "pair m1 m1"                 {pair m1 m1 names one device twice}
    not-port        "decision x y"               {decision output y is not a port}
    no-node         "decision z b"               {decision node z reaches no device}
    second          "decision x b\ndecision y a" {a second decision node y is named}
    net-name        "decision x b=1"             {decision: net 'b=1' is not a plain net name}
} {
    test design-pair-bad-$name "a bad pair or decision fails: $name" -body {
        loadText pair-$name "$localHeader$text\n"
    } -returnCodes error -result "[file join $scratch pair-$name.tcl]: $message"
}

foreach statement {"pair m1 m2" "decision x b"} {
    test design-pair-no-cell-[lindex $statement 0] "$statement before the cell fails" -body {
        loadText nocell-[lindex $statement 0] "$statement\n$localHeader"
    } -returnCodes error -result "[file join $scratch nocell-[lindex $statement 0].tcl]: [lindex $statement 0] comes before its cell"
}

# Bad designs
test design-bad-missing {a missing file fails} -body {
    ::pauta::design::load [file join $scratch nosuch.tcl]
} -returnCodes error -result "design file [file join $scratch nosuch.tcl] is missing or unreadable"

test design-bad-folder {a folder in the place of a design file fails as missing} -body {
    ::pauta::design::load $scratch
} -returnCodes error -result "design file $scratch is missing or unreadable"

foreach {name text message} {
    model           "device m1 nfet_9v9 {a a b b} -w 1 -l 1"             {device m1: model 'nfet_9v9' is not one of: nfet_01v8_lvt pfet_01v8_lvt nfet_01v8 pfet_01v8 nfet_03v3_nvt}
    size-zero       "device m1 nfet_01v8 {a a b b} -w 0 -l 1"            {device m1: -w must be a positive size in um, not '0'}
    size-negative   "device m1 nfet_01v8 {a a b b} -w 1 -l -0.5"         {device m1: -l must be a positive size in um, not '-0.5'}
    size-text       "device m1 nfet_01v8 {a a b b} -w 1u -l 1"           {device m1: -w must be a positive size in um, not '1u'}
    size-infinite   "device m1 nfet_01v8 {a a b b} -w inf -l 1"          {device m1: -w must be a positive size in um, not 'inf'}
    size-nan        "device m1 nfet_01v8 {a a b b} -w 1 -l nan"          {device m1: -l must be a positive size in um, not 'nan'}
    size-missing    "device m1 nfet_01v8 {a a b b} -w 1"                 {device m1 has no -l}
    units           "device m1 nfet_01v8 {a a b b} -w 1 -l 1 -units 0"   {device m1: -units must be a whole number of at least 1, not '0'}
    units-fraction  "device m1 nfet_01v8 {a a b b} -w 1 -l 1 -units 1.5" {device m1: -units must be a whole number of at least 1, not '1.5'}
    duplicate       "device m1 nfet_01v8 {a a b b} -w 1 -l 1\ndevice m1 nfet_01v8 {a a b b} -w 1 -l 1"  {device m1 is declared twice}
    pins            "device m1 nfet_01v8 {a a b} -w 1 -l 1"              {device m1 needs four nets (drain gate source bulk), not 'a a b'}
    net-name        "device m1 nfet_01v8 {a a b b=1} -w 1 -l 1"          {device m1: net 'b=1' is not a plain net name}
    option          "device m1 nfet_01v8 {a a b b} -w 1 -l 1 -m 2"       {device m1: unknown option -m}
    port            "device m1 nfet_01v8 {a a vss vss} -w 1 -l 1"        {port b reaches no device}
    no-devices      ""                                                    {cell c has no devices}
    second-cell     "cell d {a b}"                                        {a second cell d is declared}
} {
    test design-bad-$name "a bad design fails: $name" -body {
        loadText $name "$header$text\n"
    } -returnCodes error -result "[file join $scratch $name.tcl]: $message"
}

test design-bad-no-cell {a device before its cell fails} -body {
    loadText nocell "device m1 nfet_01v8 {a a b b} -w 1 -l 1\n"
} -returnCodes error -result "[file join $scratch nocell.tcl]: device m1 comes before its cell"

test design-bad-script {a script error fails with the file name} -body {
    loadText script "${header}nosuchcommand\n"
} -returnCodes error -result "[file join $scratch script.tcl]: invalid command name \"nosuchcommand\""

file delete -force $scratch
cleanupTests

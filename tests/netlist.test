# Netlist writer tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta design.tcl]
source [file join $root lib pauta files.tcl]
source [file join $root lib pauta netlist.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-netlist-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc readFile {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc writeFile {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the command line from the project root, as make does
proc pauta {args} {
    global root
    set here [pwd]
    cd $root
    try {
        set status [catch {exec [info nameofexecutable] bin/pauta {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Output
test netlist-1 {the small design gives the expected subcircuit, byte for byte} -body {
    set output [file join $scratch small.spice]
    set design [::pauta::design::load [file join $root tests cases netlist_small.tcl]]
    ::pauta::netlist::write $design tests/cases/netlist_small.tcl $output
    expr {[readFile $output] eq [readFile [file join $root tests cases netlist_small.spice]]}
} -result 1

test netlist-2 {the command line gives the same file, twice over} -body {
    set first [file join $scratch first.spice]
    set second [file join $scratch second.spice]
    pauta netlist tests/cases/netlist_small.tcl -o $first
    pauta netlist tests/cases/netlist_small.tcl -o $second
    set expected [readFile [file join $root tests cases netlist_small.spice]]
    list [expr {[readFile $first] eq $expected}] [expr {[readFile $second] eq $expected}]
} -result {1 1}

test netlist-3 {sizes print without float noise} -body {
    lmap value {0.5000000001 5.0 0.42 1.5e0 0.30000000000000004 100} {::pauta::netlist::Size $value}
} -result {0.5 5 0.42 1.5 0.3 100}

test netlist-4 {a size too small to print fails} -body {
    ::pauta::netlist::Size 1e-7
} -returnCodes error -result {size 1e-7 um is too small to print}

test netlist-5 {no m= and one line a unit} -body {
    set text [::pauta::netlist::text [::pauta::design::load [file join $root tests cases netlist_small.tcl]] x.tcl]
    list [string match *m=* $text] [llength [lsearch -all -regexp [split $text \n] {^X}]]
} -result {0 7}

# Failed runs
test netlist-fail-1 {a design that fails to load leaves the old file and no temporary file} -body {
    set folder [file join $scratch keep]
    file mkdir $folder
    set output [file join $folder cell.spice]
    writeFile keep/cell.spice "old\n"
    set design [writeFile broken.tcl "cell broken {a b}\ndevice m1 nfet_01v8 {a a b b} -w 0 -l 1\n"]
    set result [pauta netlist $design -o $output]
    list [lindex $result 0] [readFile $output] [lsort [glob -directory $folder -tails * .*]]
} -result {1 {old
} {. .. cell.spice}}

test netlist-fail-2 {an output path that is a folder fails and leaves no temporary file} -body {
    set folder [file join $scratch blocked]
    file mkdir [file join $folder cell.spice inside]
    set design [::pauta::design::load [file join $root tests cases netlist_small.tcl]]
    set status [catch {::pauta::netlist::write $design x.tcl [file join $folder cell.spice]} message]
    list $status [string match {cannot write *} $message] [lsort [glob -directory $folder -tails * .*]]
} -result {1 1 {. .. cell.spice}}

test netlist-fail-5 {a temporary file that cannot be written is cleaned up} -body {
    set folder [file join $scratch stuck]
    file mkdir [file join $folder .cell.spice.[pid].tmp]
    set design [::pauta::design::load [file join $root tests cases netlist_small.tcl]]
    set status [catch {::pauta::netlist::write $design x.tcl [file join $folder cell.spice]} message]
    list $status [string match {cannot write *} $message] [lsort [glob -directory $folder -tails * .*]]
} -result {1 1 {. ..}}

test netlist-fail-3 {the command line reports a bad design on stderr with exit 1} -body {
    pauta netlist [writeFile unknown.tcl "cell c {a b}\ndevice m1 nfet_9v9 {a a b b} -w 1 -l 1\n"]
} -result [list 1 "pauta: [file join $scratch unknown.tcl]: device m1: model 'nfet_9v9' is not one of: nfet_01v8_lvt pfet_01v8_lvt nfet_01v8 pfet_01v8 nfet_03v3_nvt"]

test netlist-fail-4 {the command line rejects stray arguments} -body {
    pauta netlist tests/cases/netlist_small.tcl -out x.spice
} -result {1 {pauta: usage: pauta netlist DESIGN.tcl ?-o PATH?}}

# Resistors, capacitors and subcircuit instances, as the sizing run writes them
test netlist-kinds-1 {a resistor prints l only, a MIM w and l, an instance its cell} -body {
    set devices [dict create \
        r1 [dict create model res_xhigh_po_0p35 pins {a b vss} w 0.35 l 59.44 units 1] \
        c [dict create model cap_mim_m3_1 pins {a vss} w 11.72 l 11.72 units 1]]
    set design [dict create name kinds ports {a vss} devices $devices \
        instances [dict create sub [dict create cell other pins {a b vss}]]]
    lrange [split [::pauta::netlist::text $design design/kinds.tcl "pauta size"] \n] 0 4
} -result {{* kinds: generated by pauta size from design/kinds.tcl; edit that file, not this one} {.subckt kinds a vss} {Xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=59.44} {Xc a vss sky130_fd_pr__cap_mim_m3_1 w=11.72 l=11.72} {Xsub a b vss other}}

file delete -force $scratch
cleanupTests

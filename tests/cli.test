# Command line tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-cli-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run bin/pauta and return exit status, stdout and stderr
proc pauta {args} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $root bin pauta] {*}$args 2> $errors} output]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
        regsub {^child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [string trimright [read $channel]]
    close $channel
    return [list $status $output $message]
}

test cli-1 {help lists the subcommands} -body {
    lassign [pauta help] status output
    list $status [regexp -line {^  help } $output] [regexp -line {^  netlist } $output]
} -result {0 1 1}

test cli-2 {an unknown subcommand fails on stderr} -body {
    pauta nosuch
} -result {1 {} {pauta: unknown subcommand 'nosuch'; pauta help lists them}}

test cli-3 {no subcommand fails on stderr} -body {
    pauta
} -result {1 {} {pauta: no subcommand given; pauta help lists them}}

test cli-4 {an error inside a subcommand fails on stderr} -body {
    pauta netlist [file join $scratch nosuch.tcl]
} -result [list 1 {} "pauta: design file [file join $scratch nosuch.tcl] is missing or unreadable"]

test cli-5 {a good netlist run reports its output} -body {
    set output [file join $scratch out.spice]
    lrange [pauta netlist [file join $root tests cases netlist_small.tcl] -o $output] 0 1
} -result [list 0 "pauta netlist: wrote [file join $scratch out.spice]"]

test cli-6 {bin/pauta is executable} -body {
    file executable [file join $root bin pauta]
} -result 1

file delete -force $scratch
cleanupTests

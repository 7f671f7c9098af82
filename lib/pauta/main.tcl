# pauta library loader

namespace eval ::pauta {
    variable library [file dirname [file normalize [info script]]]
}
namespace eval ::pauta::cli {
    variable summaries {
        help "list the subcommands"
    }
}

# Load every other library file
foreach ::pauta::file [lsort [glob -directory $::pauta::library *.tcl]] {
    if {[file tail $::pauta::file] ne "main.tcl"} {
        source $::pauta::file
    }
}
unset ::pauta::file

# pauta help
proc ::pauta::cli::help {args} {
    variable summaries
    puts "usage: pauta SUBCOMMAND ?arguments?"
    puts ""
    foreach command [lsort [info commands ::pauta::cli::*]] {
        set name [namespace tail $command]
        set summary ""
        if {[dict exists $summaries $name]} {
            set summary [dict get $summaries $name]
        }
        puts [string trimright [format "  %-10s %s" $name $summary]]
    }
}

# Run one subcommand
proc ::pauta::main {arguments} {
    if {[llength $arguments] == 0} {
        error "no subcommand given; pauta help lists them"
    }
    set rest [lassign $arguments name]
    if {![regexp {^[a-z][a-z0-9_-]*$} $name] || [info commands ::pauta::cli::$name] eq ""} {
        error "unknown subcommand '$name'; pauta help lists them"
    }
    ::pauta::cli::$name {*}$rest
}

# File helpers

namespace eval ::pauta::files {}

# Write through a temporary file and rename it, so a failed run leaves no half file
proc ::pauta::files::write {path text} {
    if {[file isdirectory $path]} {
        error "cannot write $path: it is a folder"
    }
    set folder [file dirname $path]
    file mkdir $folder
    set temporary [file join $folder .[file tail $path].[pid].tmp]
    try {
        set channel [open $temporary w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force -- $temporary $path
    } on error {message options} {
        catch {close $channel}
        file delete -- $temporary
        return -options $options "cannot write $path: $message"
    }
}

# Return the whole text of a file, or fail with the given message when it is missing or unreadable
proc ::pauta::files::read {path missing} {
    if {![file isfile $path] || ![file readable $path]} {
        error $missing
    }
    set channel [open $path]
    try {
        return [::read $channel]
    } finally {
        close $channel
    }
}

# Print a value to six decimals without float noise (0.30000000000000004 becomes 0.3)
proc ::pauta::files::decimal {value} {
    set text [string trimright [string trimright [format %.6f $value] 0] .]
    if {$text in {"" -0}} {
        return 0
    }
    return $text
}

# ngspice runner

namespace eval ::pauta::spice {
    variable program ngspice
    variable kits {sky130}
    variable processes {tt ss ff sf fs}
    variable root [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build runs]

    # Lines that mark a failed run even when ngspice exits with 0
    variable errorPatterns {
        {^\s*(Error|error:|ERROR|Fatal)}
        {simulation\(s\) aborted}
        {Timestep too small}
        {could not find a valid modelname}
        {no such command}
        {Unable to open}
        {is not a valid .*line}
        {(?i)undefined parameter}
        {\mfailed!}
        {^\s*\S+\s*=\s*failed\M}
        {is not available or has zero length}
    }
}

# Run one deck in its own folder and return its printed figures as name -> values
proc ::pauta::spice::run {deck args} {
    variable root

    set options [ReadOptions $args]
    set lines [ReadDeck $deck]
    set folder [RunFolder [dict get $options -folder] $root $deck]
    set runDeck [WriteRunDeck $deck $lines $folder $options]
    set log [RunNgspice $runDeck $deck]
    return [Figures $log [dict get $options -figures] $deck]
}

# Return the run options as a dict, checked against the known kits and processes
proc ::pauta::spice::ReadOptions {arguments} {
    variable kits
    variable processes

    # Read options
    set options [dict create -figures {} -kit sky130 -process "" -temp "" -params {} -folder ""]
    if {[llength $arguments] % 2} {
        error "spice run: options come in pairs, not '$arguments'"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "spice run: unknown option $option (known: [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }

    # Check kit, process and temperature
    set kit [dict get $options -kit]
    if {$kit ni $kits} {
        error "spice run: kit '$kit' is not known; known kits: $kits"
    }
    set process [dict get $options -process]
    if {$process ne "" && $process ni $processes} {
        error "spice run: process '$process' is not one of: $processes"
    }
    set temp [dict get $options -temp]
    if {$temp ne "" && ![IsNumber $temp]} {
        error "spice run: temperature '$temp' is not a number"
    }

    CheckParams [dict get $options -params]
    return $options
}

# Fail unless the parameters are plain names with numeric values
proc ::pauta::spice::CheckParams {params} {
    if {[llength $params] % 2} {
        error "spice run: -params needs name value pairs, not '$params'"
    }
    foreach {name value} $params {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "spice run: parameter name '$name' is not a plain name"
        }
        if {![regexp -nocase {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?(meg|mil|[tgkmunpf])?$} $value]} {
            error "spice run: parameter $name value '$value' is not a number"
        }
    }
}

# Return the deck's lines, once ngspice and the deck are both found
proc ::pauta::spice::ReadDeck {deck} {
    variable program

    if {![file isfile $deck] || ![file readable $deck]} {
        error "spice run: deck $deck is missing or unreadable"
    }
    if {[auto_execok [lindex $program 0]] eq ""} {
        error "spice run: [lindex $program 0] is not on the PATH, so $deck cannot be run"
    }
    set lines [ReadLines $deck]
    if {[llength $lines] == 0} {
        error "spice run: deck $deck is empty"
    }
    return $lines
}

# Return the normalized run folder, made fresh or checked to be empty
proc ::pauta::spice::RunFolder {folder root deck} {
    if {$folder eq ""} {
        set folder [NewFolder $root [file rootname [file tail $deck]]]
    } else {
        file mkdir $folder
        set entries [glob -nocomplain -directory $folder -tails * .*]
        if {[llength [lsearch -all -inline -not -regexp $entries {^\.\.?$}]]} {
            error "spice run: run folder $folder is not empty"
        }
    }
    return [file normalize $folder]
}

# Write the run deck and its ngspice settings, and return the run deck's path
proc ::pauta::spice::WriteRunDeck {deck lines folder options} {
    set process [dict get $options -process]
    set temp [dict get $options -temp]

    # Add corner lines after the title
    set header {}
    if {$process ne ""} {
        lappend header ".lib [KitLibrary [dict get $options -kit]] $process"
    }
    if {$temp ne ""} {
        lappend header ".temp $temp"
    }

    # Resolve paths and add parameters
    set body [Resolve [lrange $lines 1 end] [file dirname [file normalize $deck]]]
    set paramLines {}
    foreach {name value} [dict get $options -params] {
        lappend paramLines ".param $name=$value"
    }
    set body [InsertBeforeEnd $body $paramLines]

    # Write deck and settings
    set runDeck [file join $folder [file tail $deck]]
    WriteText $runDeck [join [list [lindex $lines 0] {*}$header {*}$body] \n]\n
    WriteSettings $folder
    return $runDeck
}

# ngspice's settings for a run folder: one thread, and HSPICE compatibility for the kit
proc ::pauta::spice::WriteSettings {folder} {
    WriteText [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
}

# Run ngspice on the run deck and return the path of its log, LOG in the run folder
proc ::pauta::spice::RunNgspice {runDeck deck {log ngspice.log}} {
    variable program

    # Run ngspice from the run folder, which is where it looks for .spiceinit
    # Keep its error output apart, because a note there can land inside a printed figure's line
    set folder [file dirname $runDeck]
    set log [file join $folder $log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$program -b [file tail $runDeck] > $log 2> [ErrorFile $log]} message details]
    } finally {
        cd $here
    }
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "spice run: ngspice exited with status [lindex $code 2] on $deck\n[ErrorLines $log]\nlog: $log"
        }
        error "spice run: ngspice failed on $deck: $message\nlog: $log"
    }
    return $log
}

# Header lines, netlist, folder and corner of a command bench, as a dict: under signoff from
# its variables, of which NAMES must be set as well, otherwise from PROCESS and NETLIST in a new
# folder under the runs' root
proc ::pauta::spice::CommandBench {process netlist folder name {names {}}} {
    global env
    variable processes
    variable root
    if {$process eq ""} {
        foreach variable [list SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR {*}$names] {
            if {![info exists env($variable)] || $env($variable) eq ""} {
                error "$variable is not set; give -process and -netlist outside signoff"
            }
        }
        if {$netlist eq ""} {
            set netlist $env(SIGNOFF_NETLIST)
        }
        if {$folder eq ""} {
            set folder [file join $env(SIGNOFF_DIR) $name]
        }
        set corner [expr {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne "" ? $env(SIGNOFF_CORNER) : "signoff"}]
        return [dict create header [list ".include [file normalize $env(SIGNOFF_HEADER)]"] netlist $netlist \
            folder $folder corner $corner]
    }
    if {$process ni $processes} {
        error "process '$process' is not one of: $processes"
    }
    if {$netlist eq ""} {
        error "give -netlist with -process"
    }
    if {$folder eq ""} {
        set folder [NewFolder $root $name]
    }
    return [dict create header [list ".lib [KitLibrary sky130] $process"] netlist $netlist folder $folder corner $process]
}

# A command bench's point as the dict of CommandBench with process, temp and vdd added: under
# signoff from its variables, otherwise from the -process, -temp and -vdd of OPTIONS, which
# then also go into the header; the netlist must be readable
proc ::pauta::spice::BenchPoint {options name} {
    global env
    set process [dict get $options -process]
    set bench [CommandBench $process [dict get $options -netlist] [dict get $options -folder] $name \
        {SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD}]
    if {$process eq ""} {
        dict set bench process $env(SIGNOFF_PROCESS)
        dict set bench temp $env(SIGNOFF_TEMP)
        dict set bench vdd $env(SIGNOFF_VDD)
    } else {
        dict set bench process $process
        dict set bench temp [dict get $options -temp]
        dict set bench vdd [dict get $options -vdd]
        dict lappend bench header ".temp [dict get $options -temp]" ".param vdd=[dict get $options -vdd]"
    }
    foreach key {temp vdd} {
        if {![IsNumber [dict get $bench $key]]} {
            error "the $key '[dict get $bench $key]' is not a number"
        }
    }
    if {![file readable [dict get $bench netlist]]} {
        error "netlist [dict get $bench netlist] is missing or unreadable"
    }
    return $bench
}

# Write TEXT as deck NAME.sp in FOLDER with its settings, run ngspice there and return the
# path of its log; WHAT names the run in the error of a failed one
proc ::pauta::spice::RunInFolder {folder name text what} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    WriteText $deck $text
    WriteSettings $folder
    try {
        set log [RunNgspice $deck $deck $name.log]
    } on error {message} {
        error "$what failed\n$message"
    }
    set errors [ErrorLines $log]
    if {$errors ne ""} {
        error "$what failed\n$errors\nlog: $log"
    }
    return $log
}

# Parse a log into figures, failing on any error line or bad requested figure.
# Without a list of wanted figures every printed figure must be a number.
proc ::pauta::spice::Figures {log wanted deck} {
    set errors [ErrorLines $log]
    if {$errors ne ""} {
        error "spice run: ngspice reported errors on $deck\n$errors\nlog: $log"
    }

    set figures [dict create]
    set garbled [dict create]
    foreach line [ReadLines $log] {
        if {![regexp {^\s*([A-Za-z_@][^\s=]*)\s*=\s*(\S+)(\s.*)?$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[IsNumber $value]} {
            dict lappend figures $name $value
        } else {
            dict lappend garbled $name $value
        }
    }

    set missing {}
    set bad {}
    set checked [string tolower $wanted]
    if {[llength $checked] == 0} {
        set checked [dict keys $garbled]
    }
    foreach name $checked {
        if {[dict exists $garbled $name]} {
            lappend bad "$name = [join [dict get $garbled $name] {, }]"
        } elseif {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $bad]} {
        error "spice run: figures that are not numbers on $deck: [join $bad {; }]\nlog: $log"
    }
    if {[llength $missing]} {
        error "spice run: figures not printed by $deck: $missing\nlog: $log"
    }
    return $figures
}

# The file beside a log that holds ngspice's error output
proc ::pauta::spice::ErrorFile {log} {
    return [file rootname $log].err
}

# Collect the error lines of a log and of its error output, at most ten
proc ::pauta::spice::ErrorLines {log} {
    variable errorPatterns
    if {![file exists $log]} {
        return "(no log written)"
    }
    set lines [ReadLines $log]
    if {[file exists [ErrorFile $log]]} {
        lappend lines {*}[ReadLines [ErrorFile $log]]
    }
    set found {}
    foreach line $lines {
        foreach pattern $errorPatterns {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    if {[llength $found] > 10} {
        set found [list {*}[lrange $found 0 9] "... and [expr {[llength $found] - 10}] more"]
    }
    return [join $found \n]
}

# Make include and library paths absolute, relative to the deck's own folder
proc ::pauta::spice::Resolve {lines folder} {
    set resolved {}
    foreach line $lines {
        # A .lib line with one word opens a section, so only .lib with a section name is a path
        if {[regexp -nocase {^(\s*\.(include|inc|lib)\s+)(["']?)([^\s"']+)(["']?)(.*)$} $line -> lead command open path close rest]
                && ([string tolower $command] ne "lib" || [string trim $rest] ne "")
                && [file pathtype $path] eq "relative" && ![string match {$*} $path] && ![string match {~*} $path]} {
            set line "$lead$open[file join $folder $path]$close$rest"
        }
        lappend resolved $line
    }
    return $resolved
}

# Put extra lines before .end, so they override the deck's own .param lines
proc ::pauta::spice::InsertBeforeEnd {lines extra} {
    if {[llength $extra] == 0} {
        return $lines
    }
    for {set index [expr {[llength $lines] - 1}]} {$index >= 0} {incr index -1} {
        if {[regexp -nocase {^\s*\.end\s*$} [lindex $lines $index]]} {
            return [linsert $lines $index {*}$extra]
        }
    }
    return [list {*}$lines {*}$extra]
}

proc ::pauta::spice::KitLibrary {kit} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "spice run: PDK_ROOT is not set, so the $kit models cannot be found"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "spice run: $kit model library $library is missing"
    }
    return $library
}

# Take the next free numbered folder; mkdir without -p fails when another run took it
proc ::pauta::spice::NewFolder {root name} {
    file mkdir $root
    set number 1
    foreach existing [glob -nocomplain -directory $root -types d -tails $name-*] {
        if {[regexp "^[string map {. \\.} $name]-(\[0-9\]+)\$" $existing -> taken] && $taken >= $number} {
            set number [expr {$taken + 1}]
        }
    }
    while {[catch {exec mkdir [file join $root $name-$number]}]} {
        incr number
        if {$number > 1000000} {
            error "spice run: cannot make a run folder under $root"
        }
    }
    return [file join $root $name-$number]
}

proc ::pauta::spice::ReadLines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc ::pauta::spice::WriteText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::pauta::spice::IsNumber {value} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
}

# ngspice runner tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib pauta spice.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-spice-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set ::pauta::spice::root [file join $scratch runs]

# Run a deck whose ngspice stand-in prints the given log text and exits with a status
proc fakeRun {text status args} {
    global cases scratch
    set log [file join $scratch fake-[incr ::fakeCount].txt]
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
    set saved $::pauta::spice::program
    set ::pauta::spice::program [list sh [file join $cases print_file.sh] $log $status]
    try {
        return [::pauta::spice::run [file join $cases divider.sp] {*}$args]
    } finally {
        set ::pauta::spice::program $saved
    }
}

# Good runs
test spice-good-1 {divider returns its print, echo and meas figures} -body {
    set figures [::pauta::spice::run [file join $cases divider.sp]]
    list [lsort [dict keys $figures]] [expr {[dict get $figures v(mid)] == 0.75}] \
        [dict get $figures vmid_mv] [expr {abs([dict get $figures vavg] - 0.75) < 1e-9}]
} -result {{v(mid) vavg vmid_mv} 1 750 1}

test spice-good-2 {requested figures that are printed pass} -body {
    dict get [::pauta::spice::run [file join $cases divider.sp] -figures {vmid_mv v(mid)}] vmid_mv
} -result 750

test spice-good-3 {each run gets its own numbered folder with one-thread settings} -body {
    set before [glob -nocomplain -directory $::pauta::spice::root -tails divider-*]
    ::pauta::spice::run [file join $cases divider.sp]
    ::pauta::spice::run [file join $cases divider.sp]
    set after [glob -nocomplain -directory $::pauta::spice::root -tails divider-*]
    set new [lsort [lmap folder $after {expr {$folder in $before ? [continue] : $folder}}]]
    set channel [open [file join $::pauta::spice::root [lindex $new 0] .spiceinit]]
    set settings [read $channel]
    close $channel
    list [llength $new] $settings
} -result [list 2 "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"]

test spice-good-4 {-folder runs in the named folder} -body {
    set folder [file join $scratch named]
    ::pauta::spice::run [file join $cases divider.sp] -folder $folder
    lsort [glob -directory $folder -tails -types f * .*]
} -result {.spiceinit divider.sp ngspice.err ngspice.log}

test spice-good-5 {-params overrides the deck's own .param} -body {
    list [dict get [::pauta::spice::run [file join $cases params.sp]] i_ma] \
        [dict get [::pauta::spice::run [file join $cases params.sp] -params {rload 2k}] i_ma]
} -result {1.000000e+00 5.000000e-01}

test spice-good-6 {-temp sets the simulation temperature} -body {
    list [dict get [::pauta::spice::run [file join $cases temp.sp]] r_kohm] \
        [dict get [::pauta::spice::run [file join $cases temp.sp] -temp 127] r_kohm]
} -result {1.000000e+00 2.000000e+00}

test spice-good-7 {a relative include is found from the deck's folder} -body {
    dict get [::pauta::spice::run [file join $cases include.sp]] v(mid)
} -result 7.500000e-01

test spice-good-8 {-process loads the kit, and ss gives less current than tt} -body {
    set folder [file join $scratch kit-tt]
    set typical [dict get [::pauta::spice::run [file join $cases kit_nfet.sp] -process tt -temp 27 -folder $folder] id_ua]
    set channel [open [file join $folder kit_nfet.sp]]
    set head [lrange [split [read $channel] \n] 0 2]
    close $channel
    set slow [dict get [::pauta::spice::run [file join $cases kit_nfet.sp] -process ss -temp 27] id_ua]
    list [lindex $head 0] [lindex $head 1] [lindex $head 2] \
        [expr {$typical > 14.0 && $typical < 14.8}] [expr {$slow < 0.95 * $typical}]
} -result [list "nfet_01v8_lvt drain current from the kit models" \
    ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27" 1 1]

# Figures that fail
test spice-figure-1 {a garbled figure line fails} -body {
    ::pauta::spice::run [file join $cases garbled.sp] -figures f_mhz
} -returnCodes error -match regexp -result {not numbers.*f_mhz = 1\.2\.3\nlog: .*/ngspice\.log$}

test spice-figure-2 {a nan figure fails} -body {
    ::pauta::spice::run [file join $cases nan.sp] -figures f_mhz
} -returnCodes error -match regexp -result {not numbers.*f_mhz = nan\nlog: .*/ngspice\.log$}

test spice-figure-3 {a missing figure fails and is named} -body {
    ::pauta::spice::run [file join $cases divider.sp] -figures {vmid_mv f_mhz i_ua}
} -returnCodes error -match regexp -result {figures not printed by .*divider\.sp: f_mhz i_ua\nlog: .*/ngspice\.log$}

test spice-figure-4 {a garbled figure fails without a figure list} -body {
    ::pauta::spice::run [file join $cases garbled.sp]
} -returnCodes error -match glob -result {*not numbers*f_mhz = 1.2.3*}

test spice-figure-5 {a garbled figure that is not requested is left out} -body {
    dict keys [::pauta::spice::run [file join $cases garbled.sp] -figures v(in)]
} -result v(in)

test spice-figure-6 {a figure printed as failed fails} -body {
    fakeRun "f_mhz = failed\n" 0
} -returnCodes error -match glob -result {*reported errors*f_mhz = failed*log: *}

# ngspice errors
test spice-error-1 {an unknown model fails} -body {
    ::pauta::spice::run [file join $cases bad_model.sp]
} -returnCodes error -match regexp -result {could not find a valid modelname.*\nlog: .*/ngspice\.log$}

test spice-error-2 {an unknown control command fails} -body {
    ::pauta::spice::run [file join $cases bad_command.sp]
} -returnCodes error -match regexp -result {reported errors.*no such command.*\nlog: .*/ngspice\.log$}

test spice-error-3 {a failed measure fails} -body {
    ::pauta::spice::run [file join $cases failed_measure.sp]
} -returnCodes error -match regexp -result {reported errors.*failed!.*\nlog: .*/ngspice\.log$}

test spice-error-4 {each error form in a log fails} -body {
    set passed {}
    foreach line {
        "Error: something went wrong"
        "error: something went wrong"
        "ERROR: fatal error in ngspice, exit(1)"
        "Fatal error in the solver"
        "tran simulation(s) aborted"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06"
        "could not find a valid modelname"
        "foo: no such command available in ngspice"
        "Unable to open the file"
        "x1 a b is not a valid SPICE line"
        "Undefined parameter [vdd]"
        " meas tran tcross when v(a)=5 failed!"
        "Warning from checkvalid: vector zz is not available or has zero length."
    } {
        if {![catch {fakeRun "v(mid) = 7.5e-01\n$line\n" 0} message]} {
            lappend passed $line
        } elseif {[string first [string trim $line] $message] < 0 || ![string match "*\nlog: *" $message]} {
            lappend passed "$line: $message"
        }
    }
    set passed
} -result {}

test spice-error-5 {a non-zero exit fails with its status} -body {
    fakeRun "v(mid) = 7.5e-01\n" 3
} -returnCodes error -match glob -result {*exited with status 3*log: */ngspice.log}

test spice-error-6 {a missing ngspice fails} -body {
    set saved $::pauta::spice::program
    set ::pauta::spice::program nosuch-ngspice-program
    try {
        ::pauta::spice::run [file join $cases divider.sp]
    } finally {
        set ::pauta::spice::program $saved
    }
} -returnCodes error -result "spice run: nosuch-ngspice-program is not on the PATH, so [file join $cases divider.sp] cannot be run"

test spice-error-7 {lines that are not figures are ignored} -body {
    fakeRun "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\nv(mid) = 7.5e-01\n" 0
} -result {v(mid) 7.5e-01}

# Bad arguments
test spice-argument-1 {a missing deck fails} -body {
    ::pauta::spice::run [file join $cases nosuch.sp]
} -returnCodes error -result "spice run: deck [file join $cases nosuch.sp] is missing or unreadable"

test spice-argument-2 {an unknown kit fails and names the known ones} -body {
    ::pauta::spice::run [file join $cases divider.sp] -kit nokit
} -returnCodes error -result {spice run: kit 'nokit' is not known; known kits: sky130}

test spice-argument-3 {an unknown process fails} -body {
    ::pauta::spice::run [file join $cases divider.sp] -process xx
} -returnCodes error -result {spice run: process 'xx' is not one of: tt ss ff sf fs}

test spice-argument-4 {an unknown option fails} -body {
    ::pauta::spice::run [file join $cases divider.sp] -corner tt
} -returnCodes error -match glob -result {spice run: unknown option -corner*}

test spice-argument-5 {a run folder that is not empty fails} -body {
    set folder [file join $scratch used]
    file mkdir $folder
    close [open [file join $folder old.log] w]
    ::pauta::spice::run [file join $cases divider.sp] -folder $folder
} -returnCodes error -result "spice run: run folder [file join $scratch used] is not empty"

test spice-argument-6 {a parameter that is not a number fails} -body {
    ::pauta::spice::run [file join $cases params.sp] -params {rload {}}
} -returnCodes error -result {spice run: parameter rload value '' is not a number}

# ngspice's error output goes to a file of its own, and its error lines still fail the run
test spice-error-8 {an error line in the error output is found beside a clean log} -body {
    set folder [file join $scratch streams]
    file mkdir $folder
    set log [file join $folder ngspice.log]
    foreach {path text} [list $log "v_out = 0.5\n" [::pauta::spice::ErrorFile $log] "Note: Starting dynamic gmin stepping\nError: no such vector vout\n"] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    list [file tail [::pauta::spice::ErrorFile $log]] [::pauta::spice::ErrorLines $log]
} -result {ngspice.err {Error: no such vector vout}}

file delete -force $scratch
cleanupTests

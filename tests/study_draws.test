# Mismatch draws study tests

package require tcltest
namespace import ::tcltest::*
set workspace [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] study-draws-test-[pid]]
file mkdir $workspace
configure -verbose {start pass error} -tmpdir $workspace {*}$argv

set project [file dirname [file dirname [file normalize [info script]]]]
set logs [file join $project tests cases study_draws]

# Copy the script into a scratch tree, so that its build folder lies there and not in the project
set root [makeDirectory draws_root]
set script [file join $root design study draws run.tcl]
file mkdir [file dirname $script]
file copy -force [file join $project design study draws run.tcl] $script
set bin [file join $root bin]
file mkdir $bin

# Write a stand-in signoff that reads scenario.tcl beside it and writes the folders of a freq run
set standIn [file join $bin signoff]
set handle [open $standIn w]
puts $handle "#!/bin/sh\n# \\\nexec [list [info nameofexecutable]] \"\$0\" \"\$@\""
puts $handle [string map [list @LOGS@ [list $logs]] {
set here [file dirname [file normalize [info script]]]
set scenario [dict create exit 0 exitAt {} runs {}]
source [file join $here scenario.tcl]
set handle [open [file join $here calls.txt] a]
puts $handle $argv
close $handle

# Read the options of sim
set options [dict create]
set at [dict create]
set words [lassign $argv subcommand]
while {[llength $words]} {
    set words [lassign $words word]
    switch -- $word {
        -j - --corner - --samples - --out {
            set words [lassign $words value]
            dict set options $word $value
        }
        --at {
            set words [lassign $words value]
            dict set at {*}[split $value =]
        }
        --schematic {}
        default {
            lappend positional $word
        }
    }
}
if {$subcommand ne "sim" || [dict get $options --samples] < 2} {
    puts "SIGNOFF ERROR: --at takes NAME=VALUES, and --samples 0, or 2 or more"
    exit 2
}

# Empty the output folder as signoff does
set out [dict get $options --out]
file delete -force $out
file mkdir [file join $out spec freq]
close [open [file join $out .signoff] w]

proc writeRun {folder seed text} {
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle "* run at stand-in\n.option seed=$seed \n.include cells.spice\n.end"
    close $handle
    if {$text ne ""} {
        set handle [open [file join $folder run.log] w]
        puts -nonewline $handle $text
        close $handle
    }
}

proc measured {value} {
    set handle [open [file join @LOGS@ measured.txt]]
    set text [read $handle]
    close $handle
    return [string map [list @F_MHZ@ $value] $text]
}

# Write the nominal run and every sample
set corner [dict get $options --corner]
set point "${corner}_temp_[expr {double([dict get $at temp])}]_vdd_[expr {double([dict get $at vdd])}]"
writeRun [file join $out spec freq $point] 0 [measured 1.0]
for {set seed 1} {$seed <= [dict get $options --samples]} {incr seed} {
    set folder [file join $out spec freq ${point}_sample_$seed]
    set run [expr {[dict exists $scenario runs $seed] ? [dict get $scenario runs $seed] : {measured 1.0}}]
    lassign $run kind value
    switch -- $kind {
        measured {
            writeRun $folder $seed [measured $value]
        }
        log {
            set handle [open [file join @LOGS@ $value]]
            writeRun $folder $seed [read $handle]
            close $handle
        }
        nolog {
            writeRun $folder $seed ""
        }
        seed {
            writeRun $folder $value [measured 1.0]
        }
        corner {
            writeRun [file join $out spec freq [string map [list ${corner}_ ${value}_] $point]_sample_$seed] $seed [measured 1.0]
        }
        none {}
    }
}
puts "freq $corner temp=[dict get $at temp] vdd=[dict get $at vdd] mismatch: stand-in run"
exit [expr {[dict exists $scenario exitAt $corner] ? [dict get $scenario exitAt $corner] : [dict get $scenario exit]}]
}]
close $handle
file attributes $standIn -permissions 0755

# Run the study on a scenario and return its exit code, the rows of summary.txt and its output
proc study {scenario args} {
    global bin script root env
    set handle [open [file join $bin scenario.tcl] w]
    puts $handle [list set scenario [dict merge [dict create exit 0 exitAt {} runs {}] $scenario]]
    close $handle
    file delete [file join $bin calls.txt]
    set env(SIGNOFF) [file join $bin signoff]
    set env(CORES) 2

    set code 0
    try {
        set output [exec [info nameofexecutable] $script {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    set rows {}
    set summary [file join $root build study draws summary.txt]
    if {[file exists $summary]} {
        set handle [open $summary]
        foreach line [split [string trim [read $handle]] \n] {
            if {[string match "error *" $line]} {
                lappend rows $line
            } elseif {![string match #* $line] && ![string match point\t* $line]} {
                lappend rows [split $line \t]
            }
        }
        close $handle
    }
    return [list $code $rows $output]
}

proc calls {} {
    global bin
    set handle [open [file join $bin calls.txt]]
    set text [string trim [read $handle]]
    close $handle
    return [split $text \n]
}

# Measured samples
test draws-measured {measured samples give the point's row, and the run asks for its point} -body {
    lassign [study {runs {1 {measured 0.95} 2 {measured 0.85} 3 {measured 1.05}}} tt_27_1v0 -samples 3] code rows
    list $code $rows [lrange [lindex [calls] 0] 0 end-2]
} -result {0 {{tt_27_1v0 3 0 - - 0 - 0.8500 1.0500}} {sim -j 2 signoff/pauta_osc.toml freq --schematic --corner tt --at vdd=1.0 --at temp=27 --samples 3}}

test draws-min-max-order {the least and greatest f_mhz are found in both orders} -body {
    set result {}
    foreach runs {
        {1 {measured 0.91} 2 {measured 1.12} 3 {measured 1.0}}
        {1 {measured 1.12} 2 {measured 0.91} 3 {measured 1.0}}
        {1 {measured 1.0} 2 {measured 9.1e-01} 3 {measured 1.12}}
    } {
        lassign [study [list runs $runs] tt_27_1v0 -samples 3] code rows
        lappend result $code [lrange [lindex $rows 0] end-1 end]
    }
    set result
} -result {0 {0.9100 1.1200} 0 {0.9100 1.1200} 0 {0.9100 1.1200}}

# Range limits
test draws-below-range {0.6999 MHz is out of range} -body {
    lassign [study {runs {2 {measured 0.6999}}} tt_27_1v0 -samples 3] code rows
    list $code [lindex $rows 0]
} -result {0 {tt_27_1v0 3 0 - - 1 2 0.6999 1.0000}}

test draws-above-range {1.3001 MHz is out of range} -body {
    lassign [study {runs {3 {measured 1.3001}}} tt_27_1v0 -samples 3] code rows
    list $code [lindex $rows 0]
} -result {0 {tt_27_1v0 3 0 - - 1 3 1.0000 1.3001}}

test draws-inside-range {0.7001 and 1.2999 MHz are in range} -body {
    lassign [study {runs {1 {measured 0.7001} 2 {measured 1.2999}}} tt_27_1v0 -samples 3] code rows
    list $code [lindex $rows 0]
} -result {0 {tt_27_1v0 3 0 - - 0 - 0.7001 1.2999}}

test draws-range-ends {0.7 and 1.3 MHz themselves are in range} -body {
    lassign [study {runs {1 {measured 1.3} 2 {measured 0.7}}} tt_27_1v0 -samples 2] code rows
    list $code [lindex $rows 0]
} -result {0 {tt_27_1v0 2 0 - - 0 - 0.7000 1.3000}}

test draws-both-outside {samples outside both ends are listed in seed order} -body {
    lassign [study {runs {1 {measured 1.31} 3 {measured 0.69}}} tt_27_1v0 -samples 3] code rows
    list $code [lindex $rows 0]
} -result {0 {tt_27_1v0 3 0 - - 2 1,3 0.6900 1.3100}}

# Stopped samples
test draws-stopped-late {a sample whose tlast alone failed is stopped and had started} -body {
    lassign [study {runs {2 {log stopped_tlast.txt}}} tt_27_1v0 -samples 3] code rows
    list $code [lindex $rows 0]
} -result {0 {tt_27_1v0 3 1 2 2 0 - 1.0000 1.0000}}

test draws-stopped-early {a sample whose tfirst and tlast failed is stopped and had not started} -body {
    lassign [study {runs {1 {log stopped_tlast.txt} 3 {log stopped_both.txt}}} tt_27_1v0 -samples 3] code rows
    list $code [lindex $rows 0]
} -result {0 {tt_27_1v0 3 2 1,3 1 0 - 1.0000 1.0000}}

test draws-all-stopped {a point with no measured sample has no range} -body {
    lassign [study {runs {1 {log stopped_both.txt} 2 {log stopped_tlast.txt}}} tt_27_1v0 -samples 2] code rows
    list $code [lindex $rows 0]
} -result {0 {tt_27_1v0 2 2 1,2 2 0 - - -}}

# Broken samples
test draws-other-error {an ngspice error besides the failed measures fails the study} -body {
    lassign [study {runs {2 {log timestep.txt}}} tt_27_1v0 -samples 3] code rows output
    list $code $rows $output
} -match glob -result {1 {{error tt_27_1v0: *sample_2/run.log: doAnalyses: TRAN:  Timestep too small*}} *}

test draws-error-with-figure {an error line next to a printed f_mhz fails the study} -body {
    lassign [study {runs {1 {log measured_error.txt}}} tt_27_1v0 -samples 2] code rows output
    list $code $output
} -match glob -result {1 {*sample_1/run.log prints f_mhz but also: Error: unknown subckt*}}

test draws-other-measure {a failed measure other than tfirst and tlast fails the study} -body {
    lassign [study {runs {2 {log other_measure.txt}}} tt_27_1v0 -samples 2] code rows output
    list $code $output
} -match glob -result {1 {*sample_2/run.log: the measure tmid failed*}}

test draws-truncated-log {a log with no f_mhz and no failed measure fails the study} -body {
    lassign [study {runs {2 {log truncated.txt}}} tt_27_1v0 -samples 2] code rows output
    list $code $output
} -match glob -result {1 {*sample_2/run.log: no f_mhz and no failed measure*}}

test draws-garbled-figure {an f_mhz that is no number fails the study} -body {
    lassign [study {runs {2 {measured 0.8x}}} tt_27_1v0 -samples 2] code rows output
    list $code $output
} -match glob -result {1 {*sample_2/run.log: no f_mhz and no failed measure*}}

test draws-nan-figure {an f_mhz of nan fails the study} -body {
    lassign [study {runs {1 {measured nan}}} tt_27_1v0 -samples 2] code rows output
    list $code $output
} -match glob -result {1 {*sample_1/run.log: no f_mhz and no failed measure*}}

test draws-missing-folder {a missing sample folder fails the study} -body {
    lassign [study {runs {2 {none}}} tt_27_1v0 -samples 3] code rows output
    list $code $output
} -match glob -result {1 {*tt_27_1v0 has 2 sample runs, not 3*}}

test draws-missing-log {a sample folder without run.log fails the study} -body {
    lassign [study {runs {3 {nolog}}} tt_27_1v0 -samples 3] code rows output
    list $code $output
} -match glob -result {1 {*sample_3/run.log is missing*}}

test draws-wrong-seed {a sample folder whose deck draws another seed fails the study} -body {
    lassign [study {runs {2 {seed 5}}} tt_27_1v0 -samples 3] code rows output
    list $code $output
} -match glob -result {1 {*sample_2/run.sp does not draw seed 2*}}

test draws-other-point {a sample folder of another corner fails the study} -body {
    lassign [study {runs {2 {corner ff}}} tt_27_1v0 -samples 3] code rows output
    list $code $output
} -match glob -result {1 {*ff_temp_27.0_vdd_1.0_sample_2 belongs to another point than tt_27_1v0*}}

# Exit codes of signoff
test draws-exit-1 {exit 1 with every sample read passes} -body {
    lassign [study {exit 1 runs {1 {measured 1.35}}} tt_27_1v0 -samples 2] code rows
    list $code $rows
} -result {0 {{tt_27_1v0 2 0 - - 1 1 1.0000 1.3500}}}

test draws-exit-2 {exit 2 fails the study even with every sample written} -body {
    lassign [study {exit 2} tt_27_1v0 -samples 2] code rows output
    list $code $rows $output
} -match glob -result {1 {{error tt_27_1v0: * ended with 2}} *}

test draws-exit-3 {exit 3 fails the study} -body {
    lassign [study {exit 3} tt_27_1v0 -samples 2] code rows output
    list $code $output
} -match glob -result {1 {*ended with 3*1 of 1 points could not be read*}}

test draws-no-signoff {a signoff command that cannot start fails the study} -body {
    set handle [open [file join $bin scenario.tcl] w]
    close $handle
    set env(SIGNOFF) [file join $bin no_such_signoff]
    set code 0
    try {
        exec [info nameofexecutable] $script tt_27_1v0 -samples 2 2>@1
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
} -match glob -result {1 {*no such file or directory*1 of 1 points could not be read*}}

test draws-keeps-going {a broken point leaves the other points read, and fails the study} -body {
    lassign [study {exitAt {ff 2} runs {2 {measured 0.75}}} tt_27_1v0 ff_85_0v9 -samples 2] code rows output
    list $code $rows [llength [calls]]
} -match glob -result {1 {{tt_27_1v0 2 0 - - 0 - 0.7500 1.0000} {error ff_85_0v9: * ended with 2}} 2}

test draws-every-point {no point names run all five points at their own corner, temperature and supply} -body {
    lassign [study {} -samples 2] code rows
    set asked {}
    foreach call [calls] {
        lappend asked [lrange $call 7 11]
    }
    list $code [lmap row $rows {lindex $row 0}] $asked
} -result {0 {tt_27_1v0 ff_85_0v9 ss_m20_0v9 ss_85_0v9 ff_m20_0v9} {{tt --at vdd=1.0 --at temp=27} {ff --at vdd=0.9 --at temp=85} {ss --at vdd=0.9 --at temp=-20} {ss --at vdd=0.9 --at temp=85} {ff --at vdd=0.9 --at temp=-20}}}

# Options
test draws-samples-zero {-samples 0 is refused before any run} -body {
    lassign [study {} tt_27_1v0 -samples 0] code rows output
    list $code [file exists [file join $bin calls.txt]] $output
} -match glob -result {1 0 {*-samples takes a count of at least 1*}}

test draws-samples-one {-samples 1 fails, because signoff takes 2 samples or more} -body {
    lassign [study {} tt_27_1v0 -samples 1] code rows output
    list $code $output
} -match glob -result {1 {*--samples 0, or 2 or more*ended with 2*}}

test draws-cores {CORES of 0 is refused, 1 runs} -body {
    set result {}
    foreach cores {0 1} {
        set handle [open [file join $bin scenario.tcl] w]
        close $handle
        file delete [file join $bin calls.txt]
        set env(SIGNOFF) [file join $bin signoff]
        set env(CORES) $cores
        set code 0
        try {
            exec [info nameofexecutable] $script tt_27_1v0 -samples 2 2>@1
        } trap CHILDSTATUS {output options} {
            set code [lindex [dict get $options -errorcode] 2]
        }
        lappend result $code [file exists [file join $bin calls.txt]]
    }
    set result
} -result {1 0 0 1}

test draws-unknown-point {an unknown point name is refused} -body {
    lassign [study {} tt_27_1v1] code rows output
    list $code $output
} -match glob -result {1 {*unknown point or option tt_27_1v1*}}

cleanupTests
file delete -force $workspace

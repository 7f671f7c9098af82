# Supply study tests

package require tcltest
namespace import ::tcltest::*
set workspace [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] study-supply-test-[pid]]
file mkdir $workspace
configure -verbose {start pass error} -tmpdir $workspace {*}$argv

set project [file dirname [file dirname [file normalize [info script]]]]
set netlists [file join $project tests cases study_supply]

# Copy the script into a scratch tree, so that its build folder lies there and not in the project
set root [makeDirectory supply_root]
set script [file join $root design study supply run.tcl]
file mkdir [file dirname $script] [file join $root cells]
file copy -force [file join $project design study supply run.tcl] $script
file copy -force [file join $netlists pauta_cmp.spice] [file join $root cells pauta_cmp.spice]
set bin [file join $root bin]
file mkdir $bin

# Write stand-ins for make and signoff that read scenario.tcl beside them and note each call in calls.txt
set header "#!/bin/sh\n# \\\nexec [list [info nameofexecutable]] \"\$0\" \"\$@\""
set common {
set here [file dirname [file normalize [info script]]]
set scenario [dict create]
source [file join $here scenario.tcl]
set handle [open [file join $here calls.txt] a]
puts $handle [list [file tail [info script]] {*}$argv]
close $handle

proc option {args} {
    global scenario
    set value [lindex $args end]
    if {[dict exists $scenario {*}[lrange $args 0 end-1]]} {
        set value [dict get $scenario {*}[lrange $args 0 end-1]]
    }
    return $value
}
}
set handle [open [file join $bin make] w]
puts $handle $header
puts $handle $common
puts $handle {exit [option make 0]}
close $handle

set handle [open [file join $bin signoff] w]
puts $handle $header
puts $handle $common
puts $handle [string map [list @NETLISTS@ [list $netlists]] {
proc readFile {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Empty the output folder as signoff does
proc openJob {out} {
    file delete -force $out
    file mkdir $out
    writeFile [file join $out .signoff] ""
}

# Read the options
set words [lassign $argv subcommand]
set options [dict create]
set positional {}
while {[llength $words]} {
    set words [lassign $words word]
    if {$word in {-j --out --to}} {
        set words [lassign $words value]
        dict set options $word $value
    } elseif {$word ne "--schematic"} {
        lappend positional $word
    }
}

switch -- $subcommand {
    validate {
        exit [option validate 0]
    }
    extract {
        openJob [dict get $options --out]
        set netlist [option extract extracted.spice]
        if {$netlist ne ""} {
            writeFile [file join [dict get $options --to] pauta_cmp.spice] [readFile [file join @NETLISTS@ $netlist]]
            puts "wrote [file join [dict get $options --to] pauta_cmp.spice]"
        }
        exit [option extractExit 0]
    }
    sim {}
    default {
        puts "SIGNOFF ERROR: no command $subcommand"
        exit 2
    }
}

# Write the figures of every point, with other values on the schematic so that a mix-up shows
set config [lindex $positional 0]
set kind [expr {[string match *extracted* $config] ? "extracted" : "schematic"}]
set out [dict get $options --out]
openJob $out
set comparator [readFile [expr {$kind eq "extracted" ? "build/study/supply/extracted/pauta_cmp.spice" : "cells/pauta_cmp.spice"}]]
set suffix [option $kind suffix ""]
set table "row,where,value,unit,netlist\n"
foreach {p process} {0 tt 1 ss 2 ff} {
    foreach {t temp} {0 -20 1 27 2 85} {
        set point [list $process $temp]
        set dfreq [expr {1 + $p + 0.25*$t + ($kind eq "schematic" ? 0.5 : 0)}]
        set f1 [expr {0.9 + 0.01*$p + 0.001*$t}]
        set figures [dict create dfreq_pct $dfreq f1_mhz $f1 f2_mhz [expr {$f1 + 0.02}] f3_mhz [expr {$f1 + 0.04}]]
        foreach {name value} [option $kind figure $point {}] {
            dict set figures $name $value
        }
        if {$point ni [option $kind drop {}]} {
            append table "supply,$process temp=$temp$suffix,[option $kind garble $point [format %g $dfreq]],%,schematic\n"
        }
        if {$point in [option $kind nofolder {}]} {
            continue
        }
        set run [file join $out spec supply ${process}_temp_$temp$suffix]
        set log "No. of Data Rows : 9730\n"
        dict for {name value} $figures {
            if {$value ne ""} {
                append log "$name = $value\n"
            }
        }
        append log "Note: Simulation executed from .control section \n"
        if {$point ni [option $kind nolog {}]} {
            writeFile [file join $run run.log] $log
        }
        set cells $comparator
        if {[dict exists $scenario $kind cells $point]} {
            set cells [readFile [file join @NETLISTS@ [dict get $scenario $kind cells $point]]]
        }
        writeFile [file join $run cells.spice] "* The cells of bench supply\n* pauta_osc\n$cells\n.subckt pauta_osc vdd vss vc out\nxcmp vdd vss vc vref ibias q pauta_cmp\n.ends pauta_osc\n"
        writeFile [file join $run run.sp] "* run at $process, 1.0 V, $temp C\n.include cells.spice\n.end\n"
    }
}
if {![option $kind novalues 0]} {
    writeFile [file join $out spec values.csv] $table
}
puts "row supply on the stand-in; runs in [file join $out spec]"
exit [option $kind exit 0]
}]
close $handle
file attributes [file join $bin make] -permissions 0755
file attributes [file join $bin signoff] -permissions 0755
set env(PATH) $bin:$env(PATH)

# Run the study on a scenario and return its exit code, results.tsv and its output
proc study {scenario} {
    global bin script root env
    set handle [open [file join $bin scenario.tcl] w]
    puts $handle [list set scenario $scenario]
    close $handle
    file delete [file join $bin calls.txt]
    set env(SIGNOFF) [file join $bin signoff]

    set code 0
    try {
        set output [exec [info nameofexecutable] $script 2>@1]
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    set table {}
    set results [file join $root build study supply results.tsv]
    if {[file exists $results]} {
        set handle [open $results]
        foreach line [split [string trim [read $handle]] \n] {
            if {![string match #* $line]} {
                lappend table [split $line \t]
            }
        }
        close $handle
    }
    return [list $code $table $output]
}

proc calls {} {
    global bin
    set handle [open [file join $bin calls.txt]]
    set text [string trim [read $handle]]
    close $handle
    return [split $text \n]
}

# Whole study
test supply-table {nine points on both comparators give the table} -body {
    lassign [study {}] code table output
    list $code [llength $table] [lindex $table 0] [lindex $table 1] [lindex $table 4] [lindex $table 9] \
        [regexp {every extracted run holds the pauta_cmp of \S+ \(4 capacitors\)} $output] \
        [regexp {every schematic run holds the pauta_cmp of cells/pauta_cmp.spice \(0 capacitors\)} $output]
} -result {0 10 {process temp_c dfreq_pct_extracted f_0v9_mhz f_1v0_mhz f_1v1_mhz dfreq_pct_schematic} {tt -20 1.00 0.900 0.920 0.940 1.50} {ss -20 2.00 0.910 0.930 0.950 2.50} {ff 85 3.50 0.922 0.942 0.962 4.00} 1 1}

test supply-steps {the study builds, extracts, validates and runs both configurations} -body {
    study {}
    lmap call [calls] {lrange $call 0 1}
} -result {make {signoff extract} {signoff validate} {signoff sim} {signoff sim}}

test supply-configurations {the extracted configuration runs first, then the schematic one} -body {
    study {}
    lmap call [lrange [calls] 3 4] {lrange $call 4 7}
} -match glob -result {{design/study/supply/pauta_osc_extracted.toml supply --schematic --out} {signoff/pauta_osc.toml supply --schematic --out}}

test supply-decimal-temps {run folders and rows that write -20.0 are read} -body {
    lassign [study {extracted {suffix .0} schematic {suffix .0}}] code table
    list $code [lindex $table 1]
} -result {0 {tt -20 1.00 0.900 0.920 0.940 1.50}}

# Exit codes of signoff
test supply-exit-1 {exit 1 with every figure present passes} -body {
    lassign [study {extracted {exit 1} schematic {exit 1}}] code table
    list $code [llength $table] [lindex $table 9]
} -result {0 10 {ff 85 3.50 0.922 0.942 0.962 4.00}}

test supply-exit-2 {exit 2 of the extracted run fails} -body {
    lassign [study {extracted {exit 2}}] code table output
    list $code $output
} -match glob -result {1 {*sim design/study/supply/pauta_osc_extracted.toml ended with 2}}

test supply-exit-2-schematic {exit 2 of the schematic run fails} -body {
    lassign [study {schematic {exit 2}}] code table output
    list $code $output
} -match glob -result {1 {*sim signoff/pauta_osc.toml ended with 2}}

test supply-failed-leaves-no-table {a failed study leaves no table of an earlier run} -body {
    lassign [study {}] first
    lassign [study {schematic {exit 2}}] code table
    list $first $code $table
} -result {0 1 {}}

# Values and figures
test supply-missing-point {a point missing from values.csv fails} -body {
    lassign [study {extracted {drop {{ss 27}}}}] code table output
    list $code $output
} -match glob -result {1 {*pauta_osc_extracted.toml gave no dfreq_pct at ss, 27 C}}

test supply-missing-point-schematic {a point missing from the schematic values.csv fails} -body {
    lassign [study {schematic {drop {{ff -20}}}}] code table output
    list $code $output
} -match glob -result {1 {*signoff/pauta_osc.toml gave no dfreq_pct at ff, -20 C}}

test supply-garbled-value {a value in values.csv that is no number fails} -body {
    lassign [study {extracted {garble {{tt 85} 1.2.3}}}] code table output
    list $code $output
} -match glob -result {1 {*gave no dfreq_pct at tt, 85 C}}

test supply-empty-value {an empty value in values.csv fails} -body {
    lassign [study {schematic {garble {{tt 27} {}}}}] code table output
    list $code $output
} -match glob -result {1 {*gave no dfreq_pct at tt, 27 C}}

test supply-garbled-figure {a printed figure of nan fails} -body {
    lassign [study {extracted {figure {{ss 85} {f2_mhz nan}}}}] code table output
    list $code $output
} -match glob -result {1 {*ss_temp_85/run.log prints no f2_mhz}}

test supply-garbled-figure-text {a printed figure with trailing letters fails} -body {
    lassign [study {extracted {figure {{tt 27} {f1_mhz 0.93x}}}}] code table output
    list $code $output
} -match glob -result {1 {*tt_temp_27/run.log prints no f1_mhz}}

test supply-infinite-figure {a printed figure of inf fails} -body {
    lassign [study {extracted {figure {{ss 27} {f3_mhz inf}}}}] code table output
    list $code $output
} -match glob -result {1 {*ss_temp_27/run.log prints no f3_mhz}}

test supply-infinite-value {a value of inf in values.csv fails} -body {
    lassign [study {schematic {garble {{ff 27} inf}}}] code table output
    list $code $output
} -match glob -result {1 {*signoff/pauta_osc.toml gave no dfreq_pct at ff, 27 C}}

test supply-missing-figure {a figure not printed fails} -body {
    lassign [study {extracted {figure {{ff 27} {f3_mhz {}}}}}] code table output
    list $code $output
} -match glob -result {1 {*ff_temp_27/run.log prints no f3_mhz}}

test supply-no-values {a run without values.csv fails} -body {
    lassign [study {extracted {novalues 1}}] code table output
    list $code $output
} -match glob -result {1 {*extracted_runs/spec/values.csv was not written}}

test supply-no-run-folder {a point in values.csv without its run folder fails} -body {
    lassign [study {schematic {nofolder {{tt -20}}}}] code table output
    list $code $output
} -match glob -result {1 {*signoff/pauta_osc.toml gave no dfreq_pct at tt, -20 C}}

test supply-no-log {a run folder without its run.log fails} -body {
    lassign [study {schematic {nolog {{ss -20}}}}] code table output
    list $code $output
} -match glob -result {1 {*couldn't open "*ss_temp_-20/run.log": no such file or directory}}

test supply-no-log-extracted {an extracted run folder without its run.log fails} -body {
    lassign [study {extracted {nolog {{ff 85}}}}] code table output
    list $code $output
} -match glob -result {1 {*couldn't open "*ff_temp_85/run.log": no such file or directory}}

# Extracted netlist
test supply-no-capacitors {an extracted netlist with no capacitors fails} -body {
    lassign [study {extract extracted_no_caps.spice}] code table output
    list $code [llength [calls]] $output
} -match glob -result {1 2 {*extracted/pauta_cmp.spice holds no parasitic capacitors}}

test supply-one-capacitor {an extracted netlist with one capacitor passes} -body {
    lassign [study {extract extracted_one_cap.spice}] code table output
    list $code [llength $table] [regexp {\(1 capacitors\)} $output]
} -result {0 10 1}

test supply-no-extraction {an extraction that writes no netlist fails} -body {
    lassign [study {extract {}}] code table output
    list $code $output
} -match glob -result {1 {*couldn't open "build/study/supply/extracted/pauta_cmp.spice": no such file or directory}}

test supply-extract-exit {an extraction that exits with 1 fails} -body {
    lassign [study {extractExit 1}] code table output
    list $code $output
} -match glob -result {1 {*extract failed}}

test supply-no-comparator {an extracted netlist without pauta_cmp fails} -body {
    lassign [study {extract extracted_no_subckt.spice}] code table output
    list $code $output
} -match glob -result {1 {*extracted/pauta_cmp.spice holds no subcircuit pauta_cmp}}

# Comparator of every run
test supply-other-extracted {an extracted run with another comparator than the extracted one fails} -body {
    lassign [study {extracted {cells {{ss 85} extracted_other.spice}}}] code table output
    list $code $output
} -match glob -result {1 {*ss_temp_85/cells.spice holds another pauta_cmp than build/study/supply/extracted/pauta_cmp.spice}}

test supply-schematic-in-extracted {an extracted run that holds the schematic comparator fails} -body {
    lassign [study {extracted {cells {{tt -20} pauta_cmp.spice}}}] code table output
    list $code $output
} -match glob -result {1 {*tt_temp_-20/cells.spice holds another pauta_cmp than build/study/supply/extracted/pauta_cmp.spice}}

test supply-extracted-in-schematic {a schematic run that holds the extracted comparator fails} -body {
    lassign [study {schematic {cells {{ff 85} extracted.spice}}}] code table output
    list $code $output
} -match glob -result {1 {*ff_temp_85/cells.spice holds another pauta_cmp than cells/pauta_cmp.spice}}

# Other steps
test supply-make-fails {a failed make stops the study before extraction} -body {
    lassign [study {make 2}] code table output
    list $code [llength [calls]] $output
} -match glob -result {1 1 {*make failed}}

test supply-validate-fails {a failed validation stops the study before the runs} -body {
    lassign [study {validate 2}] code table output
    list $code [llength [calls]] $output
} -match glob -result {1 3 {*validate design/study/supply/pauta_osc_extracted.toml failed}}

test supply-no-signoff {a signoff command that cannot start fails the study} -body {
    set handle [open [file join $bin scenario.tcl] w]
    close $handle
    set env(SIGNOFF) [file join $bin no_such_signoff]
    set code 0
    try {
        exec [info nameofexecutable] $script 2>@1
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
} -match glob -result {1 {*no such file or directory*}}

cleanupTests
file delete -force $workspace

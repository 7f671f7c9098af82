# Resistor coefficient study tests

package require tcltest
namespace import ::tcltest::*
set workspace [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] study-tc-test-[pid]]
file mkdir $workspace
configure -verbose {start pass error} -tmpdir $workspace {*}$argv

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases study_tc]
source [file join $project design study tc run.tcl]

set scratch [makeDirectory tc_scratch]

proc lines {path} {
    return [split [string trim [::tc::readFile $path]] \n]
}

# Scaled netlists
test tc-scale-two {both resistors are scaled and the transistor is left as it is} -body {
    set folder [file join $scratch two]
    set count [::tc::scaleCells [list [file join $cases two_resistors.spice]] $folder 1.5]
    set written [lines [file join $folder two_resistors.spice]]
    set source [lines [file join $cases two_resistors.spice]]
    list $count [lindex $written 2] [lindex $written 3] [expr {[lindex $written 4] eq [lindex $source 4]}] \
        [expr {[lreplace $written 2 3] eq [lreplace $source 2 3]}]
} -result {2 {Xra top mid vss sky130_fd_pr__res_xhigh_po_0p35 l=15} {Xrb mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.3} 1 1}

test tc-scale-none {a netlist with no resistor is refused and nothing is written} -body {
    set folder [file join $scratch none]
    set code [catch {::tc::scaleCells [list [file join $cases no_resistor.spice]] $folder 1.5} message]
    list $code [file exists $folder] $message
} -match glob -result {1 0 {no sky130_fd_pr__res_xhigh_po_0p35 was scaled in *no_resistor.spice}}

test tc-scale-other-width {a res_xhigh_po of another width is refused} -body {
    ::tc::scaleCells [list [file join $cases other_width.spice]] [file join $scratch other] 1.5
} -returnCodes error -match glob -result {*holds another res_xhigh_po than sky130_fd_pr__res_xhigh_po_0p35*l=10}

# Printed figures
test tc-figures {f_mhz and f_tc_mhz are read from their logs} -body {
    list [::tc::figure [file join $cases run.log] f_mhz] [::tc::figure [file join $cases post.log] f_tc_mhz]
} -result {1.22449 1.3682}

test tc-no-tc {a log without f_tc_mhz fails} -body {
    ::tc::figure [file join $cases post_no_tc.log] f_tc_mhz
} -returnCodes error -match glob -result {*post_no_tc.log prints no f_tc_mhz}

test tc-nan {an f_tc_mhz of nan fails} -body {
    ::tc::figure [file join $cases post_nan.log] f_tc_mhz
} -returnCodes error -match glob -result {*post_nan.log prints f_tc_mhz = nan, which is not a number}

# Tolerance
test tc-just-past {an error of 2.01 % fails, above and below} -body {
    list [::tc::overLimit [list [list tt_m20_1v0 [::tc::errorPct 1.0201 1.0]]]] \
        [::tc::overLimit [list [list ss_m20_0v9 [::tc::errorPct 0.9799 1.0]]]]
} -result {tt_m20_1v0 ss_m20_0v9}

test tc-just-under {an error of 1.99 % passes, above and below} -body {
    list [::tc::overLimit [list [list tt_m20_1v0 [::tc::errorPct 1.0199 1.0]]]] \
        [::tc::overLimit [list [list ss_m20_0v9 [::tc::errorPct 0.9801 1.0]]]]
} -result {{} {}}

test tc-worst-order {the largest error in magnitude is the worst in both orders} -body {
    set small {tt_m20_1v0 1.5}
    set large {ss_m20_0v9 -2.5}
    list [::tc::worst [list $small $large]] [::tc::worst [list $large $small]]
} -result {{ss_m20_0v9 -2.5} {ss_m20_0v9 -2.5}}

cleanupTests
file delete -force $workspace

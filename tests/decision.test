# Comparator decision check tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-decision-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set ::pauta::spice::root [file join $scratch runs]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc writeText {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc readText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Put the oscillator's cells and one comparator into one netlist, as signoff does
proc netlist {name comparator} {
    set text ""
    foreach cell {pauta_osc pauta_iref pauta_vref pauta_pulse} {
        append text [readText [file join $::root cells $cell.spice]]
    }
    append text [readText $comparator]
    return [writeText $name.spice $text]
}

# Run bin/pauta decision from the project root and return exit status, stdout and stderr
proc decision {args} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set here [pwd]
    cd $root
    try {
        set status [catch {exec [info nameofexecutable] [file join $root bin pauta] decision {*}$args 2> $errors} output]
    } finally {
        cd $here
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output [string trimright [readText $errors]]]
}

# Run the check once for a comparator at ff, 85 C, 0.9 V and keep the outcome
proc check {name comparator design} {
    global checks scratch
    if {![info exists checks($name)]} {
        puts "decision: checking $name at ff, 85 C, 0.9 V"
        set folder [file join $scratch check-$name]
        set start [clock milliseconds]
        lassign [decision -process ff -netlist [netlist $name $comparator] -design $design \
            -temps 85 -supplies 0.9 -folder $folder] status output message
        set checks($name) [dict create status $status output $output message $message folder $folder]
        puts "decision: $name gave [lindex [regexp -inline -line {^margin_sigma = .*$} $output] 0] in\
            [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    }
    return $checks($name)
}

# The margin of each end of a run, to full precision, from the points that its log echoes
proc endMargins {run} {
    set points [::pauta::decision::ReadPoints [file join [dict get $run folder] decision.log]]
    set margins {}
    foreach end {low high} {
        dict set margins $end [::pauta::decision::EndMargin $points t85_v0p9_$end]
    }
    return $margins
}

# The adverse signs that the run's log echoes, as point -> list of signs in pair order
proc signs {run} {
    set signs {}
    foreach {-> point index sign} [regexp -all -inline -line {^sign (\S+) (\d+) (-?1)$} \
            [readText [file join [dict get $run folder] decision.log]]] {
        dict lappend signs $point $sign
    }
    return $signs
}

proc printedMargin {run} {
    if {![regexp -line {^margin_sigma = (\S+)$} [dict get $run output] -> margin]} {
        return ""
    }
    return $margin
}

# Unit cases: crossing
puts "decision: crossing, worst and the echoed points"

# 1 at push 2 and -3 at push 3 cross a quarter of the way, at 2 + 1 / 4
test decision-crossing-1 {a sign change between two steps is interpolated} -body {
    ::pauta::decision::crossing {0 1 2 3} {4 3 1 -3}
} -result 2.25

test decision-crossing-2 {a value of exactly zero gives its own push} -body {
    ::pauta::decision::crossing {0 1 2 3} {4 3 1 0}
} -result 3.0

test decision-crossing-3 {a search that never crosses gives its last push} -body {
    ::pauta::decision::crossing {0 0.1 0.2 0.3} {4 3 2 1e-12}
} -result 0.3

test decision-crossing-4 {a first value at zero or below gives the first push} -body {
    list [::pauta::decision::crossing {0.5 1 2} {0 3 -1}] [::pauta::decision::crossing {0.5 1 2} {-2 3 -1}]
} -result {0.5 0.5}

test decision-crossing-5 {only the first crossing counts} -body {
    ::pauta::decision::crossing {0 1 2 3 4} {1 -1 1 1 -1}
} -result 0.5

foreach {name pushes values} {
    longer  {0 1 2}  {1 0}
    shorter {0 1}    {1 0 -1}
    single  {0}      {1}
} {
    test decision-crossing-bad-$name "mismatched or too short searches fail: $name" -body {
        ::pauta::decision::crossing $pushes $values
    } -returnCodes error -result {a search needs at least two pushes and one value each}
}

# Unit cases: worst
test decision-worst-1 {the least margin is picked, in both orders} -body {
    set results {{27 1.0 low 3.2} {85 0.9 high 2.1}}
    list [::pauta::decision::worst $results] [::pauta::decision::worst [lreverse $results]]
} -result {{85 0.9 high 2.1} {85 0.9 high 2.1}}

test decision-worst-2 {of equal margins the first is kept} -body {
    ::pauta::decision::worst {{27 1.0 low 3.0} {85 0.9 high 3.0}}
} -result {27 1.0 low 3.0}

test decision-worst-3 {an empty list fails} -body {
    ::pauta::decision::worst {}
} -returnCodes error -result {the decision check gave no results}

foreach {name results bad} {
    text-first  {{27 1.0 low abc} {85 0.9 high 2.1}}  {27 1.0 low abc}
    text-later  {{27 1.0 low 3.2} {85 0.9 high 2.1x}} {85 0.9 high 2.1x}
    short       {{27 1.0 low 3.2} {85 0.9 2.1}}       {85 0.9 2.1}
} {
    test decision-worst-bad-$name "a garbled result fails: $name" -body {
        ::pauta::decision::worst $results
    } -returnCodes error -result "decision result '$bad' is not a temperature, supply, end and margin"
}

# Unit cases: the echoed points and the margin of one end
set pointFolder [file join $scratch points]
file mkdir $pointFolder
proc pointLog {name lines} {
    return [writeText [file join points $name] "Circuit: stand-in\n[join $lines \n]\nNote: done\n"]
}

test decision-points-1 {echoed points read by point and mode, other lines passed over} -body {
    ::pauta::decision::ReadPoints [pointLog good.log {
        "eval t85_v0p9_low held 3.0 1.01389E-08"
        "sign t85_v0p9_low 1 -1"
        "eval t85_v0p9_low held 8.0 -1.45e-07"
        "eval t85_v0p9_low free 3.0 0.5"
    }]
} -result {{t85_v0p9_low held} {{3.0 1.01389E-08} {8.0 -1.45e-07}} {t85_v0p9_low free} {{3.0 0.5}}}

foreach {name line} {
    text     "eval t85_v0p9_low held 3.0 abc"
    mode     "eval t85_v0p9_low hold 3.0 1e-9"
    short    "eval t85_v0p9_low held 3.0"
    long     "eval t85_v0p9_low held 3.0 1e-9 2"
    nan      "eval t85_v0p9_low held 3.0 nan"
    push     "eval t85_v0p9_low held \$mid 1e-9"
    note     "eval t27_v0p9_high held 3.0 -2.1Note: Starting dynamic gmin stepping"
} {
    test decision-points-bad-$name "a garbled point fails: $name" -body {
        ::pauta::decision::ReadPoints [pointLog bad-$name.log [list "eval t85_v0p9_low held 8.0 -1e-9" $line]]
    } -returnCodes error -result "[file join $pointFolder bad-$name.log]: line '$line' is not a point, a mode, a push and a value"
}

test decision-points-missing {a missing log fails} -body {
    ::pauta::decision::ReadPoints [file join $pointFolder nosuch.log]
} -returnCodes error -result "the check wrote no log [file join $pointFolder nosuch.log]"

# The bisection's points come in the order it tried them; the margin is the crossing of the
# closed bracket, 3.46875 + 0.078125 x 1 / (1 + 3) here, whatever the order
test decision-search-1 {points in any order give the crossing of the closed bracket} -body {
    set tried {{3.0 4} {8.0 -9} {5.5 -5} {4.25 -2} {3.625 -3} {3.3125 2} {3.46875 1} {3.546875 -3}}
    set points [dict create "p held" $tried "q held" [lreverse $tried]]
    list [::pauta::decision::SearchMargin $points "p held"] [::pauta::decision::SearchMargin $points "q held"]
} -result {3.48828125 3.48828125}

foreach {name points message} {
    missing   {{p free} {{3.0 1} {8.0 -1}}}          {the check echoed no points for p held}
    twice     {{p held} {{3.0 1} {8.0 -1} {8.0 -2}}} {the check echoed one push twice for p held}
    unprobed  {{p held} {{0 1} {2.5 -1}}}            {the check did not evaluate p held at the required 3.0 sigma}
    single    {{p held} {{3.0 1}}}                   {a search needs at least two pushes and one value each}
} {
    test decision-search-bad-$name "a search without its points fails: $name" -body {
        ::pauta::decision::SearchMargin $points "p held"
    } -returnCodes error -result $message
}

# Held drive crosses at 3.25 and the free output at 3.5, then the other way round
test decision-end-1 {an end's margin is the lesser of its two searches, in both orders} -body {
    set early {{3.0 1} {8.0 -1} {3.5 -1}}
    set late {{3.0 1} {8.0 -1} {4.0 -1}}
    list [::pauta::decision::EndMargin [dict create "a held" $early "a free" $late] a] \
        [::pauta::decision::EndMargin [dict create "a held" $late "a free" $early] a]
} -result {3.25 3.25}

test decision-end-2 {an end whose free search is missing fails} -body {
    ::pauta::decision::EndMargin [dict create "d held" {{3.0 1} {8.0 -1}}] d
} -returnCodes error -result {the check echoed no points for d free}

# Unit cases: the bisection in ngspice, on a stand-in whose value is a line or a dip in the
# push; the free search of each deck turns at a fixed 5 sigma
puts "decision: the bisection on stand-ins"

test decision-steps-1 {halvings leave a bracket no wider than the resolution} -body {
    list [::pauta::decision::Steps 5.0] [::pauta::decision::Steps 3.0] [::pauta::decision::Steps 0.1] \
        [::pauta::decision::Steps 0.05] [::pauta::decision::Steps 0.04]
} -result {7 6 1 0 0}

proc bisect {name value} {
    set lines [list "bisection stand-in $name" "vk k 0 0" "rk k 0 1k" .control]
    lappend lines {*}[::pauta::decision::Bisection "$name held" $value] {*}[::pauta::decision::Bisection "$name free" "5-v(k)"]
    lappend lines .endc .end
    set deck [writeText [file join bisect $name.sp] [join $lines \n]\n]
    set log [file join [file dirname $deck] $name.log]
    exec ngspice -b $deck > $log 2> [::pauta::spice::ErrorFile $log]
    set points [::pauta::decision::ReadPoints $log]
    return [list [::pauta::decision::SearchMargin $points "$name held"] \
        [llength [dict get $points "$name held"]] [::pauta::decision::EndMargin $points $name]]
}

foreach {name value margin count} {
    above    "4.3-v(k)"           4.3   9
    below    "2-v(k)"             2.0   8
    over     "3.02-v(k)"          3.02  9
    under    "2.98-v(k)"          2.98  8
    never    "9-v(k)"             8.0   2
    zero     "-1-v(k)"            0     2
    dip      "abs(v(k)-3)-0.1"    2.9   8
} {
    test decision-bisect-$name "the bisection finds the turn of a stand-in: $name" -body {
        lassign [bisect $name $value] found points least
        puts [format "decision: stand-in %s turns at %.4f sigma after %d points" $name $found $points]
        list [expr {abs($found - $margin) <= 0.05}] $points [expr {$least == min($found, 5.0)}]
    } -result [list 1 $count 1]
}

# Unit cases: the kit's mismatch slopes
puts "decision: kit slopes, devices and pair sigma"

test decision-slope-1 {the low-threshold slopes are read from the kit} -body {
    list [::pauta::decision::slope nfet_01v8_lvt] [::pauta::decision::slope pfet_01v8_lvt]
} -result {5.456e-03 1.089e-02}

test decision-slope-2 {a model without a slope fails} -body {
    ::pauta::decision::slope nfet_03v3_nvt
} -returnCodes error -result "[file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice] gives no threshold mismatch slope for nfet_03v3_nvt"

# Change PDK_ROOT for one call and put it back
proc withKit {value script} {
    global env
    set saved $env(PDK_ROOT)
    if {$value eq "unset"} {
        unset env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $value
    }
    try {
        uplevel 1 $script
    } finally {
        set env(PDK_ROOT) $saved
    }
}

test decision-slope-3 {an unset PDK_ROOT fails} -body {
    withKit unset {::pauta::decision::slope nfet_01v8_lvt}
} -returnCodes error -result {PDK_ROOT is not set, so the kit's mismatch model cannot be read}

test decision-slope-4 {an empty PDK_ROOT fails} -body {
    withKit "" {::pauta::decision::slope nfet_01v8_lvt}
} -returnCodes error -result {PDK_ROOT is not set, so the kit's mismatch model cannot be read}

test decision-slope-5 {a kit folder without the mismatch file fails} -body {
    withKit $scratch {::pauta::decision::slope nfet_01v8_lvt}
} -returnCodes error -result "the kit's mismatch parameters [file join $scratch sky130A libs.tech combined continuous models_global.spice] are missing"

# Unit cases: subcircuits and devices
set ownText [readText [file join $root cells pauta_cmp.spice]]
set firstText [readText [file join $cases decision_first.spice]]

test decision-subcircuit-1 {a subcircuit's body comes without its .subckt and .ends lines} -body {
    lassign [::pauta::decision::subcircuit ".subckt a p q\n* note\nXm1 p q 0 0 sky130_fd_pr__nfet_01v8_lvt\n+ w=1 l=1\n.ends a\n.subckt b p\n.ends b\n" a] header body
    list $header $body
} -result {{.subckt a p q} {{* note} {Xm1 p q 0 0 sky130_fd_pr__nfet_01v8_lvt  w=1 l=1}}}

test decision-subcircuit-2 {a missing subcircuit fails} -body {
    ::pauta::decision::subcircuit $ownText pauta_osc
} -returnCodes error -result {the netlist has no subcircuit pauta_osc}

test decision-subcircuit-3 {a subcircuit without .ends fails} -body {
    ::pauta::decision::subcircuit [regsub -line {^\.ends.*$} $ownText {}] pauta_cmp
} -returnCodes error -result {subcircuit pauta_cmp has no .ends}

test decision-subcircuit-4 {a subcircuit whose .ends is missing before the next .subckt fails} -body {
    ::pauta::decision::subcircuit ".subckt a p q\nXm1 p q 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.subckt b p q\nR1 p q 1k\n.ends b\n" a
} -returnCodes error -result {subcircuit a has no .ends}

test decision-devices-1 {the first comparator gives its devices with units grouped} -body {
    set devices [::pauta::decision::devices [lindex [::pauta::decision::subcircuit $firstText pauta_cmp] 1]]
    list [dict get $devices min1] [llength [dict get $devices mtail instances]] [dict get $devices msa gate]
} -result {{instances {min1_1 min1_2} model pfet_01v8_lvt w 4 l 0.35 gate inp} 5 out}

set unit "sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5"
foreach {name body message} [list \
    width   [list "Xm1_1 d g s b $unit" "Xm1_2 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5"] {the units of device m1 differ} \
    length  [list "Xm1_1 d g s b $unit" "Xm1_2 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1"] {the units of device m1 differ} \
    model   [list "Xm1_1 d g s b $unit" "Xm1_2 d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5"] {the units of device m1 differ} \
    gate    [list "Xm1_1 d g s b $unit" "Xm1_2 d h s b $unit"] {the units of device m1 differ} \
    kit     [list "Xm1 d g s b nfet_custom w=1 l=0.5"] {device m1 is not a kit transistor (nfet_custom)} \
    short   [list "Xr1 a b sky130_fd_pr__res_xhigh_po_0p35 l=10"] {device line 'Xr1 a b sky130_fd_pr__res_xhigh_po_0p35 l=10' has too few fields} \
    width-text [list "Xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1u l=0.5"] {device line 'Xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1u l=0.5' has no number for w} \
] {
    test decision-devices-bad-$name "a bad device fails: $name" -body {
        ::pauta::decision::devices $body
    } -returnCodes error -result $message
}

# Unit cases: pair sigma against hand values from the kit slopes
# min1, min2: pfet, 4 x 0.35 um x 2 units = 2.8 um2 each, 1.089e-2 x sqrt(2 / 2.8) = 9.2037e-3 V
# mtail, mhys: pfet, 2 x 4 x 7 = 56 um2 and 0.9 x 4 = 3.6 um2, 1.089e-2 x sqrt(1/56 + 1/3.6) = 5.9211e-3 V
# mds, mfa: nfet, 0.42 x 4 = 1.68 um2 and 0.42 x 4 x 7 = 11.76 um2, 5.456e-3 x sqrt(1/1.68 + 1/11.76) = 4.5000e-3 V
test decision-sigma-1 {pair sigma matches the hand values for three pairs of the design} -body {
    set devices [::pauta::decision::devices [lindex [::pauta::decision::subcircuit $ownText pauta_cmp] 1]]
    list [near [::pauta::decision::pairSigma $devices min1 min2] 9.2037e-3 1e-4] \
        [near [::pauta::decision::pairSigma $devices mtail mhys] 5.9211e-3 1e-4] \
        [near [::pauta::decision::pairSigma $devices mds mfa] 4.5000e-3 1e-4] \
        [expr {[::pauta::decision::pairSigma $devices min2 min1] == [::pauta::decision::pairSigma $devices min1 min2]}]
} -result {1 1 1 1}

test decision-sigma-2 {a pair naming a device the netlist lacks fails} -body {
    set devices [::pauta::decision::devices [lindex [::pauta::decision::subcircuit $ownText pauta_cmp] 1]]
    ::pauta::decision::pairSigma $devices min1 mla
} -returnCodes error -result {pair min1 mla: the netlist has no device mla}

# Unit cases: the check copy of the comparator
puts "decision: the check copy and its deck"

# In the first comparator mtail is 1 x 2 x 5 = 10 um2 and mhys 0.46 x 2 = 0.92 um2, so the pair's
# sigma is 1.089e-2 x sqrt(1/10 + 1/0.92) = 1.18644e-2 V
test decision-copy-1 {gates on the output are held and each pair's second device gets its push} -body {
    lassign [::pauta::decision::subcircuit $firstText pauta_cmp] header body
    set devices [::pauta::decision::devices $body]
    set copy [split [::pauta::decision::checkCopy $header $body $devices {{min1 min2} {mtail mhys}} n2 out] \n]
    list [lsearch -all -inline -regexp $copy {^Xm(sa|bn|bp|in2_1|hys) }] [lsearch -all -inline $copy bpush*]
} -result {{{Xmhys hys push2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.46 l=2} {Xmin2_1 b push1 tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35} {Xmsa a chk_hold hys vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35} {Xmbn outb chk_hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35} {Xmbp outb chk_hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1}} {{bpush1 push1 inn v = 0.00920373*v(chk_k)*v(chk_s1)} {bpush2 push2 ibias v = 0.0118644*v(chk_k)*v(chk_s2)}}}

test decision-copy-2 {a device that is the second of two pairs carries both pushes in series} -body {
    set body [list "Xm1 d1 g1 s s $unit" "Xm2 d2 g2 s s $unit" "Xm3 d3 g3 s s $unit"]
    set copy [split [::pauta::decision::checkCopy ".subckt c d1 d2" $body [::pauta::decision::devices $body] {{m1 m2} {m3 m2}} d1 d2] \n]
    list [lsearch -inline $copy Xm2*] {*}[lmap line [lsearch -all -inline $copy bpush*] {lrange $line 0 2}]
} -result [list "Xm2 d2 push2 s s $unit" {bpush1 push1 g2} {bpush2 push2 push1}]

# Unit cases: the deck and the run, failing before ngspice
set firstDesign [file join $cases decision_first.tcl]
set options [dict create -cmp pauta_cmp -top pauta_osc -input vc -level g -temps 85 -supplies 0.9]

test decision-deck-1 {a netlist without the top cell fails} -body {
    ::pauta::decision::deck {} [readText [file join $cases decision_first.spice]] \
        [::pauta::design::load $firstDesign] $options
} -returnCodes error -result {the netlist has no subcircuit pauta_osc}

test decision-deck-2 {a top cell without the level net fails} -body {
    ::pauta::decision::deck {} [readText [netlist deck-level [file join $cases decision_first.spice]]] \
        [::pauta::design::load $firstDesign] [dict replace $options -level nosuch]
} -returnCodes error -result {the top cell pauta_osc has no net nosuch}

test decision-deck-3 {a pair that the netlist's comparator lacks fails} -body {
    ::pauta::decision::deck {} [readText [netlist deck-pair [file join $root cells pauta_cmp.spice]]] \
        [::pauta::design::load $firstDesign] $options
} -returnCodes error -result {pair mla mlb: the netlist has no device mla}

test decision-run-1 {a design without pairs fails} -body {
    ::pauta::decision::run {} "" [file join $cases netlist_small.tcl] [file join $scratch run-nopairs] $options
} -returnCodes error -result "[file join $cases netlist_small.tcl] names no pairs or no decision node and output"

# Command line, failing before any simulation
puts "decision: command line options and the verdict"

foreach {name option value} {
    text      -temps    {85 abc}
    nan       -temps    nan
    infinite  -temps    inf
    hex       -temps    0x55
    empty     -temps    {}
    supply    -supplies {0.9 1.0V}
} {
    test decision-cli-bad-$name "an option that is not a list of numbers fails: $name" -body {
        decision -process ff -netlist [file join $scratch nosuch.spice] $option $value
    } -result [list 1 {} "pauta: $option needs a list of numbers, not '$value'"]
}

test decision-cli-unknown {an unknown option fails} -body {
    lindex [decision -corner ff] 2
} -match glob -result {pauta: unknown option -corner; usage: pauta decision *}

test decision-cli-process {an unknown process fails} -body {
    decision -process xx -netlist [file join $scratch nosuch.spice]
} -result {1 {} {pauta: process 'xx' is not one of: tt ss ff sf fs}}

test decision-cli-netlist {a missing netlist fails} -body {
    decision -process ff -netlist [file join $scratch nosuch.spice]
} -result [list 1 {} "pauta: netlist [file join $scratch nosuch.spice] is missing or unreadable"]

test decision-cli-signoff {without -process and outside signoff it fails} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    try {
        decision
    } finally {
        array set env $saved
    }
} -result {1 {} {pauta: SIGNOFF_HEADER is not set; give -process and -netlist outside signoff}}

# The verdict needs the check's results, so it is tested in this process with the run stubbed
proc verdict {results args} {
    rename ::pauta::decision::run ::pauta::decision::SavedRun
    proc ::pauta::decision::run {headerLines netlist designPath folder options} [list return $results]
    try {
        set code [catch {::pauta::cli::decision -netlist [file join $::cases decision_first.spice] \
            -folder [file join $::scratch verdict] {*}$args} message]
    } finally {
        rename ::pauta::decision::run {}
        rename ::pauta::decision::SavedRun ::pauta::decision::run
    }
    return [list $code $message]
}

test decision-verdict-1 {2.99 sigma fails outside signoff, in both orders} -body {
    set results {{85 0.9 low 3.01} {85 0.9 high 2.99}}
    list [verdict $results -process ff] [verdict [lreverse $results] -process ff]
} -result [lrepeat 2 {1 {2.99 sigma at ff, 85 C, 0.9 V, high end, under the 3 sigma required}}] \
    -match exact -output "decision ff 85 C 0.9 V, vc at the low end: 3.01 sigma\ndecision ff 85 C 0.9 V, vc at the high end: 2.99 sigma\nmargin_sigma = 2.99\ndecision ff 85 C 0.9 V, vc at the high end: 2.99 sigma\ndecision ff 85 C 0.9 V, vc at the low end: 3.01 sigma\nmargin_sigma = 2.99\n"

test decision-verdict-2 {3.01 sigma passes, and exactly 3 sigma passes} -body {
    list [verdict {{85 0.9 low 3.01} {27 1.0 high 3.5}} -process ff] [verdict {{85 0.9 low 3.0}} -process ff]
} -result {{0 {}} {0 {}}} -match glob -output "*margin_sigma = 3.01\n*margin_sigma = 3\n"

test decision-verdict-3 {under signoff 2.99 sigma is printed and left to the row} -body {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [file join $scratch header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases decision_first.spice]
    set env(SIGNOFF_DIR) $scratch
    set env(SIGNOFF_CORNER) ff_hot
    try {
        verdict {{85 0.9 low 2.99}}
    } finally {
        array unset env SIGNOFF_*
        array set env $saved
    }
} -result {0 {}} -output "decision ff_hot 85 C 0.9 V, vc at the low end: 2.99 sigma\nmargin_sigma = 2.99\n"

# Simulations at ff, 85 C, 0.9 V
set ownDesign [file join $root design pauta_cmp.tcl]
set ownCell [file join $root cells pauta_cmp.spice]

test decision-first-1 {the first comparator fails well under 3 sigma} -body {
    set run [check first [file join $cases decision_first.spice] $firstDesign]
    set margin [printedMargin $run]
    list [dict get $run status] [expr {$margin ne "" && $margin < 1.0}] \
        [string match {pauta: * sigma at ff, 85 C, 0.9 V, * end, under the 3 sigma required} [dict get $run message]]
} -result {1 1 1}

test decision-own-1 {the design's own comparator passes} -body {
    set run [check own $ownCell $ownDesign]
    set margin [printedMargin $run]
    list [dict get $run status] [dict get $run message] [expr {$margin ne "" && $margin >= 3.0}]
} -result {0 {} 1}

test decision-own-2 {the printed margin is the least of the ends' searches} -body {
    set run [check own $ownCell $ownDesign]
    set margins [endMargins $run]
    puts "decision: own comparator ends [dict map {end margin} $margins {format %.3f $margin}]"
    expr {abs([printedMargin $run] - min([dict get $margins low], [dict get $margins high])) < 1e-3}
} -result 1

test decision-own-3 {the check's deck pushes seven pairs and holds the gates on out} -body {
    set run [check own $ownCell $ownDesign]
    set deck [split [readText [file join [dict get $run folder] decision.sp]] \n]
    list [llength [lsearch -all $deck bpush*]] [llength [lsearch -all -regexp $deck {^X\S+ \S+ out }]] \
        [llength [lsearch -all -regexp $deck {^X\S+ \S+ chk_hold }]]
} -result {7 0 3}

# The offset's sign: min1 min2 declared the other way round
test decision-sign-1 {a pair declared in the other order gives the same margin at both ends} -body {
    set text [readText $ownDesign]
    if {[regsub -line {^pair min1 min2$} $text {pair min2 min1} text] != 1} {
        error "design/pauta_cmp.tcl has no line 'pair min1 min2'"
    }
    set swapped [check swapped $ownCell [writeText swapped.tcl $text]]
    set own [check own $ownCell $ownDesign]
    set result {}
    foreach end {low high} {
        set first [dict get [endMargins $own] $end]
        set second [dict get [endMargins $swapped] $end]
        puts [format "decision: %s end, min1 min2 %.3f sigma, min2 min1 %.3f sigma" $end $first $second]
        lappend result [expr {abs($first - $second) < 0.05}]
    }
    set result
} -result {1 1}

# With the push on min2's gate (inn), lowering inn toward inp is adverse at the low end, so its sign
# is -1 there and +1 at the high end; on min1's gate (inp) both signs turn over
test decision-sign-2 {the input pair's adverse sign differs between the ends and flips with the order} -body {
    set own [signs [check own $ownCell $ownDesign]]
    set swapped [signs [check swapped $ownCell [file join $scratch swapped.tcl]]]
    puts "decision: signs min1 min2 $own"
    puts "decision: signs min2 min1 $swapped"
    set result {}
    foreach point {t85_v0p9_low t85_v0p9_high} {
        lappend result [lindex [dict get $own $point] 0] [lindex [dict get $swapped $point] 0] \
            [expr {[lrange [dict get $own $point] 1 end] eq [lrange [dict get $swapped $point] 1 end]}]
    }
    set result
} -result {-1 1 1 1 -1 1}

test decision-sign-3 {the first comparator's log gives both signs at each end} -body {
    set signs [signs [check first [file join $cases decision_first.spice] $firstDesign]]
    puts "decision: signs first comparator $signs"
    list [dict keys $signs] {*}[lmap point [dict keys $signs] {lsort -unique [dict get $signs $point]}]
} -result {{t85_v0p9_low t85_v0p9_high} {-1 1} {-1 1}}

# The second simulation of the bisected margin: the check's own deck at ff, 85 C, 0.9 V with
# its control lines replaced by a sweep of the low end in steps of 0.1 sigma, at the signs
# that the check found
proc sweepDeck {run} {
    set deck [split [readText [file join [dict get $run folder] decision.sp]] \n]
    set lines [lrange $deck 0 [expr {[lsearch -exact $deck .control] - 1}]]
    lappend lines .control "option temp=85" "alter vsup dc = 0.9" "alter vmid dc = 0.45" "alter vend dc = 0" \
        "alter vhold dc = 0.9" "alter vsel dc = 1"
    foreach sign [dict get [signs $run] t85_v0p9_low] index [::pauta::decision::Indices [dict get [signs $run] t85_v0p9_low]] {
        lappend lines "alter vs$index dc = $sign"
    }
    lappend lines "dc vk 0 8 0.1" "let drive = -1*i(vmid)" "wrdata sweep-held.txt drive" "alter vsel dc = 0" \
        "dc vk 0 8 0.1" "let right = 0.5-v(chk_out)/0.9" "wrdata sweep-free.txt right" .endc .end
    return [writeText [file join sweep decision_sweep.sp] [join $lines \n]\n]
}

proc sweepCrossing {path} {
    set pushes {}
    set values {}
    foreach line [split [string trim [readText $path]] \n] {
        lassign $line push value
        lappend pushes $push
        lappend values $value
    }
    return [::pauta::decision::crossing $pushes $values]
}

test decision-sweep-1 {the bisected margin of the low end lies within one 0.1 sigma step of a sweep's} -body {
    set run [check own $ownCell $ownDesign]
    set deck [sweepDeck $run]
    set folder [file dirname $deck]
    file copy -force [file join [dict get $run folder] .spiceinit] $folder
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b decision_sweep.sp >& decision_sweep.log
    } finally {
        cd $here
    }
    set swept [expr {min([sweepCrossing [file join $folder sweep-held.txt]], [sweepCrossing [file join $folder sweep-free.txt]])}]
    set bisected [dict get [endMargins $run] low]
    puts [format "decision: low end at ff, 85 C, 0.9 V, bisected %.3f sigma, swept %.3f sigma" $bisected $swept]
    expr {abs($bisected - $swept) <= 0.1}
} -result 1

# A second, plain simulation of the low end: fixed sources in series with the same gates
# at the reported margin less and more 0.3 sigma, the output gates tied high, n2 free
proc plainDeck {signs} {
    global root env
    set design [::pauta::design::load [file join $root design pauta_cmp.tcl]]
    set kit [readText [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]]

    # Compute each pair's sigma from the design's sizes and the kit's slopes
    set seconds {}
    set sources {}
    set index 0
    foreach pair [dict get $design pairs] sign $signs {
        incr index
        set variance 0.0
        foreach name $pair {
            set device [dict get $design devices $name]
            regexp -line "sw_mm_vth0_sky130_fd_pr__[dict get $device model] = (\\S+)" $kit -> slope
            set variance [expr {$variance + $slope ** 2 / ([dict get $device w] * [dict get $device l] * [dict get $device units])}]
        }
        set second [lindex $pair 1]
        if {[dict exists $seconds $second]} {
            error "device $second is the second of two pairs"
        }
        dict set seconds $second $index
        set gate [lindex [dict get $design devices $second pins] 1]
        if {$gate eq "out"} {
            set gate vdd
        }
        lappend sources [format "vpush%d push%d %s dc {%.6g*push}" $index $index $gate [expr {$sign * sqrt($variance)}]]
    }

    # Copy the comparator with the pushes and the held gates
    set lines {}
    foreach line [split [string trimright [readText [file join $root cells pauta_cmp.spice]]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]]} {
            regsub {_[0-9]+$} [string range [lindex $fields 0] 1 end] {} name
            if {[lindex $fields 2] eq "out"} {
                lset fields 2 vdd
            }
            if {[dict exists $seconds $name]} {
                lset fields 2 push[dict get $seconds $name]
            }
            set line [join $fields]
        } elseif {[string match -nocase .ends* $line]} {
            lappend lines {*}$sources
        }
        lappend lines $line
    }

    set text "plain push deck of pauta_cmp in pauta_osc with vc at 0 V\n.param push=0\n"
    foreach cell {pauta_osc pauta_iref pauta_vref pauta_pulse} {
        append text [readText [file join $root cells $cell.spice]]
    }
    append text [join $lines \n]\n
    append text "vsup vdd 0 0.9\nvvc vc 0 0\nxtop vdd 0 vc out pauta_osc\n"
    append text ".control\nop\nlet q_v = v(xtop.q)\necho \"q_v = \$&q_v\"\n.endc\n.end\n"
    return [writeText plain.sp $text]
}

test decision-plain-1 {a plain deck holds the output right just under the margin and wrong just over it} -body {
    set run [check own $ownCell $ownDesign]
    set margin [dict get [endMargins $run] low]
    set deck [plainDeck [dict get [signs $run] t85_v0p9_low]]
    set levels {}
    foreach push [list [expr {$margin - 0.3}] [expr {$margin + 0.3}]] {
        set level [dict get [::pauta::spice::run $deck -process ff -temp 85 -params [list push $push] -figures q_v] q_v]
        puts [format "decision: plain deck at %.3f sigma, q at %.3f V" $push $level]
        lappend levels $level
    }
    list [expr {[lindex $levels 0] < 0.45}] [expr {[lindex $levels 1] > 0.45}]
} -result {1 1}

# A check that cannot run fails
test decision-run-2 {an ngspice run that fails fails the check} -body {
    set text [string map {"Xmxn x n2 vss vss sky130_fd_pr__nfet_01v8_lvt" "Xmxn x n2 vss vss sky130_fd_pr__nfet_01v8_nosuch"} \
        [readText [file join $cases decision_first.spice]]]
    lassign [decision -process ff -netlist [netlist broken [writeText broken_cmp.spice $text]] -design $firstDesign \
        -temps 85 -supplies 0.9 -folder [file join $scratch check-broken]] status output message
    list $status [string match "pauta: the decision check's ngspice run failed\n*\nlog: *decision.log" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests

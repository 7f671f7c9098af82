# Transient lock edge tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-lockedge-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set ::pauta::spice::root [file join $scratch runs]

set standin [file join $cases lockedge_standin.spice]
set header [file join $cases lockedge_header.spice]
set goodLog [file join $cases lockedge_good.txt]
set bench [file join $root benches lock.sp]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc readText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The map edges of the good log, and its probes
set goodEdges {0.1 {-0.06 0.06} 0.2 {-0.12 0.11}}
set goodProbes [dict get [::pauta::lockedge::ReadProbes $goodLog] probes]

# Unit cases: keys, brackets and halvings
puts "lockedge: keys, brackets and halvings"

test lockedge-key-1 {keys name the index in hundredths and the side} -body {
    list [::pauta::lockedge::Key 0.1 low] [::pauta::lockedge::Key 0.2 high]
} -result {m010_low m020_high}

test lockedge-searches-1 {searches come a key at a time, low before high} -body {
    ::pauta::lockedge::Searches {0.1 {-0.059 0.057} 0.2 {-0.119 0.113}}
} -result {{m010_low 0.1 low -0.059} {m010_high 0.1 high 0.057} {m020_low 0.2 low -0.119} {m020_high 0.2 high 0.113}}

foreach {name edges side edge} {
    zero     {0.1 {0 0.057}}         low  0
    above    {0.1 {0.01 0.057}}      low  0.01
    below    {0.1 {-0.059 -0.01}}    high -0.01
    text     {0.1 {-0.059 abc}}      high abc
} {
    test lockedge-searches-bad-$name "a map edge on the wrong side of f_n fails: $name" -body {
        ::pauta::lockedge::Searches $edges
    } -returnCodes error -result "the map's $side edge at m = 0.1 is '$edge', not a detuning on that side of f_n"
}

# The limit of 25 % passes d_t from d_map / 1.25 to d_map / 0.75
test lockedge-bracket-1 {the bracket runs from the inner end the limit passes to the outer one} -body {
    lassign [::pauta::lockedge::Bracket -0.06] inner outer
    list [near $inner -0.048] [near $outer -0.08]
} -result {1 1}

# The first half-width is 0.2667 of the edge and may end at 2.5 % of the inner end,
# 0.02 of the edge, so three halvings leave 0.0333 and four 0.0167
test lockedge-steps-1 {four halvings bring the half-width within a tenth of the limit} -body {
    lassign [::pauta::lockedge::Bracket 1.0] inner outer
    set half [expr {($outer - $inner) / 2.0}]
    set steps [::pauta::lockedge::Steps]
    list $steps [near [::pauta::lockedge::Resolution] 0.02] \
        [expr {$half / 2 ** $steps <= 0.02}] [expr {$half / 2 ** ($steps - 1) > 0.02}]
} -result {4 1 1 1}

# Unit cases: the deck
puts "lockedge: the deck"

test lockedge-bench-1 {the free run is bench lock's lines from after its title up to its injections} -body {
    set lines [split [readText $bench] \n]
    set part [::pauta::lockedge::BenchPart [readText $bench] $bench]
    set stop [lsearch -glob $lines {\* Both injections*}]
    list [expr {$part eq [lrange $lines 1 $stop-1]}] [lsearch -inline -regexp $part {^let ic }] \
        [llength [lsearch -all -regexp $part {^\.control}]]
} -result {1 {let ic = cvc*before} 1}

test lockedge-bench-2 {a bench without its injections fails} -body {
    ::pauta::lockedge::BenchPart "* title\n.control\ntran 5n 1u\n.endc\n.end\n" lock.sp
} -returnCodes error -result {lock.sp has no line that begins '* Both injections', so its free run cannot be reused}

test lockedge-bench-3 {a bench whose free run opens no control block fails} -body {
    ::pauta::lockedge::BenchPart "* title\nr1 a 0 1k\n* Both injections\n.end\n" lock.sp
} -returnCodes error -result {lock.sp opens no single .control block before '* Both injections'}

test lockedge-deck-1 {the deck holds the corner, the cells, the free run and one search a key} -body {
    set text [::pauta::lockedge::deck {{.include corner.spice}} $standin [readText $bench] $bench $goodEdges]
    set lines [split $text \n]
    set part [::pauta::lockedge::BenchPart [readText $bench] $bench]
    list [lrange $lines 1 2] [expr {[lrange $lines 3 [expr {[llength $part] + 2}]] eq $part}] \
        [lsearch -all -inline -glob $lines {\* m0*}] [lrange $lines end-2 end]
} -result [list [list {.include corner.spice} ".include $standin"] 1 \
    {{* m010_low: map edge -0.06} {* m010_high: map edge 0.06} {* m020_low: map edge -0.12} {* m020_high: map edge 0.11}} \
    {.endc .end {}}]

# The stop time counts 30 + 30 + 2 periods at the injection under f0 and at f0 over it
test lockedge-deck-2 {the stop time counts the edges at the slower of f_i and f0} -body {
    list [lsearch -inline -glob [::pauta::lockedge::Probe m010_low 0.1 low] {let stop *}] \
        [lsearch -inline -glob [::pauta::lockedge::Probe m010_high 0.1 high] {let stop *}]
} -result [list {let stop = $supply_time + 2.0*($start_time - $supply_time) + 62/$injection} \
    {let stop = $supply_time + 2.0*($start_time - $supply_time) + 62/$free_f0}]

test lockedge-deck-3 {a search bisects four times, then extends each way by up to two moves} -body {
    set lines [::pauta::lockedge::Search m010_low 0.1 low -0.06]
    list [lrange $lines 1 2] [lsearch -all -inline -glob $lines {repeat *}] \
        [lsearch -all -inline -glob $lines {let next *}] [llength [lsearch -all -glob $lines {tran *}]]
} -result {{{set inside = -0.048} {set outside = -0.08}} {{repeat 4} {repeat 3} {repeat 3}} {{let next = $detuning*1.5} {let next = $detuning/1.5}} 3}

# Unit cases: the echoed probes
puts "lockedge: reading the probes back"

test lockedge-read-1 {the good log gives the free run and every probe in order} -body {
    set read [::pauta::lockedge::ReadProbes $goodLog]
    list [dict get $read free] [dict keys [dict get $read probes]] \
        [lmap key [dict keys [dict get $read probes]] {llength [dict get $read probes $key]}] \
        [lindex [dict get $read probes m010_low] 1]
} -result {{1.105E+06 1.5E-07 2.75E-06} {m010_low m010_high m020_low m020_high} {4 4 5 5} {-0.056 1 4.2E-05 0.0038}}

# Replace one line of the good log and keep the copy in the scratch folder
proc logWith {name old new} {
    set text [readText $::goodLog]
    set start [string first $old $text]
    if {$start < 0} {
        error "lockedge test: the good log has no line '$old'"
    }
    return [writeText [file join logs $name.log] [string replace $text $start [expr {$start + [string length $old] - 1}] $new]]
}

set probeLine "probe m010_low -0.06 0 0.0022 0.071"
foreach {name line} {
    lock      "probe m010_low -0.06 yes 0.0022 0.071"
    lock-two  "probe m010_low -0.06 2 0.0022 0.071"
    text      "probe m010_low -0.06 0 abc 0.071"
    short     "probe m010_low -0.06 0 0.0022"
    long      "probe m010_low -0.06 0 0.0022 0.071 5"
    nan       "probe m010_low nan 0 0.0022 0.071"
    variable  "probe m010_low \$detuning 0 0.0022 0.071"
    note      "probe m010_low -0.06 0 0.0022 0.071Note: Starting dynamic gmin stepping"
} {
    test lockedge-read-bad-$name "a garbled probe fails with the log's path: $name" -body {
        set log [logWith $name $probeLine $line]
        ::pauta::lockedge::ReadProbes $log
    } -returnCodes error -result "[file join $scratch logs $name.log]: line '$line' is not a key, a detuning, a lock, an error and a span"
}

set freeLine "free 1.105E+06 1.5E-07 2.75E-06"
foreach {name line} {
    short     "free 1.105E+06 1.5E-07"
    text      "free 1.105E+06 abc 2.75E-06"
    zero      "free 0 1.5E-07 2.75E-06"
} {
    test lockedge-read-free-$name "a garbled free run fails: $name" -body {
        ::pauta::lockedge::ReadProbes [logWith free-$name $freeLine $line]
    } -returnCodes error -result "[file join $scratch logs free-$name.log]: line '$line' is not a free-running frequency, a charge current and a start"
}

test lockedge-read-free-missing {a log without the free run fails} -body {
    ::pauta::lockedge::ReadProbes [logWith free-missing $freeLine ""]
} -returnCodes error -result "[file join $scratch logs free-missing.log]: the free run's frequency and charge current are missing"

test lockedge-read-free-twice {a log with two free runs fails} -body {
    ::pauta::lockedge::ReadProbes [logWith free-twice $freeLine "$freeLine\n$freeLine"]
} -returnCodes error -result "[file join $scratch logs free-twice.log]: the free run is echoed twice"

test lockedge-read-missing {a missing log fails} -body {
    ::pauta::lockedge::ReadProbes [file join $scratch nosuch.log]
} -returnCodes error -result "the lock edge run wrote no log [file join $scratch nosuch.log]"

test lockedge-results-missing {a log without one key's probes fails with the log's path} -body {
    set text [join [lsearch -all -inline -not -glob [split [readText $goodLog] \n] {probe m020_high *}] \n]
    set log [writeText [file join logs key-missing.log] $text]
    ::pauta::lockedge::results $log $goodEdges
} -returnCodes error -result "the run echoed no probes for m020_high\nlog: [file join $scratch logs key-missing.log]"

# Unit cases: the edge from a bracket
puts "lockedge: edges, figures and the report"

# The bisection of m010_low went -0.064 no, -0.056 yes, -0.06 no, -0.058 yes
test lockedge-edge-1 {the edge is the middle of the last bracket, with the probes in either order} -body {
    set forward [dict create m010_low [dict get $goodProbes m010_low]]
    set backward [dict create m010_low [lreverse [dict get $goodProbes m010_low]]]
    list [::pauta::lockedge::Edge $forward m010_low -0.06] [::pauta::lockedge::Edge $backward m010_low -0.06]
} -result [lrepeat 2 {edge -0.059 locked -0.058 unlocked -0.06 bound 0}]

test lockedge-edge-2 {a search that locked at every midpoint closes on the outer end} -body {
    set edge [::pauta::lockedge::Edge $goodProbes m020_high 0.11]
    list [near [dict get $edge edge] 0.1448335] [dict get $edge locked] [dict get $edge unlocked]
} -result {1 0.143 0.146667}

test lockedge-edge-3 {a search that locked at no midpoint closes on the inner end} -body {
    ::pauta::lockedge::Edge $goodProbes m020_low -0.12
} -result {edge -0.098 locked -0.096 unlocked -0.1 bound 0}

# Map edge 0.06: bracket 0.048 to 0.08, moves out to 0.12 and 0.18, in to 0.032 and 0.02133
test lockedge-edge-4 {a move beyond the bracket gives the bracket it found} -body {
    set probes {m {{0.064 1} {0.072 1} {0.076 1} {0.078 1} {0.08 1} {0.12 0}}}
    ::pauta::lockedge::Edge $probes m 0.06
} -result {edge 0.1 locked 0.08 unlocked 0.12 bound 0}

test lockedge-edge-5 {a search still locked after its last move gives a bound} -body {
    set probes {m {{0.064 1} {0.072 1} {0.076 1} {0.078 1} {0.08 1} {0.12 1} {0.18 1}}}
    ::pauta::lockedge::Edge $probes m 0.06
} -result {edge 0.18 locked 0.18 unlocked {} bound 1}

test lockedge-edge-6 {a search never locked after its last move gives a bound} -body {
    set probes {m {{-0.064 0} {-0.056 0} {-0.052 0} {-0.05 0} {-0.048 0} {-0.032 0} {-0.0213333 0}}}
    ::pauta::lockedge::Edge $probes m -0.06
} -result {edge -0.0213333 locked {} unlocked -0.0213333 bound 1}

foreach {name probes message} {
    missing  {n {{-0.064 0}}}
        {the run echoed no probes for m}
    crossed  {m {{-0.064 1} {-0.056 0} {-0.06 1} {-0.058 1}}}
        {m locked at -0.064 beyond a probe at -0.056 that did not}
    wide     {m {{-0.064 0} {-0.056 1} {-0.06 0}}}
        {the search of m stopped at -0.056 to -0.06, wider than its resolution}
    side     {m {{-0.064 0} {0.056 1}}}
        {m was probed at 0.056, on the other side of f0 from the map edge -0.06}
    short    {m {{-0.064 1} {-0.072 1} {-0.076 1} {-0.078 1} {-0.08 1} {-0.12 1}}}
        {m locked at every probe but was not probed out to -0.18}
    shallow  {m {{-0.064 0} {-0.056 0} {-0.052 0} {-0.05 0} {-0.048 0}}}
        {m locked at no probe but was not probed in to -0.0213333}
} {
    test lockedge-edge-bad-$name "an inconsistent search fails: $name" -body {
        ::pauta::lockedge::Edge $probes m -0.06
    } -returnCodes error -result $message
}

# |-0.05897 - -0.0612| / 0.0612 = 0.00223 / 0.0612 = 3.6438 %
test lockedge-figure-1 {the figure is the distance of the map edge in percent of the transient one} -body {
    list [format %.4f [::pauta::lockedge::figure -0.05897 -0.0612]] [format %.4f [::pauta::lockedge::figure 0.0612 0.05897]]
} -result {3.6438 3.7816}

# 0.001 / 0.059, 0.009 / 0.069, 0.022 / 0.098 and 0.0348335 / 0.1448335
test lockedge-report-1 {the good log's figures match hand values} -body {
    set lines [::pauta::lockedge::Report tt [::pauta::lockedge::results $goodLog $goodEdges] 1.1029e6]
    lsearch -all -inline -regexp $lines {^\S+ = }
} -result {{m010_low_pct = 1.695} {m010_high_pct = 13.04} {m020_low_pct = 22.45} {m020_high_pct = 24.05} {map_m010_low_pct = -6} {transient_m010_low_pct = -5.9} {map_m010_high_pct = 6} {transient_m010_high_pct = 6.9} {map_m020_low_pct = -12} {transient_m020_low_pct = -9.8} {map_m020_high_pct = 11} {transient_m020_high_pct = 14.48} {f0_mhz = 1.105} {f_n_mhz = 1.1029} {ic_na = 150}}

test lockedge-report-2 {the report gives each probe and both edges of each key in readable lines} -body {
    set lines [::pauta::lockedge::Report tt [::pauta::lockedge::results $goodLog $goodEdges] 1.1029e6]
    list [llength [lsearch -all -glob $lines {lockedge tt * probe *}]] [lsearch -inline -glob $lines {lockedge tt m010_low: *}] \
        [llength [lsearch -all -glob $lines {*=*}]]
} -result {18 {lockedge tt m010_low: map -6.000 %, transient -5.900 % (locked at -5.800 %, not at -6.000 %), 1.69 % apart} 15}

test lockedge-report-3 {a bound is stated as one} -body {
    set results [dict create free {1e6 1e-7 2e-6} probes {} edges [dict create m010_high \
        [dict create edge 0.18 locked 0.18 unlocked "" bound 1 map 0.06 figure 66.6667]]]
    lsearch -inline -glob [::pauta::lockedge::Report tt $results 1e6] {lockedge tt m010_high: *}
} -result {lockedge tt m010_high: map +6.000 %, transient beyond +18.000 %, still locked there, at least 66.67 % apart}

# Lock criterion on the stand-in: one deck, one probe a case at detuning 0.02 (or 0.05 for
# the case outside the stand-in's range), each case's stand-in set by alterparam first
puts "lockedge: the lock criterion on the stand-in"

set standinDefaults {standin_offset 0 standin_high 0.065 standin_slip 0 standin_ahead 40 standin_back 50}

proc criterionRun {cases} {
    global header standin bench
    set lines [list "* lockedge criterion on the stand-in" ".include $header" ".include $standin" \
        {*}[::pauta::lockedge::BenchPart [readText $bench] $bench] {*}[::pauta::lockedge::Free]]
    foreach {name detuning params} $cases {
        foreach {param value} $params {
            lappend lines "alterparam $param = $value"
        }
        lappend lines "set detuning = $detuning" {*}[::pauta::lockedge::Probe $name 0.1 [expr {$detuning < 0 ? "low" : "high"}]]
        foreach {param value} $params {
            lappend lines "alterparam $param = [dict get $::standinDefaults $param]"
        }
    }
    lappend lines .endc .end
    set deck [writeText [file join criterion criterion.sp] [join $lines \n]\n]
    writeText [file join criterion .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set log [file join [file dirname $deck] criterion.log]
    set here [pwd]
    cd [file dirname $deck]
    try {
        exec ngspice -b criterion.sp > $log 2> [::pauta::spice::ErrorFile $log]
    } finally {
        cd $here
    }
    set errors [::pauta::spice::ErrorLines $log]
    if {$errors ne ""} {
        error "lockedge test: the criterion deck failed\n$errors\nlog: $log"
    }
    return [dict get [::pauta::lockedge::ReadProbes $log] probes]
}

# The slip leads by a cycle a third of the way into the window and falls back two thirds in
set tolerance $::pauta::lockedge::tolerance
set ahead [expr {$::pauta::lockedge::settle + $::pauta::lockedge::periods / 3.0}]
set back [expr {$::pauta::lockedge::settle + 2.0 * $::pauta::lockedge::periods / 3.0}]
set late [expr {$::pauta::lockedge::settle + $::pauta::lockedge::periods + 8}]
set start [clock milliseconds]
set criterion [criterionRun [list \
    locked     0.02  {} \
    outside    0.05  {standin_high 0.03} \
    over_high  0.02  [list standin_offset [expr {1.02 * $tolerance}]] \
    over_low   -0.02 [list standin_offset [expr {-1.02 * $tolerance}]] \
    under_high 0.02  [list standin_offset [expr {0.98 * $tolerance}]] \
    under_low  -0.02 [list standin_offset [expr {-0.98 * $tolerance}]] \
    slip       0.02  [list standin_slip 1 standin_ahead $ahead standin_back $back] \
    late_slip  0.02  [list standin_offset [expr {0.5 * $tolerance}] standin_slip 1 standin_ahead $late standin_back 1e9]]]
puts [format "lockedge: eight probes on the stand-in in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

proc criterion {name} {
    lassign [lindex [dict get $::criterion $name] 0] detuning locked error span
    puts [format "lockedge: stand-in %s: locked %d, mean error %.5f %%, phase span %.4f cycles" $name $locked [expr {100 * $error}] $span]
    return [list $locked $error $span]
}

test lockedge-criterion-locked {out at f_i locks} -body {
    lassign [criterion locked] locked error span
    list $locked [expr {$error < 1e-5}] [expr {$span < 1e-3}]
} -result {1 1 1}

# Out stays at f_n = f_i / 1.05, 4.76 % under f_i
test lockedge-criterion-outside {f_i outside the range does not lock} -body {
    lassign [criterion outside] locked error
    list $locked [near $error [expr {1 - 1 / 1.05}] 1e-3]
} -result {0 1}

foreach {name locked} {over_high 0 over_low 0 under_high 1 under_low 1} {
    test lockedge-criterion-$name "out at 1.02 times the tolerance from f_i fails and at 0.98 times passes: $name" -body {
        lassign [criterion $name] found error span
        set offset [expr {[string match over* $name] ? 1.02 : 0.98}]
        list $found [near $error [expr {$offset * $tolerance}] 1e-3] [expr {$span < 0.1}]
    } -result [list $locked 1 1]
}

test lockedge-criterion-slip {a cycle that slips and comes back fails on the phase span alone} -body {
    lassign [criterion slip] locked error span
    list $locked [expr {$error < $tolerance}] [expr {$span > $::pauta::lockedge::slip}]
} -result {0 1 1}

# A phase that creeps through the window and slips a cycle after it, as a probe just outside
# the lock range can near the map's ghost of the edge, is no lock
test lockedge-criterion-late-slip {a slow drift that slips after the window does not lock} -body {
    lassign [criterion late_slip] locked error span
    list $locked [expr {$error < $tolerance}]
} -result {0 1}

# Searches on the stand-in, which locks from -5.5 % to +6.5 % at any index. The bound
# searches move in to -0.2 / 1.25 / 1.5 / 1.5 and out to 0.02 / 0.75 x 1.5 x 1.5, so the
# figures are at least 0.2 / 0.07111 - 1 and 1 - 0.02 / 0.06
puts "lockedge: searches on the stand-in"

proc standinRun {name edges} {
    global header standin bench scratch
    set start [clock milliseconds]
    set results [::pauta::lockedge::run [list ".include $header"] $standin $bench $edges [file join $scratch $name]]
    puts [format "lockedge: stand-in searches %s in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $results
}
set searched [standinRun searches {0.1 {-0.06 0.06} 0.2 {-0.12 0.04}}]

test lockedge-standin-free {the free run gives the stand-in's frequency and charge current} -body {
    lassign [dict get $searched free] f0 ic
    list [near $f0 1e6 1e-5] [near $ic 1e-7 1e-3]
} -result {1 1}

test lockedge-standin-bisect {a bisection closes on the stand-in's edges after four probes} -body {
    lmap key {m010_low m010_high} edge {-0.055 0.065} {
        set found [dict get $searched edges $key]
        list [llength [dict get $searched probes $key]] [near [dict get $found edge] $edge 1e-4] [dict get $found bound]
    }
} -result {{4 1 0} {4 1 0}}

# |-0.06 + 0.055| / 0.055 and |0.06 - 0.065| / 0.065
test lockedge-standin-figure {the bisected figures match hand values} -body {
    lmap key {m010_low m010_high} {format %.4f [dict get $searched edges $key figure]}
} -result {9.0909 7.6923}

# m020_low: nothing locks in -0.096 to -0.16 nor at -0.096 and -0.064, -0.04267 locks; m020_high
# locks out to its outer end 0.05333, not at 0.08
test lockedge-standin-extend {a search that went one way moves its bracket until it crosses the edge} -body {
    lmap key {m020_low m020_high} {
        set found [dict get $searched edges $key]
        list [llength [dict get $searched probes $key]] [dict get $found locked] [dict get $found unlocked] [dict get $found bound]
    }
} -result {{7 -0.0426667 -0.064 0} {6 0.0533333 0.08 0}}

set bounded [standinRun bounds {0.1 {-0.2 0.02}}]

test lockedge-standin-bound {a search that never crosses the edge stops at a bound after its moves} -body {
    lmap key {m010_low m010_high} {
        set found [dict get $bounded edges $key]
        list [llength [dict get $bounded probes $key]] [format %.5f [dict get $found edge]] [dict get $found bound] \
            [format %.2f [dict get $found figure]]
    }
} -result {{7 -0.07111 1 181.25} {7 0.06000 1 66.67}}

set brokenNetlist [writeText broken.spice "* no oscillator\n.subckt other a b\nr1 a b 1k\n.ends\n"]

test lockedge-standin-broken {a netlist without the oscillator fails with the log's path} -body {
    ::pauta::lockedge::run [list ".include $header"] $brokenNetlist $bench {0.1 {-0.06 0.06}} [file join $scratch broken]
} -returnCodes error -match glob -result "the lock edge run's ngspice failed\n*\nlog: [file join $scratch broken lockedge.log]"

# The command line, under signoff's variables with the stand-in as its corner and cells
puts "lockedge: the command line"

# Run bin/pauta lockedge from the project root with the given SIGNOFF_ variables
proc lockedge {variables args} {
    global env root scratch
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env $variables
    set errors [file join $scratch stderr.txt]
    set here [pwd]
    cd $root
    try {
        set status [catch {exec [info nameofexecutable] [file join $root bin pauta] lockedge {*}$args 2> $errors} output]
    } finally {
        cd $here
        array unset env SIGNOFF_*
        array set env $saved
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output [string trimright [readText $errors]]]
}

set signoff [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $standin SIGNOFF_DIR [file join $scratch signoff] \
    SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_TEMP 27 SIGNOFF_VDD 1.0]

test lockedge-cli-1 {under signoff every figure is printed once as a number} -body {
    set start [clock milliseconds]
    lassign [lockedge $signoff] status output
    puts [format "lockedge: command line on the stand-in in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend names $name
        }
    }
    list $status [lsort $names] [file exists [file join $scratch signoff lockedge lockedge.log]]
} -result [list 0 [lsort {m010_low_pct m010_high_pct m020_low_pct m020_high_pct map_m010_low_pct transient_m010_low_pct
    map_m010_high_pct transient_m010_high_pct map_m020_low_pct transient_m020_low_pct map_m020_high_pct
    transient_m020_high_pct f0_mhz f_n_mhz ic_na}] 1]

test lockedge-cli-2 {under signoff a failed ngspice run exits non-zero} -body {
    set variables [dict replace $signoff SIGNOFF_NETLIST $brokenNetlist SIGNOFF_DIR [file join $scratch signoff-broken]]
    lassign [lockedge $variables] status output message
    list $status [string match "pauta: the lock edge run's ngspice failed*" $message]
} -result {1 1}

test lockedge-cli-3 {outside signoff the process and netlist are needed} -body {
    lassign [lockedge {}] status output message
    list $status $message
} -result {1 {pauta: SIGNOFF_HEADER is not set; give -process and -netlist outside signoff}}

test lockedge-cli-4 {an unknown process fails} -body {
    lassign [lockedge {} -process xx -netlist $standin] status output message
    list $status $message
} -result {1 {pauta: process 'xx' is not one of: tt ss ff sf fs}}

test lockedge-cli-5 {a process without a netlist fails} -body {
    lassign [lockedge {} -process tt] status output message
    list $status $message
} -result {1 {pauta: give -netlist with -process}}

file delete -force $scratch
cleanupTests

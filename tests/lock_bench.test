# Lock bench charge current

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta spice.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-lock-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set ::pauta::spice::root [file join $scratch runs]

proc readText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy pauta_osc with a 0 V source between cp and the charge switch's source
proc probedCell {} {
    global root scratch
    set text [readText [file join $root cells pauta_osc.spice]]
    set count [regsub -line {^(Xmsp\s+vc\s+q\s+)cp(\s+vdd\s.*)$} $text "\\1sp\\2\nVsw cp sp 0" text]
    if {$count != 1} {
        error "lock bench test: cells/pauta_osc.spice has no charge switch 'Xmsp vc q cp vdd'"
    }
    return [writeText [file join $scratch pauta_osc_probed.spice] $text]
}

# Build a deck from the bench's text up to its injections, then measure the switch current
proc switchDeck {cell {bench benches/lock.sp}} {
    global root scratch
    set lines [split [readText [file join $root $bench]] \n]
    set stop [lsearch -regexp $lines {^\* Both injections}]
    if {$stop < 1} {
        error "lock bench test: $bench has no line '* Both injections', so its charge current cannot be cut out"
    }
    set deck [list "* lock bench charge current against the charge switch's own current" ".include $cell"]
    foreach name {pauta_iref pauta_vref pauta_pulse pauta_cmp} {
        lappend deck ".include [file join $root cells $name.spice]"
    }
    lappend deck {*}[lrange $lines 1 [expr {$stop - 1}]]

    # Average the switch current over the same ramps as the slope before the extra current
    lappend deck {*}{
        "* Switch current over the ramps of the slope"
        "let isw = 0"
        "let ramp = 1"
        "while ramp <= ramps"
        "  meas tran ta when v(vc)=low rise=$&ramp td=$&tfirst"
        "  meas tran tb when v(vc)=high rise=$&ramp td=$&tfirst"
        "  meas tran iramp avg i(v.xosc.vsw) from=$&ta to=$&tb"
        "  let isw = isw + iramp/ramps"
        "  let ramp = ramp + 1"
        "end"
        "let ic_na = ic*1e9"
        "let isw_na = isw*1e9"
        {echo "ic_na = $&ic_na"}
        {echo "isw_na = $&isw_na"}
        ".endc"
        ".end"
    }
    return [writeText [file join $scratch lock_switch-[incr ::deckCount].sp] [join $deck \n]\n]
}

# Run the deck and return I_c and the switch current in nA, each printed once
proc switchCurrents {deck args} {
    set figures [::pauta::spice::run $deck {*}$args -figures {ic_na isw_na}]
    set currents {}
    foreach name {ic_na isw_na} {
        set values [dict get $figures $name]
        if {[llength $values] != 1} {
            error "lock bench test: $name printed [llength $values] times ($values) on $deck"
        }
        lappend currents [lindex $values 0]
    }
    return $currents
}

# Run a deck on a stand-in for ngspice that prints the given log text
proc fakeCurrents {deck text} {
    global cases scratch
    set log [writeText [file join $scratch fake-[incr ::fakeCount].txt] $text]
    set saved $::pauta::spice::program
    set ::pauta::spice::program [list sh [file join $cases print_file.sh] $log 0]
    try {
        return [switchCurrents $deck]
    } finally {
        set ::pauta::spice::program $saved
    }
}

set deck [switchDeck [probedCell]]

puts "lock bench: charge current from the slopes against the switch current, tt 27 C 1.0 V"
set start [clock milliseconds]
lassign [switchCurrents $deck -process tt -temp 27 -params {vdd 1.0}] slopeCurrent switchCurrent
set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
set difference [expr {($slopeCurrent - $switchCurrent) / $switchCurrent * 100}]
puts [format "lock bench: I_c %.2f nA, switch %.2f nA, difference %+.2f %% (%s s)" \
    $slopeCurrent $switchCurrent $difference $seconds]

test lock-bench-1 {I_c from the slopes matches the charge switch's mean current within 3 %} -body {
    expr {abs($difference) <= 3.0}
} -result 1

test lock-bench-2 {the currents are those of a running oscillator} -body {
    list [expr {$switchCurrent > 50 && $switchCurrent < 500}] [expr {$slopeCurrent > 50 && $slopeCurrent < 500}]
} -result {1 1}

# Missing and garbled figures, on a stand-in for ngspice
puts "lock bench: missing and garbled figures"

test lock-bench-missing {a missing switch current fails the run} -body {
    fakeCurrents $deck "ic_na = 151.2\n"
} -returnCodes error -match glob -result {*figures not printed*isw_na*}

test lock-bench-missing-slope {a missing I_c fails the run} -body {
    fakeCurrents $deck "isw_na = 150.8\n"
} -returnCodes error -match glob -result {*figures not printed*ic_na*}

test lock-bench-garbled {a figure that is not a number fails the run} -body {
    fakeCurrents $deck "ic_na = 151.2\nisw_na = nan\n"
} -returnCodes error -match glob -result {*not numbers*isw_na = nan*}

test lock-bench-twice {a figure printed twice fails the run} -body {
    fakeCurrents $deck "ic_na = 151.2\nisw_na = 150.8\nisw_na = 149.9\n"
} -returnCodes error -match glob -result {*isw_na printed 2 times*}

test lock-bench-good {the stand-in's figures come back in order} -body {
    fakeCurrents $deck "ic_na = 151.2\nisw_na = 150.8\n"
} -result {151.2 150.8}

test lock-bench-cut {a bench without the injection marker fails clearly} -body {
    set bench [writeText [file join $scratch lock_nomarker.sp] "* no marker\n.control\nlet ic = 1\n.endc\n.end\n"]
    switchDeck [probedCell] $bench
} -returnCodes error -match glob -result {*no line '\* Both injections'*}

file delete -force $scratch
cleanupTests

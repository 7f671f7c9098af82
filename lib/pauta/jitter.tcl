# Period jitter with the sized noise sources

namespace eval ::pauta::jitter {
    # Rising edges of out passed over after the first one, and the periods measured after them
    variable settle 3
    variable periods 200

    # Periods of stop time beyond the last measured edge
    variable spare 3
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries jitter "rms period jitter of pauta_osc with the sources of pauta noise: pauta jitter ?-process P -netlist PATH?"
}

# --- Deck ---------------------------------------------------------------------------

# The two current sources at vc, off until the noisy transient sets their amplitudes
proc ::pauta::jitter::Sources {row} {
    set step [expr {[dict get $row nt_ns] * 1e-9}]
    return [list "* Noise at vc: the charge currents and the comparator's equivalent current" \
        ".param na_charge=0 na_cmp=0" \
        [format "inoise_charge 0 vc trnoise({na_charge} %.6g 0 0)" $step] \
        [format "inoise_cmp 0 vc trnoise({na_cmp} %.6g 0 0)" $step]]
}

# Control lines after the free run: the comparator's current from the C and I_c that the free
# run measured, as the lock bench measures them, then the noisy transient and its edges. The
# discharge current is I_c times the model's ratio, and each ramp's time is C times its swing
# over its current
proc ::pauta::jitter::Noisy {row} {
    variable settle
    variable periods
    variable spare
    set ratio [expr {[dict get $row i_dn_na] / [dict get $row i_up_na]}]
    set step [expr {[dict get $row nt_ns] * 1e-9}]
    set first [expr {$settle + 1}]
    set last [expr {$settle + $periods + 1}]
    return [list \
        "* Comparator's current at vc from the measured C and I_c" \
        "let i_up = ic" \
        [format "let i_dn = ic*%.6g" $ratio] \
        [format "let t_up = cvc*%.6g/i_up" [dict get $row swing_up_v]] \
        [format "let t_dn = cvc*%.6g/i_dn" [dict get $row swing_dn_v]] \
        "let weights = t_up/i_up^2 + t_dn/i_dn^2" \
        [format "let s_cmp = 2*cvc^2*((%.6g)^2/i_up^2 + (%.6g)^2/i_dn^2)/weights" \
            [expr {[dict get $row sigma_rise_uv] * 1e-6}] [expr {[dict get $row sigma_fall_uv] * 1e-6}]] \
        [format "let na_cmp = sqrt(s_cmp/(2*%.6g))" $step] \
        "let half_supply = const.vdd/2" \
        "meas tran start when v(out)=half_supply rise=1 td=\$&tnom" \
        "let stop = start + ($settle + $periods + $spare)/f0" \
        {set half_supply = "$&half_supply"} \
        {set supply_time = "$&tnom"} \
        {echo "free $&f0 $&ic $&cvc $&na_cmp"} \
        "alterparam na_cmp = \$&na_cmp" \
        [format "alterparam na_charge = %.6g" [expr {[dict get $row na_charge_na] * 1e-9}]] \
        "alterparam extra = 0" \
        reset \
        "* Noisy transient, the step held to 10 ns as in bench lock" \
        {tran 5n $&stop 0 10n} \
        "let edge = $first" \
        "while edge <= $last" \
        "  meas tran t_edge when v(out)=\$half_supply rise=\$&edge td=\$supply_time" \
        {  echo "edge $&edge $&t_edge"} \
        "  let edge = edge + 1" \
        "end"]
}

# Lines of bench lock after its title up to its injections, with the noise sources put in
# before its .control block
proc ::pauta::jitter::BenchPart {text path row} {
    set part [::pauta::lockedge::BenchPart $text $path]
    return [linsert $part [lsearch -regexp $part {(?i)^\.control\M}] {*}[Sources $row]]
}

# The whole deck; HEADER lines give the models and corner, ROW the point's row of the noise table
proc ::pauta::jitter::deck {headerLines netlistPath benchText benchPath row} {
    set lines [list "* pauta jitter: period jitter of pauta_osc with sized trnoise sources" {*}$headerLines \
        ".include [file normalize $netlistPath]" {*}[BenchPart $benchText $benchPath $row] {*}[Noisy $row] .endc .end]
    return [join $lines \n]\n
}

# --- Results ------------------------------------------------------------------------

# The echoed free run and edges of a log: free -> {f0 ic c na_cmp} and edges, in order
proc ::pauta::jitter::ReadEdges {log} {
    set text [::pauta::files::read $log "the jitter run wrote no log $log"]
    set free {}
    set edges {}
    foreach line [split $text \n] {
        if {[regexp {^free\M} $line]} {
            set values [lrange [split [string trim $line]] 1 end]
            if {[llength $values] != 4 || [lsearch -not -regexp $values {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}] >= 0} {
                error "$log: line '$line' is not a frequency, a charge current, a capacitance and an amplitude"
            }
            set free $values
        } elseif {[regexp {^edge\M} $line]} {
            if {![regexp {^edge (\S+) (\S+)\s*$} $line -> number time] || ![::pauta::spice::IsNumber $number]
                    || ![::pauta::spice::IsNumber $time]} {
                error "$log: line '$line' is not an edge's number and time"
            }
            lappend edges [list [expr {round($number)}] $time]
        }
    }
    if {![llength $free]} {
        error "$log: the free run's figures are missing"
    }
    return [dict create free $free edges $edges]
}

# Mean period and rms period jitter in percent of it from consecutive edges, which must be
# COUNT + 1 edges numbered in order and rising in time
proc ::pauta::jitter::figure {edges count} {
    if {[llength $edges] != $count + 1} {
        error "[llength $edges] edges for $count periods, not [expr {$count + 1}]"
    }
    set periods {}
    lassign [lindex $edges 0] previousNumber previousTime
    foreach edge [lrange $edges 1 end] {
        lassign $edge number time
        if {$number != $previousNumber + 1} {
            error "edge $number follows edge $previousNumber"
        }
        if {$time <= $previousTime} {
            error "edge $number at $time s is not after edge $previousNumber at $previousTime s"
        }
        lappend periods [expr {$time - $previousTime}]
        set previousNumber $number
        set previousTime $time
    }
    set mean [expr {[::tcl::mathop::+ {*}$periods] / double($count)}]
    set sum 0.0
    foreach period $periods {
        set sum [expr {$sum + ($period - $mean) ** 2}]
    }
    return [dict create mean $mean pct [expr {100.0 * sqrt($sum / $count) / $mean}]]
}

# Run the deck in FOLDER and return the figures as name -> value
proc ::pauta::jitter::run {headerLines netlistPath benchPath row folder} {
    variable periods
    set benchText [::pauta::files::read $benchPath "the lock bench $benchPath is missing"]
    set log [::pauta::spice::RunInFolder $folder jitter [deck $headerLines $netlistPath $benchText $benchPath $row] \
        "the jitter run's ngspice"]
    try {
        set read [ReadEdges $log]
        set result [figure [dict get $read edges] $periods]
    } on error {message} {
        error "$message\nlog: $log"
    }
    lassign [dict get $read free] f0 ic c amplitude
    return [dict create period_pct [dict get $result pct] mean_period_ns [expr {[dict get $result mean] * 1e9}] \
        periods $periods f0_mhz [expr {$f0 * 1e-6}] ic_na [expr {$ic * 1e9}] c_ff [expr {$c * 1e15}] \
        na_cmp_na [expr {$amplitude * 1e9}] na_charge_na [dict get $row na_charge_na] nt_ns [dict get $row nt_ns]]
}

# pauta jitter ?-process P -netlist PATH? ?-temp T? ?-vdd V? ?-folder DIR? ?-table PATH? ?-bench PATH?
proc ::pauta::cli::jitter {args} {
    set usage "pauta jitter ?-process P -netlist PATH? ?-temp T? ?-vdd V? ?-folder DIR? ?-table PATH? ?-bench PATH?"
    set options [::pauta::osc::Options $args [dict create -process "" -netlist "" -temp 27 -vdd 1.0 -folder "" \
        -table tables/pauta_osc/noise.csv -bench benches/lock.sp] $usage]

    # Under signoff the corner, netlist and folder come from its command bench
    set bench [::pauta::spice::BenchPoint $options jitter]
    set process [dict get $bench process]
    set temp [dict get $bench temp]
    set vdd [dict get $bench vdd]
    set row [::pauta::noise::row [dict get $options -table] $process $temp $vdd]
    puts [format "jitter %s: %s, %s C, %s V, sources of %s; ngspice runs in %s" [dict get $bench corner] $process $temp $vdd \
        [dict get $options -table] [dict get $bench folder]]
    flush stdout

    set figures [::pauta::jitter::run [dict get $bench header] [dict get $bench netlist] [dict get $options -bench] $row \
        [dict get $bench folder]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

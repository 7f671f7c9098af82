# Transient lock edges against the phase map

namespace eval ::pauta::lockedge {
    # A probe locks when, counting the rising edges of out from the first after the supply
    # ramp and passing over SETTLE periods, the next PERIODS periods run within TOLERANCE of
    # f_i on average and the phase of each of their edges against the injection, f_i t_k - k
    # in cycles, spans less than SLIP, so a cycle that slips and comes back still fails
    variable settle 30
    variable periods 30
    variable tolerance 1e-3
    variable slip 0.5

    # Figure limit, and the share of it that the last bracket's half-width may cost
    variable limit 0.25
    variable share 0.1

    # Times that a search which went one way moves its bracket, and the factor of each move
    variable extensions 2
    variable growth 1.5

    # Stop time: the free run's start delay times LEAD, then the edges plus SPARE periods
    variable lead 2.0
    variable spare 2

    # Large enough that the injection never switches to fhigh
    variable tswitch 1

    variable indices {0.1 0.2}
    variable marker "* Both injections"
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries lockedge "bisect the transient lock edges at m = 0.1 and 0.2 against the phase map: pauta lockedge ?-process P -netlist PATH?"
}

# --- Searches -----------------------------------------------------------------------

# Figure name of one index and side, m010_low for 0.1 and low
proc ::pauta::lockedge::Key {m side} {
    return [format "m%03d_%s" [expr {round($m * 100)}] $side]
}

# Searches in order, each as key, index, side and map edge, from m -> {low high}
proc ::pauta::lockedge::Searches {edges} {
    set searches {}
    dict for {m pair} $edges {
        foreach side {low high} edge $pair {
            if {![::pauta::spice::IsNumber $edge] || ($side eq "low" ? $edge >= 0 : $edge <= 0)} {
                error "the map's $side edge at m = $m is '$edge', not a detuning on that side of f_n"
            }
            lappend searches [list [Key $m $side] $m $side $edge]
        }
    }
    return $searches
}

# The detunings around a map edge that the limit passes, inner end first
proc ::pauta::lockedge::Bracket {edge} {
    variable limit
    return [list [expr {$edge / (1.0 + $limit)}] [expr {$edge / (1.0 - $limit)}]]
}

# Half-width that the last bracket may keep, as a fraction of the map edge
proc ::pauta::lockedge::Resolution {} {
    variable limit
    variable share
    return [expr {$share * $limit / (1.0 + $limit)}]
}

# Halvings of the first bracket until its half-width is within the resolution
proc ::pauta::lockedge::Steps {} {
    lassign [Bracket 1.0] inner outer
    set half [expr {($outer - $inner) / 2.0}]
    set ratio [expr {$half / [Resolution]}]
    if {$ratio <= 1.0} {
        return 0
    }
    return [expr {int(ceil(log($ratio) / log(2.0) - 1e-9))}]
}

# --- Deck ---------------------------------------------------------------------------

# Lines of bench lock after its title up to its injections: the circuit, the free run
# and the charge current, ending inside the open .control block
proc ::pauta::lockedge::BenchPart {text path} {
    variable marker
    set lines [split $text \n]
    set stop [lsearch -glob $lines "[string map {* \\* ? \\? [ \\[} $marker]*"]
    if {$stop < 1} {
        error "$path has no line that begins '$marker', so its free run cannot be reused"
    }
    set part [lrange $lines 1 [expr {$stop - 1}]]
    if {[llength [lsearch -all -regexp $part {(?i)^\.control\M}]] != 1} {
        error "$path opens no single .control block before '$marker'"
    }
    return $part
}

# Keep the free run's figures as variables, since each probe starts a new plot. Half the
# supply is taken from the const plot, because vdd on a transient plot is the node's waveform
proc ::pauta::lockedge::Free {} {
    return {
        "* Free run's figures"
        "let half_supply = const.vdd/2"
        {set half_supply = "$&half_supply"}
        "meas tran start when v(out)=$half_supply rise=1 td=$&tnom"
        {set free_f0 = "$&f0"}
        {set charge_current = "$&ic"}
        {set supply_time = "$&tnom"}
        {set start_time = "$&start"}
        {echo "free $free_f0 $charge_current $start_time"}
        "destroy all"
    }
}

# Lock criterion on the current plot against $injection, leaving mean_error, phase_span and locked
proc ::pauta::lockedge::Criterion {} {
    variable settle
    variable periods
    variable tolerance
    variable slip
    set first [expr {$settle + 1}]
    set last [expr {$settle + $periods + 1}]
    return [list \
        "meas tran t_first when v(out)=\$half_supply rise=$first td=\$supply_time" \
        "meas tran t_last when v(out)=\$half_supply rise=$last td=\$supply_time" \
        "let mean_error = abs($periods/(t_last - t_first)/\$injection - 1)" \
        "let phase_low = \$injection*(t_first - \$supply_time) - $first" \
        "let phase_high = phase_low" \
        "let edge = [expr {$first + 1}]" \
        "while edge <= $last" \
        "  meas tran t_edge when v(out)=\$half_supply rise=\$&edge td=\$supply_time" \
        "  let phase = \$injection*(t_edge - \$supply_time) - edge" \
        "  if phase > phase_high" "    let phase_high = phase" "  end" \
        "  if phase < phase_low" "    let phase_low = phase" "  end" \
        "  let edge = edge + 1" \
        "end" \
        "let phase_span = phase_high - phase_low" \
        "let locked = 0" \
        "if mean_error < $tolerance and phase_span < $slip" "  let locked = 1" "end"]
}

# One transient at $detuning, echoed as "probe KEY DETUNING LOCKED ERROR SPAN", which moves
# the bracket's inner end on a lock and its outer end otherwise. The step is held to 10 ns as
# in bench lock, where 20 ns let Newton settle on a false root of a resistor at about 1 kV
proc ::pauta::lockedge::Probe {key m side} {
    variable settle
    variable periods
    variable lead
    variable spare
    variable tswitch
    set slower [expr {$side eq "low" ? "\$injection" : "\$free_f0"}]
    set edges [expr {$settle + $periods + $spare}]
    return [list \
        {let injection = $free_f0*(1 + $detuning)} \
        {set injection = "$&injection"} \
        "let amplitude = $m*\$charge_current" \
        "let stop = \$supply_time + $lead*(\$start_time - \$supply_time) + $edges/$slower" \
        {alterparam amp = $&amplitude} \
        {alterparam flow = $injection} \
        {alterparam fhigh = $injection} \
        "alterparam tswitch = $tswitch" \
        "alterparam extra = 0" \
        reset \
        {tran 5n $&stop 0 10n} \
        {*}[Criterion] \
        "echo \"probe $key \$detuning \$&locked \$&mean_error \$&phase_span\"" \
        "if locked > 0" {set inside = "$detuning"} "set held = 1" \
        else {set outside = "$detuning"} "set lost = 1" end \
        "destroy all"]
}

# Control lines of one search: the bisection, then, if every probe went one way, the end
# that it never left and up to EXTENSIONS moves beyond it
proc ::pauta::lockedge::Search {key m side edge} {
    variable extensions
    variable growth
    lassign [Bracket $edge] inner outer
    set probe [Probe $key $m $side]
    set lines [list "* $key: map edge $edge" \
        [format "set inside = %.6g" $inner] [format "set outside = %.6g" $outer] "set held = 0" "set lost = 0"]

    # Bisect
    lappend lines "repeat [Steps]" {let middle = ($inside + $outside)/2} {set detuning = "$&middle"} {*}$probe end

    # Probe the outer end and beyond
    lappend lines {if $lost = 0} {set detuning = "$outside"} "repeat [expr {$extensions + 1}]" {if $lost = 0} \
        {*}$probe "let next = \$detuning*$growth" {set detuning = "$&next"} end end end

    # Probe the inner end and within
    lappend lines {if $held = 0} {set detuning = "$inside"} "repeat [expr {$extensions + 1}]" {if $held = 0} \
        {*}$probe "let next = \$detuning/$growth" {set detuning = "$&next"} end end end
    return $lines
}

# The whole deck: HEADER lines give the models and corner, EDGES the map's m -> {low high}
proc ::pauta::lockedge::deck {headerLines netlistPath benchText benchPath edges} {
    set lines [list "* pauta lockedge: transient lock edges of pauta_osc" {*}$headerLines \
        ".include [file normalize $netlistPath]" {*}[BenchPart $benchText $benchPath] {*}[Free]]
    foreach search [Searches $edges] {
        lappend lines {*}[Search {*}$search]
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# --- Results ------------------------------------------------------------------------

# The run's echoed lines as free -> {f0 ic start} and probes -> key -> list of
# {detuning locked error span}
proc ::pauta::lockedge::ReadProbes {log} {
    set text [::pauta::files::read $log "the lock edge run wrote no log $log"]
    set probes [dict create]
    set free {}
    foreach line [split $text \n] {
        if {[regexp {^free\M} $line]} {
            if {![regexp {^free (\S+) (\S+) (\S+)\s*$} $line -> f0 ic start]
                    || ![::pauta::spice::IsNumber $f0] || ![::pauta::spice::IsNumber $ic]
                    || ![::pauta::spice::IsNumber $start] || $f0 <= 0 || $ic <= 0} {
                error "$log: line '$line' is not a free-running frequency, a charge current and a start"
            }
            if {[llength $free]} {
                error "$log: the free run is echoed twice"
            }
            set free [list $f0 $ic $start]
        } elseif {[regexp {^probe\M} $line]} {
            if {![regexp {^probe (\S+) (\S+) ([01]) (\S+) (\S+)\s*$} $line -> key detuning locked error span]
                    || ![::pauta::spice::IsNumber $detuning] || ![::pauta::spice::IsNumber $error]
                    || ![::pauta::spice::IsNumber $span]} {
                error "$log: line '$line' is not a key, a detuning, a lock, an error and a span"
            }
            dict lappend probes $key [list $detuning $locked $error $span]
        }
    }
    if {![llength $free]} {
        error "$log: the free run's frequency and charge current are missing"
    }
    return [dict create free $free probes $probes]
}

# The transient edge of one search as a dict: edge, the bracket's locked and unlocked ends,
# and bound, 1 when every probe went one way. A bound's edge is its last probe, so the
# figure taken from it is the least that the figure can be
proc ::pauta::lockedge::Edge {probes key edge} {
    variable extensions
    variable growth
    if {![dict exists $probes $key]} {
        error "the run echoed no probes for $key"
    }

    # Sort the probes into locked and unlocked, each as its fraction of the map edge and its detuning
    set held {}
    set lost {}
    foreach probe [dict get $probes $key] {
        lassign $probe detuning locked
        set fraction [expr {double($detuning) / $edge}]
        if {$fraction <= 0} {
            error "$key was probed at $detuning, on the other side of f0 from the map edge $edge"
        }
        if {$locked} {
            lappend held [list $fraction $detuning]
        } else {
            lappend lost [list $fraction $detuning]
        }
    }
    set held [lsort -real -index 0 $held]
    set lost [lsort -real -index 0 $lost]
    lassign [Bracket 1.0] inner outer
    set far [expr {$outer * $growth ** $extensions}]
    set near [expr {$inner / $growth ** $extensions}]

    # Every probe locked, or none did: a bound at the last end
    if {![llength $lost]} {
        lassign [lindex $held end] fraction detuning
        if {$fraction < $far * (1 - 1e-4)} {
            error [format "%s locked at every probe but was not probed out to %.6g" $key [expr {$far * $edge}]]
        }
        return [dict create edge $detuning locked $detuning unlocked "" bound 1]
    }
    if {![llength $held]} {
        lassign [lindex $lost 0] fraction detuning
        if {$fraction > $near * (1 + 1e-4)} {
            error [format "%s locked at no probe but was not probed in to %.6g" $key [expr {$near * $edge}]]
        }
        return [dict create edge $detuning locked "" unlocked $detuning bound 1]
    }

    # A bracket: every lock inside every loss, and as narrow as the bisection leaves it
    lassign [lindex $held end] low locked
    lassign [lindex $lost 0] high unlocked
    if {$low >= $high} {
        error "$key locked at $locked beyond a probe at $unlocked that did not"
    }
    if {$low >= $inner * (1 - 1e-4) && $high <= $outer * (1 + 1e-4) && $high - $low > 2.0 * [Resolution] * (1 + 1e-3)} {
        error "the search of $key stopped at $locked to $unlocked, wider than its resolution"
    }
    return [dict create edge [expr {($locked + $unlocked) / 2.0}] locked $locked unlocked $unlocked bound 0]
}

# Distance of the map edge from the transient one in percent of the transient one
proc ::pauta::lockedge::figure {map transient} {
    return [expr {abs($map - $transient) / abs($transient) * 100.0}]
}

# The echoed probes of a log against the map's m -> {low high}: free, probes, and edges,
# key -> the edge's dict with its map edge and figure
proc ::pauta::lockedge::results {log edges} {
    try {
        set read [ReadProbes $log]
        set results [dict create free [dict get $read free] probes [dict get $read probes] edges {}]
        foreach search [Searches $edges] {
            lassign $search key m side edge
            set found [Edge [dict get $read probes] $key $edge]
            dict set found map $edge
            dict set found figure [figure $edge [dict get $found edge]]
            dict set results edges $key $found
        }
    } on error {message} {
        error "$message\nlog: $log"
    }
    return $results
}

# Run the deck in FOLDER and return its results
proc ::pauta::lockedge::run {headerLines netlistPath benchPath edges folder} {
    set benchText [::pauta::files::read $benchPath "the lock bench $benchPath is missing"]
    set log [::pauta::spice::RunInFolder $folder lockedge [deck $headerLines $netlistPath $benchText $benchPath $edges] \
        "the lock edge run's ngspice"]
    return [results $log $edges]
}

# A detuning in percent for the readable lines
proc ::pauta::lockedge::Percent {detuning} {
    return [format "%+.3f %%" [expr {100.0 * $detuning}]]
}

# The printed lines of a run: its probes, one readable line a key, then the figures
proc ::pauta::lockedge::Report {corner results naturalHz} {
    set lines {}
    dict for {key probes} [dict get $results probes] {
        foreach probe $probes {
            lassign $probe detuning locked error span
            lappend lines [format "lockedge %s %s probe %s: %s, mean error %.4f %%, phase span %.3f cycles" $corner $key \
                [Percent $detuning] [expr {$locked ? "locked" : "unlocked"}] [expr {100.0 * $error}] $span]
        }
    }
    dict for {key found} [dict get $results edges] {
        set map [Percent [dict get $found map]]
        set figure [dict get $found figure]
        if {![dict get $found bound]} {
            lappend lines [format "lockedge %s %s: map %s, transient %s (locked at %s, not at %s), %.2f %% apart" \
                $corner $key $map [Percent [dict get $found edge]] [Percent [dict get $found locked]] \
                [Percent [dict get $found unlocked]] $figure]
        } elseif {[dict get $found locked] ne ""} {
            lappend lines [format "lockedge %s %s: map %s, transient beyond %s, still locked there, at least %.2f %% apart" \
                $corner $key $map [Percent [dict get $found locked]] $figure]
        } else {
            lappend lines [format "lockedge %s %s: map %s, transient within %s, unlocked there, at least %.2f %% apart" \
                $corner $key $map [Percent [dict get $found unlocked]] $figure]
        }
    }

    # Figures
    dict for {key found} [dict get $results edges] {
        lappend lines [format "%s_pct = %.4g" $key [dict get $found figure]]
    }
    dict for {key found} [dict get $results edges] {
        lappend lines [format "map_%s_pct = %.4g" $key [expr {100.0 * [dict get $found map]}]] \
            [format "transient_%s_pct = %.4g" $key [expr {100.0 * [dict get $found edge]}]]
    }
    lassign [dict get $results free] f0 ic
    lappend lines [format "f0_mhz = %.5g" [expr {$f0 * 1e-6}]] [format "f_n_mhz = %.5g" [expr {$naturalHz * 1e-6}]] \
        [format "ic_na = %.4g" [expr {$ic * 1e9}]]
    return $lines
}

# pauta lockedge ?-process P -netlist PATH? ?-temp T? ?-vdd V? ?-folder DIR?
proc ::pauta::cli::lockedge {args} {
    variable ::pauta::lockedge::indices
    variable ::pauta::lockedge::limit
    set usage "pauta lockedge ?-process P -netlist PATH? ?-temp T? ?-vdd V? ?-folder DIR? ?-cells DIR? ?-design PATH? ?-timing PATH? ?-pulse PATH? ?-bench PATH?"
    set options [::pauta::osc::Options $args [dict create -process "" -netlist "" -temp $::pauta::phasemap::temp \
        -vdd $::pauta::phasemap::vdd -folder "" -cells cells -design design/pauta_osc.tcl \
        -timing tables/pauta_cmp/timing.csv -pulse tables/pauta_pulse/timing.csv -bench benches/lock.sp] $usage]

    # Under signoff the corner, netlist and folder come from its command bench
    set process [dict get $options -process]
    set bench [::pauta::spice::BenchPoint $options lockedge]
    set headerLines [dict get $bench header]
    set netlistPath [dict get $bench netlist]
    set folder [dict get $bench folder]
    set corner [dict get $bench corner]
    set mapProcess [dict get $bench process]
    set temp [dict get $bench temp]
    set vdd [dict get $bench vdd]

    # Map the corner
    set intent [::pauta::osc::intent [dict get $options -design]]
    set tables [::pauta::osc::ReadTables [dict get $options -timing] [dict get $options -pulse]]
    set geometry [::pauta::osc::geometry [dict get $options -cells]]
    set lockrange [::pauta::phasemap::lockrange $geometry $tables $intent $mapProcess $temp $vdd $indices]
    puts [format "lockedge %s: map at %s, %s C, %s V, f_n %.4f MHz; ngspice runs in %s" $corner $mapProcess \
        $temp $vdd [expr {[dict get $lockrange f_n_hz] * 1e-6}] $folder]
    flush stdout

    set results [::pauta::lockedge::run $headerLines $netlistPath [dict get $options -bench] [dict get $lockrange edges] $folder]
    puts [join [::pauta::lockedge::Report $corner $results [dict get $lockrange f_n_hz]] \n]

    # Outside signoff the check fails by itself; under it, the rows judge the figures
    set failed [dict keys [dict filter [dict get $results edges] script {key found} {
        expr {[dict get $found figure] > 100.0 * $limit}
    }]]
    if {$process ne "" && [llength $failed]} {
        error "the map misses the transient lock edge by more than [expr {100.0 * $limit}] % at: [join $failed {, }]"
    }
}

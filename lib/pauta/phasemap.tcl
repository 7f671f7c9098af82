# Injection-locking phase map

namespace eval ::pauta::phasemap {
    # Full periods iterated at one injection frequency, and the last ones that must hold still
    variable periods 2000
    variable settled 20

    # Largest step of a locked phase over one period, and the drift that counts as a slip, in rad
    variable tolerance 1e-5
    variable slip [expr {3.0 * acos(-1.0)}]

    # Detuning searched on each side of f_n, and the width of the bisection's last bracket
    variable reach 0.5
    variable resolution 1e-5

    # Newton steps of one half period, and the relative change in time that ends them
    variable newton 50
    variable precision 1e-12

    variable indices {0.1 0.2}
    variable processes {tt ss ff}
    variable temp 27
    variable vdd 1.0
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries lockrange "predict the lock edges at m = 0.1 and 0.2 from the phase map: pauta lockrange ?-cells DIR? ?-o PATH?"
}

# --- Map ----------------------------------------------------------------------

# The two half periods of the oscillator at one point of the sizing model. Each half carries
# the charge its ramp moves, its own current, the sign with which an injected current adds to
# it, and its dead time, during which a pulse holds vc. The charging half runs from 0 V to
# V_ref + h/2, the discharging half from V_s to V_ref - h/2
proc ::pauta::phasemap::halves {point} {
    foreach name {c v_ref v_s h i_up i_dn t_rise t_fall t_ps t_pr} {
        if {![dict exists $point $name] || ![::pauta::spice::IsNumber [dict get $point $name]]} {
            error "phase map: the sizing model's point has no number for $name"
        }
    }
    dict with point {
        set up [dict create charge [expr {$c * ($v_ref + $h / 2.0)}] current $i_up sign 1 dead [expr {$t_rise + $t_ps}]]
        set down [dict create charge [expr {$c * ($v_s - $v_ref + $h / 2.0)}] current $i_dn sign -1 dead [expr {$t_fall + $t_pr}]]
    }
    return [list $up $down]
}

# Halves of the thesis's oscillator: equal currents and swings and no dead time
proc ::pauta::phasemap::symmetric {charge current} {
    return [list [dict create charge $charge current $current sign 1 dead 0.0] \
        [dict create charge $charge current $current sign -1 dead 0.0]]
}

# Free-running period of the halves
proc ::pauta::phasemap::period {halves} {
    set total 0.0
    foreach half $halves {
        Check $half
        set total [expr {$total + [dict get $half charge] / [dict get $half current] + [dict get $half dead]}]
    }
    return $total
}

proc ::pauta::phasemap::Check {half} {
    foreach name {charge current sign dead} {
        if {![dict exists $half $name] || ![::pauta::spice::IsNumber [dict get $half $name]]} {
            error "phase map: a half period has no number for $name"
        }
    }
    if {[dict get $half charge] <= 0 || [dict get $half current] <= 0 || [dict get $half dead] < 0} {
        error "phase map: a half period needs a positive charge and current and a dead time of at least 0"
    }
}

# Ramp time of one half, from thesis equations 4.4 and 4.5 solved exactly: the injected current
# AMPLITUDE cos(omega t) enters with the half's sign, and the ramp starts at injection phase PHASE
proc ::pauta::phasemap::ramp {half amplitude omega phase} {
    variable newton
    variable precision
    set charge [dict get $half charge]
    set current [dict get $half current]
    set sign [dict get $half sign]
    if {$amplitude >= $current} {
        error "phase map: an injection of $amplitude A is not below the half period's current of $current A"
    }

    # Charge moved by time t, less the charge of the ramp, rises with t, so Newton from the free ramp converges
    set time [expr {$charge / $current}]
    set lower 0.0
    set upper [expr {($charge + 2.0 * $amplitude / $omega) / ($current - $amplitude)}]
    for {set step 0} {$step < $newton} {incr step} {
        set moved [expr {$current * $time + $sign * $amplitude / $omega * (sin($phase + $omega * $time) - sin($phase)) - $charge}]
        set slope [expr {$current + $sign * $amplitude * cos($phase + $omega * $time)}]
        if {$moved > 0} {
            set upper $time
        } else {
            set lower $time
        }
        set next [expr {$time - $moved / $slope}]
        if {$next <= $lower || $next >= $upper} {
            set next [expr {($lower + $upper) / 2.0}]
        }
        if {abs($next - $time) <= $precision * $time} {
            return $next
        }
        set time $next
    }
    error "phase map: a half period did not converge in $newton steps"
}

# Whether the halves lock to an injection of index M (amplitude M times the charging current)
# at frequency FREQUENCY: the phase of the injection at the start of each charging ramp is
# iterated, and it locks when its step per period stays under the tolerance for the last
# settled periods, before it drifts a slip away or the count of periods runs out
proc ::pauta::phasemap::locks {halves m frequency} {
    variable periods
    variable settled
    variable tolerance
    variable slip
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set amplitude [expr {$m * [dict get [lindex $halves 0] current]}]
    set cycle [expr {2.0 * acos(-1.0)}]
    set phase 0.0
    set drift 0.0
    set still 0
    for {set count 0} {$count < $periods} {incr count} {
        set start $phase
        foreach half $halves {
            set phase [expr {$phase + $omega * ([ramp $half $amplitude $omega $phase] + [dict get $half dead])}]
        }
        set step [expr {$phase - $start - $cycle}]
        set drift [expr {$drift + $step}]
        if {abs($drift) > $slip} {
            return 0
        }
        if {abs($step) < $tolerance} {
            if {[incr still] >= $settled} {
                return 1
            }
        } else {
            set still 0
        }
        set phase [expr {fmod($phase, $cycle)}]
    }
    return 0
}

# Lower and upper lock edges as (f_i - f_n) / f_n, each found by bisection between f_n, which
# must lock, and the reach, which must not
proc ::pauta::phasemap::edges {halves m} {
    variable reach
    variable resolution
    if {![::pauta::spice::IsNumber $m] || $m <= 0} {
        error "phase map: the injection index '$m' must be a positive number"
    }
    set natural [expr {1.0 / [period $halves]}]
    if {![locks $halves $m $natural]} {
        error "phase map: the halves do not lock at their own frequency with m = $m"
    }
    set result {}
    foreach side {-1 1} {
        set inside 0.0
        set outside [expr {$side * $reach}]
        if {[locks $halves $m [expr {$natural * (1.0 + $outside)}]]} {
            error "phase map: with m = $m the halves still lock at a detuning of $outside"
        }
        while {abs($outside - $inside) > $resolution} {
            set middle [expr {($inside + $outside) / 2.0}]
            if {[locks $halves $m [expr {$natural * (1.0 + $middle)}]]} {
                set inside $middle
            } else {
                set outside $middle
            }
        }
        lappend result [expr {($inside + $outside) / 2.0}]
    }
    return $result
}

# Free-running frequency and the edges at each index at one point of the sizing model, as
# f_n_hz and m -> {low high}
proc ::pauta::phasemap::lockrange {geometry tables intent process temp vdd indices} {
    set halves [halves [::pauta::osc::model $geometry $tables $intent $process $temp $vdd]]
    set result [dict create f_n_hz [expr {1.0 / [period $halves]}]]
    foreach m $indices {
        dict set result edges $m [edges $halves $m]
    }
    return $result
}

# --- Command line ----------------------------------------------------------------

# The table's lines, one a corner and index
proc ::pauta::phasemap::Table {results} {
    set lines [list "# pauta_osc lock edges: generated by pauta lockrange (lib/pauta/phasemap.tcl) from the sized cells and the timing tables; do not edit" \
        "# edges as (f_i - f_n) / f_n in percent, injection m times the charging current" \
        "process,temp,vdd,f_n_mhz,m,low_pct,high_pct"]
    foreach {key result} $results {
        lassign $key process temp vdd
        dict for {m pair} [dict get $result edges] {
            lassign $pair low high
            lappend lines [format "%s,%s,%s,%.5f,%s,%.4f,%.4f" $process $temp $vdd \
                [expr {[dict get $result f_n_hz] * 1e-6}] $m [expr {100.0 * $low}] [expr {100.0 * $high}]]
        }
    }
    return [join $lines \n]\n
}

# Transient edges in percent as corner -> key -> value, from the logs of bench lockedge under FOLDER
proc ::pauta::phasemap::TransientEdges {folder} {
    set result [dict create]
    foreach log [lsort [glob -nocomplain -directory $folder -join * command.log]] {
        set corner [file tail [file dirname $log]]
        foreach line [::pauta::spice::ReadLines $log] {
            if {[regexp {^transient_(m0[0-9]+_(low|high))_pct\s*=\s*(\S+)\s*$} $line -> key side value]} {
                if {![::pauta::spice::IsNumber $value]} {
                    error "$log: line '$line' gives no number"
                }
                dict set result $corner $key $value
            }
        }
    }
    if {[dict size $result] == 0} {
        error "no bench lockedge log under $folder gives a transient edge"
    }
    return $result
}

# Plot frame: size, margins, the range of m and of the edge in percent
namespace eval ::pauta::phasemap {
    variable frame {width 640 height 440 left 70 right 150 top 20 bottom 50 m_low 0.05 m_high 0.3 edge 20.0}
}

proc ::pauta::phasemap::X {m} {
    variable frame
    dict with frame {
        return [expr {$left + ($m - $m_low) / ($m_high - $m_low) * ($width - $left - $right)}]
    }
}

proc ::pauta::phasemap::Y {percent} {
    variable frame
    dict with frame {
        return [expr {$top + (1.0 - ($percent + $edge) / (2.0 * $edge)) * ($height - $top - $bottom)}]
    }
}

proc ::pauta::phasemap::Dash {pattern} {
    return [expr {$pattern eq "" ? "" : " stroke-dasharray=\"$pattern\""}]
}

# An SVG plot of the map's edges against m at each corner, with the transient edges on it
proc ::pauta::phasemap::Plot {curves transient source} {
    variable frame
    dict with frame {}
    set spanX [expr {$width - $left - $right}]
    set spanY [expr {$height - $top - $bottom}]
    set mLow $m_low
    set mHigh $m_high

    set lines [list "<!-- pauta_osc lock edges against m: generated by pauta lockrange -plot (lib/pauta/phasemap.tcl); transient edges from $source -->" \
        [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="sans-serif" font-size="12">} $width $height] \
        [format {<rect x="0" y="0" width="%d" height="%d" fill="white"/>} $width $height]]

    # Draw the axes and the grid
    foreach value {-20 -15 -10 -5 0 5 10 15 20} {
        set y [format %.1f [Y $value]]
        lappend lines [format {<line x1="%d" y1="%s" x2="%d" y2="%s" stroke="#dddddd"/>} $left $y [expr {$width - $right}] $y] \
            [format {<text x="%d" y="%s" text-anchor="end">%s %%</text>} [expr {$left - 6}] [expr {$y + 4}] [expr {$value > 0 ? "+$value" : $value}]]
    }
    foreach value {0.05 0.1 0.15 0.2 0.25 0.3} {
        set xx [format %.1f [X $value]]
        lappend lines [format {<line x1="%s" y1="%d" x2="%s" y2="%d" stroke="#dddddd"/>} $xx $top $xx [expr {$height - $bottom}]] \
            [format {<text x="%s" y="%d" text-anchor="middle">%s</text>} $xx [expr {$height - $bottom + 16}] $value]
    }
    lappend lines [format {<text x="%d" y="%d" text-anchor="middle">injection index m</text>} [expr {$left + $spanX / 2}] [expr {$height - 10}]] \
        [format {<text x="16" y="%d" text-anchor="middle" transform="rotate(-90 16 %d)">lock edge (f_i - f_n) / f_n</text>} [expr {$top + $spanY / 2}] [expr {$top + $spanY / 2}]]

    # Draw equation 4.18, then each corner's edges and its transient points
    foreach side {1 -1} {
        set points [lmap m [list $mLow $mHigh] {format %.1f,%.1f [X $m] [Y [expr {$side * 200.0 * $m / acos(-1.0)}]]}]
        lappend lines [format {<polyline points="%s" fill="none" stroke="#999999" stroke-dasharray="2,3"/>} [join $points]]
    }
    set styles {tt {#1f4e9c ""} ss {#b03a2e "6,3"} ff {#1e8449 "2,2"}}
    set legend 0
    dict for {corner curve} $curves {
        lassign [dict get $styles $corner] colour dash
        foreach side {0 1} {
            set points [lmap {m pair} $curve {format %.1f,%.1f [X $m] [Y [expr {100.0 * [lindex $pair $side]}]]}]
            lappend lines [format {<polyline points="%s" fill="none" stroke="%s" stroke-width="1.5"%s/>} [join $points] $colour [Dash $dash]]
        }
        if {[dict exists $transient $corner]} {
            dict for {key value} [dict get $transient $corner] {
                regexp {^m0*([0-9]+)_} $key -> hundredths
                lappend lines [format {<circle cx="%.1f" cy="%.1f" r="4" fill="none" stroke="%s" stroke-width="1.5"/>} \
                    [X [expr {$hundredths / 100.0}]] [Y $value] $colour]
            }
        }
        set y [expr {$top + 20 + 20 * $legend}]
        set xx [expr {$width - $right + 15}]
        lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-width="1.5"%s/>} $xx $y [expr {$xx + 30}] $y $colour [Dash $dash]] \
            [format {<text x="%d" y="%d">%s, map</text>} [expr {$xx + 36}] [expr {$y + 4}] $corner]
        incr legend
    }
    set y [expr {$top + 20 + 20 * $legend}]
    set xx [expr {$width - $right + 15}]
    lappend lines [format {<circle cx="%d" cy="%d" r="4" fill="none" stroke="black"/>} [expr {$xx + 15}] $y] \
        [format {<text x="%d" y="%d">transient</text>} [expr {$xx + 36}] [expr {$y + 4}]] \
        [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="#999999" stroke-dasharray="2,3"/>} $xx [expr {$y + 20}] [expr {$xx + 30}] [expr {$y + 20}]] \
        [format {<text x="%d" y="%d">2 m / pi</text>} [expr {$xx + 36}] [expr {$y + 24}]] "</svg>"
    return [join $lines \n]\n
}

# pauta lockrange ?-cells DIR? ?-o PATH? ?-plot PATH -transient DIR?
proc ::pauta::cli::lockrange {args} {
    variable ::pauta::phasemap::processes
    variable ::pauta::phasemap::temp
    variable ::pauta::phasemap::vdd
    variable ::pauta::phasemap::indices
    set usage "pauta lockrange ?-cells DIR? ?-o PATH? ?-design PATH? ?-timing PATH? ?-pulse PATH? ?-plot PATH -transient DIR?"
    set options [::pauta::osc::Options $args [dict create -cells cells -o tables/pauta_osc/lockrange.csv \
        -design design/pauta_osc.tcl -timing tables/pauta_cmp/timing.csv -pulse tables/pauta_pulse/timing.csv \
        -plot "" -transient build/signoff/pauta_osc/spec/lockedge] $usage]
    set intent [::pauta::osc::intent [dict get $options -design]]
    set tables [::pauta::osc::ReadTables [dict get $options -timing] [dict get $options -pulse]]
    set geometry [::pauta::osc::geometry [dict get $options -cells]]

    # Plot the edges from m = 0.05 to 0.3 with the transient edges of a signoff run
    set plot [dict get $options -plot]
    if {$plot ne ""} {
        set transient [::pauta::phasemap::TransientEdges [dict get $options -transient]]
        set range [lmap step {0 1 2 3 4 5 6 7 8 9 10} {expr {0.05 + 0.025 * $step}}]
        set curves [dict create]
        foreach process $processes {
            puts "pauta lockrange: $process, m = 0.05 to 0.3"
            set result [::pauta::phasemap::lockrange $geometry $tables $intent $process $temp $vdd $range]
            dict set curves $process [dict get $result edges]
        }
        ::pauta::files::write $plot [::pauta::phasemap::Plot $curves $transient [dict get $options -transient]]
        puts "pauta lockrange: wrote $plot"
        return
    }

    # Map each corner at its typical point
    set results {}
    foreach process $processes {
        puts "pauta lockrange: $process, $temp C, $vdd V"
        set result [::pauta::phasemap::lockrange $geometry $tables $intent $process $temp $vdd $indices]
        dict for {m pair} [dict get $result edges] {
            lassign $pair low high
            puts [format "pauta lockrange: %s, f_n %.4f MHz, m = %s: %+.3f %% to %+.3f %%" $process \
                [expr {[dict get $result f_n_hz] * 1e-6}] $m [expr {100.0 * $low}] [expr {100.0 * $high}]]
        }
        lappend results [list $process $temp $vdd] $result
    }
    set path [dict get $options -o]
    file mkdir [file dirname $path]
    ::pauta::files::write $path [::pauta::phasemap::Table $results]
    puts "pauta lockrange: wrote $path"
}

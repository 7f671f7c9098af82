# Noise sources of the oscillator

namespace eval ::pauta::noise {
    # Frequency grid of every .noise run
    variable start 1e3
    variable stop 1e8
    variable perDecade 25

    # The comparator's band for one crossing runs from LOW times f_n, below which a noise moves
    # both thresholds of a period alike and cancels from the period, to 1/(2 t_d), above which
    # the comparator averages it out over its decision
    variable low 0.5

    # trnoise samples in the shorter ramp, for the two current sources at vc
    variable samples 10

    variable processes {tt ss ff}
    variable temps {-20 27 85}
    variable supplies {0.9 1.0 1.1}
    variable columns {process temp vdd f_n_mhz c_ff v_ref_v i_bias_na i_up_na i_dn_na swing_up_v swing_dn_v
        sigma_rise_uv sigma_fall_uv vn_rise_nv nt_rise_ns na_rise_uv in_up_fa in_dn_fa in_fa
        nt_ns na_charge_na na_cmp_na jitter_pct cmp_share_pct}
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries noise "size the trnoise sources of the oscillator from .noise at every point: pauta noise ?-cells DIR? ?-o PATH?"
}

# --- Spectra ----------------------------------------------------------------------

# Read a wrdata file of one scale and named vectors into name -> list, checking every value
proc ::pauta::noise::ReadSpectrum {path names} {
    set lines [::pauta::spice::ReadLines $path]
    set header [lindex $lines 0]
    set columns [regexp -all -inline {\S+} $header]
    set indices {}
    foreach name [list frequency {*}$names] {
        set index [lsearch -exact $columns $name]
        if {$index < 0} {
            error "$path has no column $name (header '$header')"
        }
        lappend indices $name $index
    }
    set result [dict create]
    set previous -1.0
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "$path: line '$line' does not have [llength $columns] values"
        }
        foreach {name index} $indices {
            set value [lindex $values $index]
            if {![::pauta::spice::IsNumber $value] || $value < 0} {
                error "$path: $name '$value' is not a number at least 0"
            }
            dict lappend result $name $value
        }
        set frequency [lindex $values [dict get $indices frequency]]
        if {$frequency <= $previous} {
            error "$path: frequency $frequency does not rise"
        }
        set previous $frequency
    }
    if {![dict exists $result frequency] || [llength [dict get $result frequency]] < 10} {
        error "$path holds fewer than 10 frequencies"
    }
    return $result
}

# Value of a list at frequency F, linear between the grid points
proc ::pauta::noise::At {frequencies values f} {
    set last [expr {[llength $frequencies] - 1}]
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies $last]} {
        error "frequency $f is outside the .noise grid"
    }
    for {set i 1} {$i <= $last} {incr i} {
        set upper [lindex $frequencies $i]
        if {$f <= $upper} {
            set lower [lindex $frequencies $i-1]
            set share [expr {($f - $lower) / ($upper - $lower)}]
            return [expr {[lindex $values $i-1] + $share * ([lindex $values $i] - [lindex $values $i-1])}]
        }
    }
}

# Integral of VALUES over LOW to HIGH by the trapezoid rule on the grid
proc ::pauta::noise::Integral {frequencies values low high} {
    if {!($low < $high)} {
        error "band $low Hz to $high Hz is empty"
    }
    set points [list [list $low [At $frequencies $values $low]]]
    foreach f $frequencies value $values {
        if {$f > $low && $f < $high} {
            lappend points [list $f $value]
        }
    }
    lappend points [list $high [At $frequencies $values $high]]
    set sum 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i-1] f0 v0
        lassign [lindex $points $i] f1 v1
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($f1 - $f0)}]
    }
    return $sum
}

# The comparator at one crossing, from its output and input-referred spectra at the first
# stage's output: the input density of the band as that output sees it, sum S_out / sum |G|^2,
# and the rms input at the crossing, that density over the whole band
proc ::pauta::noise::crossing {spectrum low high} {
    set frequencies [dict get $spectrum frequency]
    set output {}
    set gain {}
    foreach out [dict get $spectrum onoise_spectrum] in [dict get $spectrum inoise_spectrum] {
        if {$in <= 0} {
            error "the input-referred density is not positive"
        }
        lappend output [expr {$out * $out}]
        lappend gain [expr {($out / $in) ** 2}]
    }
    set density [expr {[Integral $frequencies $output $low $high] / [Integral $frequencies $gain $low $high]}]
    return [dict create density $density sigma [expr {sqrt($density * ($high - $low))}]]
}

# White density that gives the same charge over a ramp of RAMP seconds as the current noise of
# SPECTRUM: 2 T times the integral of S sinc^2(pi f T). Below the grid the density is taken as
# flat, and past three nulls sinc^2 by its mean, 1 / (2 (pi f T)^2), which the grid resolves
proc ::pauta::noise::rampDensity {spectrum ramp} {
    set pi [expr {acos(-1.0)}]
    set frequencies [dict get $spectrum frequency]
    set weighted {}
    foreach f $frequencies value [dict get $spectrum onoise_spectrum] {
        set x [expr {$pi * $f * $ramp}]
        set weight [expr {$x > 3.0 * $pi ? 0.5 / ($x * $x) : (sin($x) / $x) ** 2}]
        lappend weighted [expr {$value * $value * $weight}]
    }
    set first [lindex $frequencies 0]
    set below [expr {[lindex [dict get $spectrum onoise_spectrum] 0] ** 2 * $first}]
    return [expr {2.0 * $ramp * ($below + [Integral $frequencies $weighted $first [lindex $frequencies end]])}]
}

# --- Sizing -----------------------------------------------------------------------

# The two ramps of a model point: each one's swing, current and time
proc ::pauta::noise::Ramps {model} {
    set c [dict get $model c]
    set h [dict get $model h]
    set up [expr {[dict get $model v_ref] + $h / 2.0}]
    set down [expr {[dict get $model v_s] - [dict get $model v_ref] + $h / 2.0}]
    set iup [dict get $model i_up]
    set idn [dict get $model i_dn]
    return [dict create swing_up $up swing_dn $down i_up $iup i_dn $idn \
        t_up [expr {$c * $up / $iup}] t_dn [expr {$c * $down / $idn}]]
}

# The comparator's equivalent current density at vc: the white current that gives each crossing
# its rms voltage, integrated on C over its ramp, with the two crossings weighted as they enter
# the period (each by 1 / I^2, the square of its time per volt on C)
proc ::pauta::noise::comparatorCurrent {c sigmaRise sigmaFall iup idn tup tdn} {
    set weights [expr {$tup / ($iup * $iup) + $tdn / ($idn * $idn)}]
    return [expr {2.0 * $c * $c * ($sigmaRise ** 2 / ($iup * $iup) + $sigmaFall ** 2 / ($idn * $idn)) / $weights}]
}

# One current density at vc for the charge and the discharge current, each ramp's own density
# weighted as it enters the period
proc ::pauta::noise::chargeCurrent {densityUp densityDown iup idn tup tdn} {
    set up [expr {$tup / ($iup * $iup)}]
    set down [expr {$tdn / ($idn * $idn)}]
    return [expr {($densityUp * $up + $densityDown * $down) / ($up + $down)}]
}

# trnoise amplitude of a one-sided density S_n at sample time NT: NA^2 = S_n / (2 NT)
proc ::pauta::noise::amplitude {density step} {
    if {![::pauta::spice::IsNumber $density] || $density < 0 || ![::pauta::spice::IsNumber $step] || $step <= 0} {
        error "a trnoise source needs a density at least 0 and a positive step, not '$density' and '$step'"
    }
    return [expr {sqrt($density / (2.0 * $step))}]
}

# Period jitter, in percent of PERIOD, from the two crossings' rms voltages on C and the two
# ramps' current densities: each crossing moves by its voltage over its slope I / C
proc ::pauta::noise::jitter {c period sigmaRise sigmaFall densityUp densityDown iup idn tup tdn} {
    set comparator [expr {($c * $sigmaRise / $iup) ** 2 + ($c * $sigmaFall / $idn) ** 2}]
    set charge [expr {$densityUp * $tup / (2.0 * $iup * $iup) + $densityDown * $tdn / (2.0 * $idn * $idn)}]
    return [dict create pct [expr {100.0 * sqrt($comparator + $charge) / $period}] \
        cmp_share [expr {100.0 * $comparator / ($comparator + $charge)}]]
}

# Sources of one point from its model and its four spectra
proc ::pauta::noise::size {model spectra} {
    variable low
    variable samples
    set ramps [Ramps $model]
    dict with ramps {}
    set c [dict get $model c]
    set fn [expr {1.0 / [dict get $model period_s]}]

    # Comparator at each crossing, and its own input source at the rising one
    set rise [crossing [dict get $spectra rise] [expr {$low * $fn}] [expr {0.5 / [dict get $model t_rise]}]]
    set fall [crossing [dict get $spectra fall] [expr {$low * $fn}] [expr {0.5 / [dict get $model t_fall]}]]
    set stepRise [expr {[dict get $model t_rise] / 2.0}]

    # Both currents at vc, sampled SAMPLES times in the shorter ramp
    set step [expr {min($t_up, $t_dn) / $samples}]
    set densityUp [rampDensity [dict get $spectra up] $t_up]
    set densityDown [rampDensity [dict get $spectra dn] $t_dn]
    set charge [chargeCurrent $densityUp $densityDown $i_up $i_dn $t_up $t_dn]
    set comparator [comparatorCurrent $c [dict get $rise sigma] [dict get $fall sigma] $i_up $i_dn $t_up $t_dn]
    set predicted [jitter $c [dict get $model period_s] [dict get $rise sigma] [dict get $fall sigma] \
        $densityUp $densityDown $i_up $i_dn $t_up $t_dn]

    return [dict create f_n_mhz [expr {$fn * 1e-6}] c_ff [expr {$c * 1e15}] v_ref_v [dict get $model v_ref] \
        i_bias_na [expr {[dict get $model i_bias] * 1e9}] i_up_na [expr {$i_up * 1e9}] \
        i_dn_na [expr {$i_dn * 1e9}] swing_up_v $swing_up swing_dn_v $swing_dn \
        sigma_rise_uv [expr {[dict get $rise sigma] * 1e6}] sigma_fall_uv [expr {[dict get $fall sigma] * 1e6}] \
        vn_rise_nv [expr {sqrt([dict get $rise density]) * 1e9}] nt_rise_ns [expr {$stepRise * 1e9}] \
        na_rise_uv [expr {[amplitude [dict get $rise density] $stepRise] * 1e6}] \
        in_up_fa [expr {sqrt($densityUp) * 1e15}] in_dn_fa [expr {sqrt($densityDown) * 1e15}] \
        in_fa [expr {sqrt($charge) * 1e15}] nt_ns [expr {$step * 1e9}] \
        na_charge_na [expr {[amplitude $charge $step] * 1e9}] na_cmp_na [expr {[amplitude $comparator $step] * 1e9}] \
        jitter_pct [dict get $predicted pct] cmp_share_pct [dict get $predicted cmp_share]]
}

# --- Decks ------------------------------------------------------------------------

# Deck of one process and temperature. The comparator stands at each trip point with its output
# held, which opens the hysteresis loop, and its first stage's output n2 held at VDD/2, so that
# the stage stays linear and its output is a current; a servo moves inp until that current is
# zero. The reference drives the charge and discharge mirrors into sources at the ramps' mean
# levels. MODELS maps each supply to its model point
proc ::pauta::noise::deck {process temp models cells} {
    variable start
    variable stop
    variable perDecade
    set lines [list "* pauta_osc noise at $process, $temp C" \
        ".lib [::pauta::spice::KitLibrary sky130] $process" ".temp $temp"]
    foreach cell {pauta_cmp pauta_iref pauta_vref} {
        lappend lines ".include [file normalize [file join $cells $cell.spice]]"
    }
    lappend lines {} "* Supply and reference" "vsup vdd 0 1.0 ac 1" "vinn inn 0 0.25"
    foreach {edge held} {rise 0 fall vdd} {
        lappend lines {} "* Comparator at the [expr {$edge eq "rise" ? "rising" : "falling"}] trip point" \
            {*}[Servo $edge] "v$edge in$edge servo$edge 0 ac 1" \
            "x$edge vdd 0 in$edge inn b$edge $held pauta_cmp" "ib$edge b$edge 0 25n" \
            "vhold$edge x$edge.n2 0 0.5" "hout$edge out$edge 0 vhold$edge 1"
    }
    lappend lines {} "* Charge and discharge currents, each read through a 1 ohm transresistance" \
        "xiref vdd 0 g cp cn nb pauta_iref" "xvref g vref 0 pauta_vref" "vnb nb vdd 0" \
        "vup cp 0 0.1" "vdn cn 0 0.3" "hup oup 0 vup 1" "hdn odn 0 vdn 1" \
        {} ".control" "set wr_singlescale" "set wr_vecnames"
    set grid "dec $perDecade $start $stop"
    dict for {vdd model} $models {
        set tag [Tag $vdd]
        set ramps [Ramps $model]
        lappend lines "* $vdd V" "alter vsup dc = $vdd" "alter vinn dc = [dict get $model v_ref]"
        foreach edge {rise fall} {
            lappend lines "alter ib$edge dc = [dict get $model i_bias]" "alter vhold$edge dc = [expr {$vdd / 2.0}]"
        }
        lappend lines "alter vup dc = [expr {[dict get $ramps swing_up] / 2.0}]" \
            "alter vdn dc = [expr {[dict get $model v_s] - [dict get $ramps swing_dn] / 2.0}]" \
            "op" "echo \"trip $vdd \$&v(inrise) \$&v(infall)\"" \
            "noise v(outrise) vrise $grid" "setplot previous" "wrdata rise_$tag.txt inoise_spectrum onoise_spectrum" \
            "noise v(outfall) vfall $grid" "setplot previous" "wrdata fall_$tag.txt inoise_spectrum onoise_spectrum" \
            "noise v(oup) vsup $grid" "setplot previous" "wrdata up_$tag.txt onoise_spectrum" \
            "noise v(odn) vsup $grid" "setplot previous" "wrdata dn_$tag.txt onoise_spectrum"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Servo lines of one comparator: a transconductor from the current that holds its n2 into
# 1 Mohm and 1 uF, which finds the trip point at DC and holds still far below any band of interest
proc ::pauta::noise::Servo {edge} {
    return [list "bservo$edge 0 servo$edge i={-100*i(vhold$edge)}" "rservo$edge servo$edge inn 1meg" \
        "cservo$edge servo$edge 0 1u"]
}

# File tag of a supply, 1p0 for 1.0 V
proc ::pauta::noise::Tag {vdd} {
    return [string map {. p} [format %.1f $vdd]]
}

# The four spectra of one supply from a run folder
proc ::pauta::noise::Spectra {folder vdd} {
    set tag [Tag $vdd]
    set spectra [dict create]
    foreach name {rise fall} {
        dict set spectra $name [ReadSpectrum [file join $folder ${name}_$tag.txt] {inoise_spectrum onoise_spectrum}]
    }
    foreach name {up dn} {
        dict set spectra $name [ReadSpectrum [file join $folder ${name}_$tag.txt] {onoise_spectrum}]
    }
    return $spectra
}

# Run one process and temperature and return vdd -> sized sources
proc ::pauta::noise::run {process temp models cells folder} {
    ::pauta::spice::RunInFolder $folder noise [deck $process $temp $models $cells] \
        "the noise run at $process, $temp C"
    set result [dict create]
    dict for {vdd model} $models {
        dict set result $vdd [size $model [Spectra $folder $vdd]]
    }
    return $result
}

# --- Table ------------------------------------------------------------------------

proc ::pauta::noise::Table {rows} {
    variable columns
    set lines [list "# pauta_osc noise sources: generated by pauta noise (lib/pauta/noise.tcl) from .noise of the sized cells; do not edit" \
        "# comparator per crossing (sigma, rising source vn, nt_rise, na_rise) and the two currents at vc (in, nt, na) with the jitter they predict" \
        [join $columns ,]]
    foreach row $rows {
        set values {}
        foreach column $columns {
            set value [dict get $row $column]
            lappend values [expr {[::pauta::spice::IsNumber $value] && $column ni {temp vdd} ? [format %.5g $value] : $value}]
        }
        lappend lines [join $values ,]
    }
    return [join $lines \n]\n
}

# The row of PROCESS, TEMP and VDD of a noise table, as column -> value
proc ::pauta::noise::row {path process temp vdd} {
    variable columns
    set text [::pauta::files::read $path "noise table $path is missing; make runs pauta noise"]
    set lines [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^#}]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "noise table $path has the header '[lindex $lines 0]', not '[join $columns ,]'"
    }
    foreach line [lrange $lines 1 end] {
        set values [split $line ,]
        if {[llength $values] != [llength $columns]} {
            error "noise table $path: line '$line' does not have [llength $columns] values"
        }
        lassign $values p t v
        if {$p eq $process && [::pauta::spice::IsNumber $t] && [::pauta::spice::IsNumber $v]
                && abs($t - $temp) < 1e-6 && abs($v - $vdd) < 1e-6} {
            set row [dict create]
            foreach column $columns value $values {
                if {$column ne "process" && ![::pauta::spice::IsNumber $value]} {
                    error "noise table $path: $column '$value' at $process, $temp C, $vdd V is not a number"
                }
                dict set row $column $value
            }
            return $row
        }
    }
    error "noise table $path has no row for $process, $temp C, $vdd V"
}

# pauta noise ?-cells DIR? ?-o PATH? ?-folder DIR?
proc ::pauta::cli::noise {args} {
    variable ::pauta::noise::processes
    variable ::pauta::noise::temps
    variable ::pauta::noise::supplies
    set usage "pauta noise ?-cells DIR? ?-o PATH? ?-folder DIR? ?-design PATH? ?-timing PATH? ?-pulse PATH?"
    set options [::pauta::osc::Options $args [dict create -cells cells -o tables/pauta_osc/noise.csv -folder "" \
        -design design/pauta_osc.tcl -timing tables/pauta_cmp/timing.csv -pulse tables/pauta_pulse/timing.csv] $usage]
    set intent [::pauta::osc::intent [dict get $options -design]]
    set tables [::pauta::osc::ReadTables [dict get $options -timing] [dict get $options -pulse]]
    set cells [dict get $options -cells]
    set geometry [::pauta::osc::geometry $cells]
    set root [dict get $options -folder]
    if {$root eq ""} {
        set root [::pauta::spice::NewFolder $::pauta::spice::root noise]
    }

    # Run each process and temperature, every supply in one ngspice run
    set rows {}
    foreach process $processes {
        foreach temp $temps {
            set models [dict create]
            foreach vdd $supplies {
                dict set models $vdd [::pauta::osc::model $geometry $tables $intent $process $temp $vdd]
            }
            set folder [file join $root ${process}_$temp]
            puts "pauta noise: $process, $temp C in $folder"
            flush stdout
            dict for {vdd sized} [::pauta::noise::run $process $temp $models $cells $folder] {
                puts [format "pauta noise: %s, %s C, %s V: comparator %.0f uV and %.0f uV a crossing, currents %.0f fA/rtHz, jitter %.3f %% (comparator %.0f %%)" \
                    $process $temp $vdd [dict get $sized sigma_rise_uv] [dict get $sized sigma_fall_uv] \
                    [dict get $sized in_fa] [dict get $sized jitter_pct] [dict get $sized cmp_share_pct]]
                lappend rows [dict merge [dict create process $process temp $temp vdd $vdd] $sized]
            }
        }
    }
    set path [dict get $options -o]
    ::pauta::files::write $path [::pauta::noise::Table $rows]
    puts "pauta noise: wrote $path"
}

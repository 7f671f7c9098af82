# Oscillator equations, sizing and prediction

namespace eval ::pauta::osc {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cells {pauta_iref pauta_vref pauta_pulse pauta_osc}
    variable timingColumns {process temp vdd vcm_v rate_v_per_us ibias_na delay_rise_ns delay_fall_ns hyst_mv idd_ua}
    variable pulseColumns {process temp vdd vstart_v c_ff iup_na idn_na tps_ns tpr_ns vs_v}
    variable processes {tt ss ff}
    variable temps {-20 27 85}
    variable supplies {0.9 1.0 1.1}
    variable boltzmann 8.617333e-5
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries size "size the oscillator and write its cells and report: pauta size DESIGN.tcl ?-cells DIR? ?-report PATH?"
    dict set summaries predict "predict f at SIGNOFF_PROCESS, _TEMP and _VDD and compare with the f_mhz of SIGNOFF_DIR/run.log: pauta predict ?-cells DIR? ?-log PATH?"
    dict set summaries cmptiming "run the comparator bench on its schematic at every corner and temperature: pauta cmptiming ?-o PATH?"
}

# --- Equations ----------------------------------------------------------------

# Period from the ramps and the dead time; SI units. The two ramps together move vc by
# twice (dV + h/2), where dV is half the swing
proc ::pauta::osc::period {c dv h ic td tp} {
    foreach {name value} [list C $c dV $dv h $h I_c $ic t_d $td t_p $tp] {
        if {![::pauta::spice::IsNumber $value]} {
            error "period: $name '$value' is not a number"
        }
    }
    if {$c <= 0 || $dv <= 0 || $ic <= 0} {
        error "period: C, dV and I_c must be positive (C $c, dV $dv, I_c $ic)"
    }
    if {$h < 0 || $td < 0 || $tp < 0} {
        error "period: h, t_d and t_p must not be negative (h $h, t_d $td, t_p $tp)"
    }
    set tn [expr {2.0 * $c * ($dv + $h / 2.0) / $ic}]
    return [expr {$tn + 2.0 * ($td + $tp)}]
}

# Injection index
proc ::pauta::osc::index {ii ic} {
    if {![::pauta::spice::IsNumber $ii] || ![::pauta::spice::IsNumber $ic] || $ic <= 0} {
        error "index: I_i '$ii' and I_c '$ic' must be numbers, I_c positive"
    }
    return [expr {double($ii) / $ic}]
}

# The charge current that gives the two ramps their times: a current I_up over the rising
# ramp from 0 V to V_ref + h/2 and I_dn over the falling one from V_s to V_ref - h/2
proc ::pauta::osc::ChargeCurrent {vs vref h iup idn} {
    set time [expr {($vref + $h / 2.0) / $iup + ($vs - $vref + $h / 2.0) / $idn}]
    return [expr {($vs + $h) / $time}]
}

# --- Design intent ----------------------------------------------------------------

# Read the design file's settings into a dict
proc ::pauta::osc::intent {path} {
    set script [::pauta::design::ReadScript $path]
    set interp [interp create -safe]
    try {
        $interp eval $script
        set values [::pauta::design::Globals $interp {}]
    } on error {message} {
        error "$path: $message"
    } finally {
        interp delete $interp
    }
    set needed {
        target {process temp vdd}
        band {low_mhz high_mhz}
        reference {w l units}
        reference_current_na {}
        resistor {segments tap_segments}
        nmos_diode {w l units}
        comparator_bias_na {}
        copy_units {}
        discharge_units {}
        buffer {nw nl pw pl}
        bias {k w l rb_segments start_w start_l sense_l sink_l}
        charge_switch {w l}
        discharge_switch {w l}
        set_switch {w l}
        set_diode {w l units}
        reset_switch {w l}
        pulse {r_um c_side_um}
        logic {nw nl pw pl}
        timing_capacitor {wiring_ff junction_ff}
    }
    dict for {name keys} $needed {
        if {![dict exists $values $name]} {
            error "$path: '$name' is not set"
        }
        set value [dict get $values $name]
        if {[llength $keys] == 0} {
            if {![::pauta::spice::IsNumber $value] || $value <= 0} {
                error "$path: $name must be a positive number, not '$value'"
            }
            if {[string match *_units $name] && ![regexp {^[1-9][0-9]*$} $value]} {
                error "$path: $name must be a whole number, not '$value'"
            }
            continue
        }
        if {[catch {dict size $value}]} {
            error "$path: $name is not a list of keys and values"
        }
        foreach key $keys {
            if {![dict exists $value $key]} {
                error "$path: $name has no $key"
            }
            set item [dict get $value $key]
            if {$key ne "process" && (![::pauta::spice::IsNumber $item] || ($key ne "temp" && $item <= 0 && $name ne "timing_capacitor"))} {
                error "$path: $name $key must be a positive number, not '$item'"
            }
            if {$name eq "timing_capacitor" && $item < 0} {
                error "$path: $name $key must not be negative, not '$item'"
            }
            if {$key in {units segments tap_segments k rb_segments} && ![regexp {^[1-9][0-9]*$} $item]} {
                error "$path: $name $key must be a whole number, not '$item'"
            }
        }
    }
    set resistor [dict get $values resistor]
    if {[dict get $resistor tap_segments] >= [dict get $resistor segments]} {
        error "$path: resistor tap_segments must be fewer than its segments"
    }
    if {[dict get $values band low_mhz] >= [dict get $values band high_mhz]} {
        error "$path: band low_mhz must lie below its high_mhz"
    }
    return $values
}

# --- Cells ------------------------------------------------------------------------

proc ::pauta::osc::Device {model pins w l {units 1}} {
    return [dict create model $model pins $pins w [expr {double($w)}] l [expr {double($l)}] units $units]
}

proc ::pauta::osc::Sized {size} {
    return [list [dict get $size w] [dict get $size l] [expr {[dict exists $size units] ? [dict get $size units] : 1}]]
}

# The four cells as design dicts, from the intent and the sized values
proc ::pauta::osc::build {intent sized} {
    set iref [ReferenceCell $intent $sized]
    set vref [DividerCell $intent $sized]
    set pulseCell [PulseCell $intent]
    set top [TopCell $intent $sized]
    return [list $iref $vref $pulseCell $top]
}

# Return pauta_iref: reference, mirrors and the comparator's bias generator
proc ::pauta::osc::ReferenceCell {intent sized} {
    set p pfet_01v8_lvt
    set n nfet_01v8_lvt
    set reference [Sized [dict get $intent reference]]
    set nmos [Sized [dict get $intent nmos_diode]]

    # Reference, mirrors and the comparator bias
    set devices [dict create]
    dict set devices mr [Device $p {g g vdd vdd} {*}$reference]
    dict set devices mcp [Device $p {cp g vdd vdd} {*}$reference]
    dict set devices mpn [Device $p {nd g vdd vdd} {*}[lrange $reference 0 1] [dict get $intent copy_units]]
    dict set devices mnd [Device $n {nd nd vss vss} {*}$nmos]
    dict set devices mcn [Device $n {cn nd vss vss} {*}[lrange $nmos 0 1] [dict get $intent discharge_units]]

    # Beta multiplier for the comparator's constant bias, and its start-up
    set bias [dict get $intent bias]
    set bw [dict get $bias w]
    set bl [dict get $bias l]
    dict set devices mb1 [Device $n {n1 n1 vss vss} $bw $bl]
    dict set devices mb2 [Device $n {p1 n1 rb vss} $bw $bl [dict get $bias k]]
    dict set devices mb3 [Device $p {p1 p1 vdd vdd} $bw $bl]
    dict set devices mb4 [Device $p {n1 p1 vdd vdd} $bw $bl]
    dict set devices mb5 [Device $n {ibias n1 vss vss} $bw $bl]
    dict set devices mbk [Device $p {k p1 vdd vdd} $bw [dict get $bias sense_l]]
    dict set devices mbs [Device $n {k nd vss vss} $bw [dict get $bias sink_l]]
    dict set devices mbst [Device $p {n1 k vdd vdd} [dict get $bias start_w] [dict get $bias start_l]]

    # Split the multiplier's resistor into segments
    set count [dict get $bias rb_segments]
    set top rb
    for {set index 1} {$index <= $count} {incr index} {
        set bottom [expr {$index == $count ? "vss" : "rb$index"}]
        dict set devices rb$index [dict create model res_xhigh_po_0p35 pins [list $top $bottom vss] \
            w 0.35 l [dict get $sized bias_segment_um] units 1]
        set top $bottom
    }
    return [dict create name pauta_iref ports {vdd vss g cp cn ibias} devices $devices]
}

# Return pauta_vref: the reference resistor with its tap
proc ::pauta::osc::DividerCell {intent sized} {
    set resistor [dict get $intent resistor]
    set count [dict get $resistor segments]
    set below [dict get $resistor tap_segments]
    set devices [dict create]
    set top g
    for {set index 1} {$index <= $count} {incr index} {
        if {$index == $count - $below} {
            set bottom vref
        } elseif {$index == $count} {
            set bottom vss
        } else {
            set bottom r$index
        }
        dict set devices r$index [dict create model res_xhigh_po_0p35 pins [list $top $bottom vss] \
            w 0.35 l [dict get $sized segment_um] units 1]
        set top $bottom
    }
    return [dict create name pauta_vref ports {g vref vss} devices $devices]
}

# Return pauta_pulse: delayed complement d, set pulse sb = nand(q, d), reset pulse r = nor(q, d)
proc ::pauta::osc::PulseCell {intent} {
    set p pfet_01v8_lvt
    set n nfet_01v8_lvt
    lassign [LogicSizes $intent] nw nl pw pl
    set pulse [dict get $intent pulse]
    set side [dict get $pulse c_side_um]

    # Delay q into d
    set devices [dict create]
    dict set devices mi1n [Device $n {ob q vss vss} $nw $nl]
    dict set devices mi1p [Device $p {ob q vdd vdd} $pw $pl]
    dict set devices rp [dict create model res_xhigh_po_0p35 pins {ob d vss} w 0.35 l [dict get $pulse r_um] units 1]
    dict set devices cp [Device cap_mim_m3_1 {d vss} $side $side]

    # Add the nand and nor gates
    dict set devices mna1 [Device $n {sb q na vss} $nw $nl]
    dict set devices mna2 [Device $n {na d vss vss} $nw $nl]
    dict set devices mnap1 [Device $p {sb q vdd vdd} $pw $pl]
    dict set devices mnap2 [Device $p {sb d vdd vdd} $pw $pl]
    dict set devices mno1 [Device $n {r q vss vss} $nw $nl]
    dict set devices mno2 [Device $n {r d vss vss} $nw $nl]
    dict set devices mnop1 [Device $p {r q no vdd} $pw $pl]
    dict set devices mnop2 [Device $p {no d vdd vdd} $pw $pl]

    # Add the set and reset switches
    dict set devices mset [Device $p {s sb vdd vdd} {*}[Sized [dict get $intent set_switch]]]
    dict set devices mds [Device $p {vc vc s s} {*}[Sized [dict get $intent set_diode]]]
    dict set devices mrst [Device $n {vc r vss vss} {*}[Sized [dict get $intent reset_switch]]]
    return [dict create name pauta_pulse ports {vdd vss q vc d} devices $devices]
}

# Return pauta_osc: timing capacitor, steering switches, output buffer from the filtered d
proc ::pauta::osc::TopCell {intent sized} {
    set p pfet_01v8_lvt
    set n nfet_01v8_lvt
    lassign [LogicSizes $intent] nw nl pw pl

    # Add capacitor, switches and buffer
    set devices [dict create]
    dict set devices c [Device cap_mim_m3_1 {vc vss} [dict get $sized mim_side_um] [dict get $sized mim_side_um]]
    dict set devices msp [Device $p {vc q cp vdd} {*}[Sized [dict get $intent charge_switch]]]
    dict set devices msn [Device $n {vc q cn vss} {*}[Sized [dict get $intent discharge_switch]]]
    set buffer [dict get $intent buffer]
    dict set devices mo1n [Device $n {od d vss vss} [dict get $buffer nw] [dict get $buffer nl]]
    dict set devices mo1p [Device $p {od d vdd vdd} [dict get $buffer pw] [dict get $buffer pl]]
    dict set devices mo2n [Device $n {out od vss vss} $nw $nl]
    dict set devices mo2p [Device $p {out od vdd vdd} $pw $pl]

    # Place the other cells
    set instances [dict create]
    dict set instances iref [dict create cell pauta_iref pins {vdd vss g cp cn nb}]
    dict set instances vref [dict create cell pauta_vref pins {g vref vss}]
    dict set instances cmp [dict create cell pauta_cmp pins {vdd vss vc vref nb q}]
    dict set instances pulse [dict create cell pauta_pulse pins {vdd vss q vc d}]
    return [dict create name pauta_osc ports {vdd vss vc out} devices $devices instances $instances]
}

# Width and length of the logic gates' nmos and pmos, as nw nl pw pl
proc ::pauta::osc::LogicSizes {intent} {
    set logic [dict get $intent logic]
    return [list [dict get $logic nw] [dict get $logic nl] [dict get $logic pw] [dict get $logic pl]]
}

# --- Reading the netlists back ------------------------------------------------------

# Devices of the generated cells in FOLDER, as cell -> device -> {model pins w l units}
proc ::pauta::osc::ReadCells {folder names} {
    set result [dict create]
    foreach name $names {
        set path [file join $folder $name.spice]
        if {![file readable $path]} {
            error "cell netlist $path is missing"
        }
        set inside 0
        set devices [dict create]
        foreach line [::pauta::spice::ReadLines $path] {
            if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
                continue
            }
            if {[regexp "^\\.subckt\\s+$name\\s" $line]} {
                set inside 1
                continue
            }
            if {[regexp "^\\.ends" $line]} {
                set inside 0
                continue
            }
            if {!$inside} {
                error "$path: line outside .subckt $name: $line"
            }
            if {[regexp {^X(\w+?)(_[0-9]+)?\s+(.*?)\s+sky130_fd_pr__(\S+)\s+(.*)$} $line -> device unit pins model sizes]} {
                set values [dict create w 0.35]
                foreach pair $sizes {
                    if {![regexp {^(w|l)=([0-9.eE+-]+)$} $pair -> key value] || ![::pauta::spice::IsNumber $value]} {
                        error "$path: cannot read size '$pair' in: $line"
                    }
                    dict set values $key $value
                }
                if {![dict exists $values l]} {
                    error "$path: no l= in: $line"
                }
                if {[dict exists $devices $device]} {
                    dict set devices $device units [expr {[dict get $devices $device units] + 1}]
                } else {
                    dict set devices $device [dict create model $model pins $pins \
                        w [dict get $values w] l [dict get $values l] units 1]
                }
            } elseif {[regexp {^X(\w+)\s+(.*)\s+(\w+)$} $line -> instance pins cell]} {
                continue
            } else {
                error "$path: cannot read line: $line"
            }
        }
        dict set result $name $devices
    }
    return $result
}

# The figures the model needs, taken from the netlists of the oscillator and the comparator
proc ::pauta::osc::geometry {folder} {
    variable cells
    set read [ReadCells $folder [list {*}$cells pauta_cmp]]
    set geometry [dict create]
    foreach {key cell device} {
        reference pauta_iref mr  charge pauta_iref mcp  copy pauta_iref mpn  nmos pauta_iref mnd
        discharge pauta_iref mcn  bias pauta_iref mb1  set_diode pauta_pulse mds  pulse_r pauta_pulse rp
        pulse_c pauta_pulse cp  mim pauta_osc c  input pauta_cmp min1
    } {
        if {![dict exists $read $cell $device]} {
            error "cell $cell in $folder has no device $device"
        }
        dict set geometry $key [dict get $read $cell $device]
    }
    set segments {}
    set below {}
    set seen 0
    foreach name [lsort -dictionary [dict keys [dict get $read pauta_vref]]] {
        set device [dict get $read pauta_vref $name]
        if {[dict get $device model] ne "res_xhigh_po_0p35"} {
            continue
        }
        lappend segments [dict get $device l]
        if {$seen} {
            lappend below [dict get $device l]
        }
        if {[lindex [dict get $device pins] 1] eq "vref"} {
            set seen 1
        }
    }
    if {[llength $segments] == 0 || [llength $below] == 0} {
        error "cell pauta_vref in $folder has no resistor below a vref tap"
    }
    dict set geometry segments $segments
    dict set geometry below $below
    set biasSegments {}
    dict for {name device} [dict get $read pauta_iref] {
        if {[regexp {^rb[0-9]+$} $name]} {
            lappend biasSegments [dict get $device l]
        }
    }
    if {[llength $biasSegments] == 0} {
        error "cell pauta_iref in $folder has no bias resistor"
    }
    dict set geometry bias_segments $biasSegments
    dict set geometry bias_k [dict get $read pauta_iref mb2 units]
    return $geometry
}

# --- Model of one point -------------------------------------------------------------

proc ::pauta::osc::Lookup {device process temp figure args} {
    return [::pauta::tables::lookup $device $process $temp $figure {*}$args]
}

proc ::pauta::osc::Width {device} {
    return [expr {[dict get $device w] * [dict get $device units]}]
}

# Resistance of a list of segments in ohm, as ngspice simulates them or with the kit's
# temperature coefficients applied
proc ::pauta::osc::Resistance {passive lengths tc} {
    set column [expr {$tc ? "r_tc_ohm_per_um" : "r_ohm_per_um"}]
    set total 0.0
    foreach length $lengths {
        set total [expr {$total + [dict get $passive r_ends_ohm] + [dict get $passive $column] * $length}]
    }
    return $total
}

proc ::pauta::osc::Mim {passive device} {
    set dw [dict get $passive c_dw_um]
    return [expr {[dict get $passive c_ff_per_um2] * ([dict get $device w] + $dw) * ([dict get $device l] + $dw) * 1e-15}]
}

# Predict the operating point and the period at one point; SI units inside. Between the
# tables' temperatures every figure is interpolated linearly from the two tables' predictions,
# and the frequency from the interpolated period. Interpolating each lookup instead would set
# a mirror's output against its diode with errors that do not cancel
proc ::pauta::osc::model {geometry tables intent process temp vdd {tc 0}} {
    set weights [::pauta::tables::TempWeights $::pauta::tables::folder passives $process $temp]
    if {[llength $weights] == 2} {
        return [ModelAt $geometry $tables $intent $process [lindex $weights 0] $vdd $tc]
    }
    set result [dict create]
    foreach {at weight} $weights {
        dict for {name value} [ModelAt $geometry $tables $intent $process $at $vdd $tc] {
            dict set result $name [expr {([dict exists $result $name] ? [dict get $result $name] : 0.0) + $weight * $value}]
        }
    }
    dict set result f_mhz [expr {1e-6 / [dict get $result period_s]}]
    return $result
}

# The prediction at one temperature of the tables
proc ::pauta::osc::ModelAt {geometry tables intent process temp vdd tc} {
    set passive [::pauta::tables::passive $process $temp]
    set timing [timing [dict get $tables cmp] $process $temp $vdd]
    set pulse ""
    if {[dict exists $tables pulse] && [dict get $tables pulse] ne ""} {
        set pulse [timing [dict get $tables pulse] $process $temp $vdd]
    }

    # Find the reference, tap and comparator figures
    lassign [ReferenceCurrent $geometry $passive $process $temp $vdd $tc] iref vsg resistance
    set vg [expr {$vdd - $vsg}]
    set vref [expr {$iref * [Resistance $passive [dict get $geometry below] $tc]}]
    set h [expr {[dict get $timing hyst_mv] * 1e-3}]

    set tp [PulseWidth $geometry $passive $intent $pulse $process $temp $vdd $tc]
    set tps $tp
    set tpr $tp
    if {$pulse ne ""} {
        set pair [expr {[dict get $pulse tps_ns] + [dict get $pulse tpr_ns]}]
        set tps [expr {2.0 * $tp * [dict get $pulse tps_ns] / $pair}]
        set tpr [expr {2.0 * $tp * [dict get $pulse tpr_ns] / $pair}]
    }
    set capacitance [TimingCapacitance $geometry $passive $intent $process $temp]

    # Charge source, at the mean of its drain voltage over the rising ramp
    set charge [dict get $geometry charge]
    set vcUp [expr {($vref + $h / 2.0) / 2.0}]
    set iup [expr {[Width $charge] * 1e-6 * [Lookup pfet_01v8_lvt $process $temp id_w -w [dict get $charge w] -l [dict get $charge l] -vds [expr {$vdd - $vcUp}] -vgs $vsg]}]

    lassign [CopyCurrent $geometry $process $temp $vdd $iref $vsg] icopy vgsN
    set ibias [BiasCurrent $geometry $passive $process $temp $tc]
    lassign [SetLevel $geometry $pulse $process $temp $vdd $capacitance $tp $vg $vref $h $vgsN] vs idn
    if {$vs <= $vref + $h} {
        error "model at $process, $temp C, $vdd V: the set level $vs V does not clear V_ref $vref V"
    }

    set ic [ChargeCurrent $vs $vref $h $iup $idn]
    set half [expr {$vs / 2.0}]

    # Comparator decisions at this point's own ramp, as an overdrive over the ramp and a delay
    set decision [decision [dict get $tables cmp] $process $temp [expr {$ic / $capacitance}]]

    # Stretch the comparator's delays by its bias resistor's change, since a delay set by the
    # bias current goes as its inverse
    if {$tc} {
        set stretch [expr {[BiasCurrent $geometry $passive $process $temp 0] / $ibias}]
        foreach edge {rise fall} {
            dict set decision t0_$edge [expr {[dict get $decision t0_$edge] * $stretch}]
            dict set decision delay_$edge [expr {max(0.0, [dict get $decision t0_$edge] + [dict get $decision x_$edge] * $capacitance / $ic)}]
        }
    }
    set td [expr {([dict get $decision delay_rise] + [dict get $decision delay_fall]) / 2.0}]
    set overdrive [expr {[dict get $decision x_rise] + [dict get $decision x_fall]}]

    set period [period $capacitance $half $h $ic $td $tp]
    return [dict create f_mhz [expr {1e-6 / $period}] period_s $period i_ref $iref v_g $vg v_ref $vref \
        v_s $vs h $h t_d $td t_p $tp c $capacitance i_up $iup i_dn $idn i_c $ic i_copy $icopy \
        i_bias $ibias r_ohm $resistance cmp_idd [expr {[dict get $timing idd_ua] * 1e-6}] \
        t_rise [dict get $decision delay_rise] t_fall [dict get $decision delay_fall] t_ps $tps t_pr $tpr \
        x_cmp $overdrive \
        t_0 [expr {([dict get $decision t0_rise] + [dict get $decision t0_fall]) / 2.0}] \
        x [expr {$h + $overdrive - ($vg - $vs)}]]
}

# Return the reference current, its V_SG and the resistance, from I (R) = VDD - V_SG(I)
proc ::pauta::osc::ReferenceCurrent {geometry passive process temp vdd tc} {
    set p pfet_01v8_lvt
    set reference [dict get $geometry reference]
    set widthRef [Width $reference]
    set lengthRef [dict get $reference l]
    set resistance [Resistance $passive [dict get $geometry segments] $tc]

    # Bisect on the current
    set low 1e-9
    set high 5e-6
    for {set step 0} {$step < 60} {incr step} {
        set current [expr {sqrt($low * $high)}]
        set vsg [Lookup $p $process $temp vgs -w [dict get $reference w] -l $lengthRef -diode 1 -id_w [expr {$current * 1e6 / $widthRef}]]
        if {$current * $resistance > $vdd - $vsg} {
            set high $current
        } else {
            set low $current
        }
    }
    set iref [expr {sqrt($low * $high)}]
    set vsg [Lookup $p $process $temp vgs -w [dict get $reference w] -l $lengthRef -diode 1 -id_w [expr {$iref * 1e6 / $widthRef}]]
    return [list $iref $vsg $resistance]
}

# Pulse width from the pulse generator's table, or before there is one from its RC to the
# logic threshold at half the supply, with the gates of the nand and the nor on d
proc ::pauta::osc::PulseWidth {geometry passive intent pulse process temp vdd tc} {
    # Scale the table's width, simulated without the coefficients, by its resistor's change
    if {$pulse ne ""} {
        set resistor [list [dict get $geometry pulse_r l]]
        set scale [expr {[Resistance $passive $resistor $tc] / [Resistance $passive $resistor 0]}]
        return [expr {([dict get $pulse tps_ns] + [dict get $pulse tpr_ns]) / 2.0 * 1e-9 * $scale}]
    }
    set p pfet_01v8_lvt
    set n nfet_01v8_lvt
    set logic [dict get $intent logic]
    set gates [expr {2.0 * [dict get $logic nw] * [Lookup $n $process $temp cgg_w -w [dict get $logic nw] -l [dict get $logic nl] -vds 0.05 -vgs [expr {$vdd / 2.0}]] \
        + 2.0 * [dict get $logic pw] * [Lookup $p $process $temp cgg_w -w [dict get $logic pw] -l [dict get $logic pl] -vds 0.05 -vgs [expr {$vdd / 2.0}]]}]
    set pulseR [Resistance $passive [list [dict get $geometry pulse_r l]] $tc]
    set pulseC [expr {[Mim $passive [dict get $geometry pulse_c]] + $gates * 1e-15}]
    return [expr {$pulseR * $pulseC * log(2.0)}]
}

# Timing capacitance: MIM, the input pair's gate, and the intent's wiring and junctions. The
# set diode's gate adds little, because its source floats between set pulses and follows vc
proc ::pauta::osc::TimingCapacitance {geometry passive intent process temp} {
    set p pfet_01v8_lvt
    set input [dict get $geometry input]
    set pairGate [Lookup $p $process $temp cgg_w -w [dict get $input w] -l [dict get $input l] -vds 0.2 -vgs 0.4]
    set extra [dict get $intent timing_capacitor]
    return [expr {[Mim $passive [dict get $geometry mim]] \
        + 1e-15 * ($pairGate * [Width $input] / 2.0 + [dict get $extra wiring_ff] + [dict get $extra junction_ff])}]
}

# Return the current copied into the nmos diode and that diode's V_GS
proc ::pauta::osc::CopyCurrent {geometry process temp vdd iref vsg} {
    set p pfet_01v8_lvt
    set n nfet_01v8_lvt
    set copy [dict get $geometry copy]
    set nmos [dict get $geometry nmos]
    set vgsN [Lookup $n $process $temp vgs -w [dict get $nmos w] -l [dict get $nmos l] -diode 1 -id_w [expr {$iref * 1e6 / [Width $nmos]}]]
    for {set step 0} {$step < 3} {incr step} {
        set icopy [expr {[Width $copy] * 1e-6 * [Lookup $p $process $temp id_w -w [dict get $copy w] -l [dict get $copy l] -vds [expr {$vdd - $vgsN}] -vgs $vsg]}]
        set vgsN [Lookup $n $process $temp vgs -w [dict get $nmos w] -l [dict get $nmos l] -diode 1 -id_w [expr {$icopy * 1e6 / [Width $nmos]}]]
    }
    return [list $icopy $vgsN]
}

# Comparator bias: I R_b = V_GS(I) - V_GS(I / K) of the multiplier's pair
proc ::pauta::osc::BiasCurrent {geometry passive process temp tc} {
    set biasDevice [dict get $geometry bias]
    set biasR [Resistance $passive [dict get $geometry bias_segments] $tc]
    set biasBits [dict create w [dict get $biasDevice w] l [dict get $biasDevice l] k [dict get $geometry bias_k]]
    set low 1e-10
    set high 1e-6
    for {set step 0} {$step < 50} {incr step} {
        set ibias [expr {sqrt($low * $high)}]
        if {$ibias * $biasR > [BiasDifference $biasBits $process $temp $ibias]} {
            set high $ibias
        } else {
            set low $ibias
        }
    }
    return $ibias
}

# Set level from the pulse generator's table, or before there is one from the replica
# diode's current falling as C nV_T / t on top of the discharge current. The discharge
# source is taken at the mean of its drain voltage over the falling ramp. Returns the
# set level and the discharge current
proc ::pauta::osc::SetLevel {geometry pulse process temp vdd capacitance tp vg vref h vgsN} {
    if {$pulse ne ""} {
        set vs [dict get $pulse vs_v]
        return [list $vs [DischargeCurrent $geometry $process $temp $vs $vref $h $vgsN]]
    }
    set p pfet_01v8_lvt
    set setDiode [dict get $geometry set_diode]
    set widthSet [Width $setDiode]
    set slope 0.04
    set vs $vg
    for {set step 0} {$step < 5} {incr step} {
        set idn [DischargeCurrent $geometry $process $temp $vs $vref $h $vgsN]
        set iend [expr {$capacitance * $slope / $tp + $idn}]
        set density [expr {$iend * 1e6 / $widthSet}]
        set slope [expr {1.0 / [Lookup $p $process $temp gm_id -w [dict get $setDiode w] -l [dict get $setDiode l] -diode 1 -id_w $density]}]
        set vs [expr {$vdd - [Lookup $p $process $temp vgs -w [dict get $setDiode w] -l [dict get $setDiode l] -diode 1 -id_w $density]}]
    }
    return [list $vs $idn]
}

# Discharge current from the set level, at the mean of its drain voltage over the falling ramp
proc ::pauta::osc::DischargeCurrent {geometry process temp vs vref h vgsN} {
    set discharge [dict get $geometry discharge]
    set vcDown [expr {($vs + $vref - $h / 2.0) / 2.0}]
    return [expr {[Width $discharge] * 1e-6 * [Lookup nfet_01v8_lvt $process $temp id_w -w [dict get $discharge w] -l [dict get $discharge l] -vds $vcDown -vgs $vgsN]}]
}

# --- Sizing ---------------------------------------------------------------------

# Size the resistors for the reference current and the comparator's bias, and the MIM so
# that the corrected frequency over every point of the row has equal margins to its band
proc ::pauta::osc::size {intent comparator centring} {
    set target [dict get $intent target]
    set process [dict get $target process]
    set temp [dict get $target temp]
    set vdd [dict get $target vdd]
    set passive [::pauta::tables::passive $process $temp]
    set reference [dict get $intent reference]
    set width [expr {[dict get $reference w] * [dict get $reference units]}]
    set current [expr {[dict get $intent reference_current_na] * 1e-9}]

    # Resistor: V_g over the reference current, split into equal segments
    set vsg [::pauta::tables::lookup pfet_01v8_lvt $process $temp vgs -w [dict get $reference w] -l [dict get $reference l] -diode 1 \
        -id_w [expr {$current * 1e6 / $width}]]
    set segments [dict get $intent resistor segments]
    set total [expr {($vdd - $vsg) / $current}]
    set segment [expr {($total / $segments - [dict get $passive r_ends_ohm]) / [dict get $passive r_ohm_per_um]}]
    set segment [expr {round($segment * 100.0) / 100.0}]

    # Comparator bias: R_b from the V_GS difference of the multiplier's pair at the wanted current
    set bias [dict get $intent bias]
    set wanted [expr {[dict get $intent comparator_bias_na] * 1e-9}]
    set difference [BiasDifference $bias $process $temp $wanted]
    set count [dict get $bias rb_segments]
    set biasSegment [expr {($difference / $wanted / $count - [dict get $passive r_ends_ohm]) / [dict get $passive r_ohm_per_um]}]
    set biasSegment [expr {round($biasSegment * 100.0) / 100.0}]

    # MIM side: the frequency falls as the side grows, so bisect on the difference of the
    # margins. A MIM too large for the set pulse to clear V_ref counts as too slow
    set low 2.0
    set high 30.0
    for {set step 0} {$step < 24} {incr step} {
        set side [expr {($low + $high) / 2.0}]
        if {[catch {Spread [Trial $intent $comparator $segment $biasSegment $side] $centring $intent} spread]} {
            if {![string match "*does not clear V_ref*" $spread]} {
                error $spread
            }
            set high $side
            continue
        }
        if {[Balance $intent $spread] > 0} {
            set low $side
        } else {
            set high $side
        }
    }
    set side [expr {round(($low + $high) / 2.0 * 100.0) / 100.0}]
    return [dict create segment_um $segment bias_segment_um $biasSegment mim_side_um $side]
}

# Lowest and highest corrected frequency over every point, as {f process temp vdd} each
proc ::pauta::osc::Spread {geometry tables intent} {
    variable processes
    variable temps
    variable supplies
    set lowest ""
    set highest ""
    foreach process $processes {
        foreach temp $temps {
            foreach vdd $supplies {
                set f [dict get [model $geometry $tables $intent $process $temp $vdd 1] f_mhz]
                if {$lowest eq "" || $f < [lindex $lowest 0]} {
                    set lowest [list $f $process $temp $vdd]
                }
                if {$highest eq "" || $f > [lindex $highest 0]} {
                    set highest [list $f $process $temp $vdd]
                }
            }
        }
    }
    return [list $lowest $highest]
}

# Margin to the band's lower edge less the margin to its upper edge, in MHz
proc ::pauta::osc::Balance {intent spread} {
    lassign $spread lowest highest
    set band [dict get $intent band]
    return [expr {([lindex $lowest 0] - [dict get $band low_mhz]) - ([dict get $band high_mhz] - [lindex $highest 0])}]
}

# V_GS of the multiplier's diode less that of its K-wide partner, both at CURRENT
proc ::pauta::osc::BiasDifference {bias process temp current} {
    set width [dict get $bias w]
    set length [dict get $bias l]
    set one [::pauta::tables::lookup nfet_01v8_lvt $process $temp vgs -w $width -l $length -diode 1 -id_w [expr {$current * 1e6 / $width}]]
    set many [::pauta::tables::lookup nfet_01v8_lvt $process $temp vgs -w $width -l $length -diode 1 \
        -id_w [expr {$current * 1e6 / ($width * [dict get $bias k])}]]
    return [expr {$one - $many}]
}

# Geometry of a trial sizing
proc ::pauta::osc::Trial {intent comparator segment biasSegment side} {
    set folder [WriteCells $intent [dict create segment_um $segment bias_segment_um $biasSegment mim_side_um $side] \
        [file join $::pauta::osc::root build size trial] $comparator]
    return [geometry $folder]
}

# Write the cells into FOLDER, with a copy of the comparator's netlist beside them
proc ::pauta::osc::WriteCells {intent sized folder comparator {source ""}} {
    # comparator is the comparator's netlist, copied beside the cells for the model
    if {$source eq ""} {
        set source design/pauta_osc.tcl
    }
    file mkdir $folder
    foreach cell [build $intent $sized] {
        ::pauta::files::write [file join $folder [dict get $cell name].spice] \
            [::pauta::netlist::text $cell $source "pauta size"]
    }
    if {[file normalize $comparator] ne [file normalize [file join $folder pauta_cmp.spice]]} {
        file copy -force $comparator [file join $folder pauta_cmp.spice]
    }
    return $folder
}

# Every point of the frequency row, the supply change and the branch currents
proc ::pauta::osc::Survey {geometry tables intent} {
    variable processes
    variable temps
    variable supplies
    set rows {}
    foreach process $processes {
        foreach temp $temps {
            set line [dict create process $process temp $temp]
            foreach vdd $supplies {
                set point [model $geometry $tables $intent $process $temp $vdd]
                set corrected [model $geometry $tables $intent $process $temp $vdd 1]
                dict set line f$vdd [dict get $point f_mhz]
                dict set line ftc$vdd [dict get $corrected f_mhz]
                dict set line point$vdd $point
            }
            dict set line dfreq_pct [expr {100.0 * ([dict get $line f1.1] - [dict get $line f0.9]) / [dict get $line f1.0]}]
            lappend rows $line
        }
    }
    return $rows
}

# Supply current of each branch at one point; the capacitor path draws C (V_s + h) f
proc ::pauta::osc::Branches {point} {
    set f [expr {[dict get $point f_mhz] * 1e6}]
    set capacitor [expr {[dict get $point c] * ([dict get $point v_s] + [dict get $point h]) * $f}]
    return [dict create reference [dict get $point i_ref] copy [dict get $point i_copy] \
        capacitor $capacitor comparator [dict get $point cmp_idd] multiplier [expr {3.0 * [dict get $point i_bias]}]]
}

proc ::pauta::osc::Fixed {value digits} {
    return [format %.${digits}f $value]
}

# The sizing report, in reStructuredText
proc ::pauta::osc::Report {intent sized geometry tables rows designPath spread} {
    set lines [ReportIntroduction $designPath]
    lappend lines {*}[ReportSizedValues $intent $sized]
    lappend lines {*}[ReportCentre $intent $spread]
    lappend lines {*}[ReportFrequency $rows]
    lappend lines {*}[ReportOverdrive $rows]
    lappend lines {*}[ReportBranches $rows]
    return [join $lines \n]\n
}

# Lines of the report's title and its account of the model
proc ::pauta::osc::ReportIntroduction {designPath} {
    set lines {}
    lappend lines ".. Generated by pauta size from $designPath (lib/pauta/osc.tcl); edit those, not this file."
    lappend lines ""
    lappend lines "Sizing of pauta_osc"
    lappend lines "==================="
    lappend lines ""
    lappend lines "The oscillator charges its timing capacitor from 0 V to V_ref + h/2 with I_up,"
    lappend lines "is set to V_s by a replica of the reference diode, discharges to V_ref - h/2"
    lappend lines "with I_dn and is reset to 0 V. The reference current follows V_g = VDD - V_SG"
    lappend lines "and V_s is close to V_g, so V_SG cancels from the ramp time to first order. The"
    lappend lines "period is predicted as"
    lappend lines ""
    lappend lines "    T = 2 C (dV + h/2) / I_c + 2 (t_d + t_p),  dV = V_s / 2"
    lappend lines ""
    lappend lines "with I_c the current that gives both ramps their combined time. The reference"
    lappend lines "current, V_ref, the charge and discharge currents and the comparator's bias come"
    lappend lines "from the device and passive tables. h and t_d come from the comparator's own bench"
    lappend lines "run at the oscillator's V_ref, ramp rate and bias (``tables/pauta_cmp/timing.csv``),"
    lappend lines "and t_p and V_s from a deck of the pulse generator alone"
    lappend lines "(``tables/pauta_pulse/timing.csv``), because the set pulse ends before the replica"
    lappend lines "diode settles, so V_s depends on where the set starts. ``pauta cmptiming`` writes"
    lappend lines "both tables. The thesis form (Soltani, Chapter 4, Section 4.2.1) is the case"
    lappend lines "V_s = VDD."
    lappend lines ""
    return $lines
}

# Lines of the table of sized values
proc ::pauta::osc::ReportSizedValues {intent sized} {
    set lines {}
    lappend lines "Sized values"
    lappend lines "------------"
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - value"
    lappend lines "     - sized"
    lappend lines "     - from"
    set target [dict get $intent target]
    foreach {name value from} [list \
        "reference resistor" "[dict get $intent resistor segments] x [::pauta::files::decimal [dict get $sized segment_um]] um" \
            "[dict get $intent reference_current_na] nA at [dict get $target process], [dict get $target temp] C, [dict get $target vdd] V" \
        "comparator bias resistor" "[dict get $intent bias rb_segments] x [::pauta::files::decimal [dict get $sized bias_segment_um]] um" \
            "[dict get $intent comparator_bias_na] nA at [dict get $target temp] C" \
        "timing MIM" "[::pauta::files::decimal [dict get $sized mim_side_um]] um square" \
            "equal margins of the corrected frequency to [dict get $intent band low_mhz] MHz and [dict get $intent band high_mhz] MHz"] {
        lappend lines "   * - $name" "     - $value" "     - $from"
    }
    lappend lines ""
    return $lines
}

# Lines of the worst corrected frequencies with the extracted comparator and their margins
proc ::pauta::osc::ReportCentre {intent spread} {
    set lines {}
    lappend lines "Centre of the band"
    lappend lines "------------------"
    lappend lines ""
    lappend lines "The timing MIM is sized so that the frequency corrected by the kit's resistor"
    lappend lines "coefficients, with the comparator's timing as extracted from its layout"
    lappend lines "(``tables/pauta_cmp/timing_extracted.csv`` and ``tables/pauta_pulse/timing_extracted.csv``),"
    lappend lines "keeps the same margin to both edges of the band at its worst points over all 27."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - end" "     - point" "     - frequency" "     - margin"
    lassign $spread lowest highest
    foreach label {lowest highest} point [list $lowest $highest] edge [list [dict get $intent band low_mhz] [dict get $intent band high_mhz]] {
        lassign $point f process temp vdd
        lappend lines "   * - $label" "     - $process, $temp C, $vdd V" "     - [Fixed $f 3] MHz" \
            "     - [Fixed [expr {abs($f - $edge)}] 3] MHz to $edge MHz"
    }
    lappend lines ""
    return $lines
}

# Lines of the frequency at every point, and the verdict on its change over supply
proc ::pauta::osc::ReportFrequency {rows} {
    set lines {}
    lappend lines "Predicted frequency"
    lappend lines "-------------------"
    lappend lines ""
    lappend lines "Frequency in MHz with the comparator's timing on its schematic"
    lappend lines "(``tables/pauta_cmp/timing.csv``), as ngspice simulates the resistors (the row"
    lappend lines "``freq``), with the kit's temperature coefficients applied in parentheses (the"
    lappend lines "row ``freq_tc``), and the change from 0.9 V to 1.1 V as a share of the frequency"
    lappend lines "at 1.0 V."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - corner"
    lappend lines "     - 0.9 V"
    lappend lines "     - 1.0 V"
    lappend lines "     - 1.1 V"
    lappend lines "     - change"
    set worst 0.0
    foreach row $rows {
        lappend lines "   * - [dict get $row process], [dict get $row temp] C"
        foreach vdd {0.9 1.0 1.1} {
            lappend lines "     - [Fixed [dict get $row f$vdd] 3] ([Fixed [dict get $row ftc$vdd] 3])"
        }
        lappend lines "     - [Fixed [dict get $row dfreq_pct] 2] %"
        set worst [expr {max($worst, abs([dict get $row dfreq_pct]))}]
    }
    lappend lines ""

    # Judge the worst change
    if {$worst < 2.0} {
        lappend lines "The largest predicted change over supply is [Fixed $worst 2] %, under the 2 % that"
        lappend lines "the design needs before layout."
    } else {
        lappend lines "The largest predicted change over supply is [Fixed $worst 2] %, over the 2 % that"
        lappend lines "the design needs before layout, so it does not go on to layout as sized."
    }
    lappend lines ""
    return $lines
}

# Lines of the fixed voltage in the swing and the comparator's delay at every point
proc ::pauta::osc::ReportOverdrive {rows} {
    set lines {}
    lappend lines "Fixed voltage and delay"
    lappend lines "-----------------------"
    lappend lines ""
    lappend lines "Each comparator decision is split into an overdrive that the ramp must cover and a"
    lappend lines "delay, d = t_0 + X / s, from its delays at the two ramp slopes s of its timing table,"
    lappend lines "and the model takes its delay at the point's own slope. X sums the hysteresis, the"
    lappend lines "overdrive of both decisions and the shortfall of V_s below V_g, so that the ramps take"
    lappend lines "R C (1 + X / V_g) / k; X_cmp is the overdrive of both decisions and t_0 their mean delay."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - corner"
    lappend lines "     - X_cmp"
    lappend lines "     - t_0"
    lappend lines "     - X at 0.9 V"
    lappend lines "     - X at 1.1 V"
    foreach row $rows {
        set low [dict get $row point0.9]
        set high [dict get $row point1.1]
        lappend lines "   * - [dict get $row process], [dict get $row temp] C"
        lappend lines "     - [Fixed [expr {[dict get $low x_cmp] * 1e3}] 1] mV"
        lappend lines "     - [Fixed [expr {[dict get $low t_0] * 1e9}] 1] ns"
        lappend lines "     - [Fixed [expr {[dict get $low x] * 1e3}] 1] mV"
        lappend lines "     - [Fixed [expr {[dict get $high x] * 1e3}] 1] mV"
    }
    lappend lines ""
    return $lines
}

# Lines of the branch currents at the worst point for current
proc ::pauta::osc::ReportBranches {rows} {
    set point [dict create]
    foreach row $rows {
        if {[dict get $row process] eq "ff" && [dict get $row temp] == 85} {
            set point [dict get $row point1.1]
        }
    }

    # Write the heading and table header
    set lines {}
    lappend lines "Branch currents"
    lappend lines "---------------"
    lappend lines ""
    lappend lines "At ff, 85 C and 1.1 V, in nA. The capacitor path is C (V_s + h) f. The comparator's"
    lappend lines "figure is its bench's supply current at the bias that the beta multiplier gives"
    lappend lines "there. The pulse generator and the output buffer are not modelled here; the"
    lappend lines "bench ``current`` measures the whole cell."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - branch"
    lappend lines "     - predicted"
    lappend lines "     - plan"

    # Add one row a branch, then their sum
    set branches [Branches $point]
    set sum 0.0
    foreach {name label plan} {
        reference "reference diode and resistor" "about I_c"
        copy "copy into the nmos diode" "about I_c"
        capacitor "capacitor path" "about I_c"
        comparator "comparator with its bias" "200 to 500"
        multiplier "bias generator: its two branches and the start-up sense" "included in the comparator's"
    } {
        set value [expr {[dict get $branches $name] * 1e9}]
        set sum [expr {$sum + $value}]
        lappend lines "   * - $label" "     - [Fixed $value 0]" "     - $plan"
    }
    lappend lines "   * - sum of the modelled branches" "     - [Fixed $sum 0]" "     - 1,500 planned, 2,000 limit"
    lappend lines ""
    return $lines
}

# --- Command line ----------------------------------------------------------------

proc ::pauta::osc::Options {arguments defaults usage} {
    try {
        return [::pauta::tables::Options $arguments $defaults]
    } on error {message} {
        error "$message; usage: $usage"
    }
}

# pauta size DESIGN.tcl ?-cells DIR? ?-report PATH?
proc ::pauta::cli::size {args} {
    set usage "pauta size DESIGN.tcl ?-cells DIR? ?-report PATH? ?-timing PATH? ?-pulse PATH? ?-centre_timing PATH? ?-centre_pulse PATH? ?-comparator PATH?"
    if {[llength $args] < 1} {
        error "usage: $usage"
    }
    set rest [lassign $args designPath]
    set options [::pauta::osc::Options $rest [dict create -cells cells -report doc/sizing.rst \
        -timing tables/pauta_cmp/timing.csv -pulse tables/pauta_pulse/timing.csv \
        -centre_timing tables/pauta_cmp/timing_extracted.csv -centre_pulse tables/pauta_pulse/timing_extracted.csv \
        -comparator cells/pauta_cmp.spice] $usage]
    set intent [::pauta::osc::intent $designPath]
    set timing [::pauta::osc::ReadTables [dict get $options -timing] [dict get $options -pulse]]
    set centring [::pauta::osc::ReadTables [dict get $options -centre_timing] [dict get $options -centre_pulse]]
    set folder [dict get $options -cells]
    puts "pauta size: sizing from $designPath, centred with [dict get $options -centre_timing] and [dict get $options -centre_pulse]"
    set comparator [dict get $options -comparator]
    set sized [::pauta::osc::size $intent $comparator $centring]
    ::pauta::osc::WriteCells $intent $sized $folder $comparator $designPath
    puts "pauta size: wrote [join [lmap cell $::pauta::osc::cells {file join $folder $cell.spice}] {, }]"
    set geometry [::pauta::osc::geometry $folder]
    set rows [::pauta::osc::Survey $geometry $timing $intent]
    set spread [::pauta::osc::Spread $geometry $centring $intent]
    set report [::pauta::osc::Report $intent $sized $geometry $timing $rows $designPath $spread]
    ::pauta::files::write [dict get $options -report] $report
    puts "pauta size: wrote [dict get $options -report]"
}

# Read the one simulated frequency of a freq run from its log
proc ::pauta::osc::SimulatedFrequency {log} {
    if {![file readable $log]} {
        error "the freq run's log $log is missing"
    }
    set found {}
    foreach line [::pauta::spice::ReadLines $log] {
        if {[regexp {^\s*f_mhz\s*=\s*(\S*)\s*$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "the freq run's log $log holds [llength $found] f_mhz lines where one was expected"
    }
    set value [lindex $found 0]
    if {![::pauta::spice::IsNumber $value] || $value <= 0} {
        error "the freq run's log $log gives f_mhz = '$value', not a positive number"
    }
    return $value
}

# Error of the prediction against the simulation, in percent of the simulation
proc ::pauta::osc::PredictError {predicted simulated} {
    return [expr {100.0 * abs($predicted - $simulated) / $simulated}]
}

# Frequency with the kit's resistor coefficients: the simulated period moved by the
# change that the coefficients make to the predicted period
proc ::pauta::osc::Corrected {simulated plain withTc} {
    set period [expr {1.0 / $simulated + 1.0 / $withTc - 1.0 / $plain}]
    return [expr {1.0 / $period}]
}

# pauta predict ?-cells DIR? ?-log PATH? ?-design PATH?
proc ::pauta::cli::predict {args} {
    global env
    set usage "pauta predict ?-cells DIR? ?-log PATH? ?-design PATH? ?-timing PATH? ?-pulse PATH?"
    set defaults [dict create -cells cells -log "" -design design/pauta_osc.tcl -timing tables/pauta_cmp/timing.csv \
        -pulse tables/pauta_pulse/timing.csv]
    set options [::pauta::osc::Options $args $defaults $usage]
    foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; pauta predict runs as the post step of the freq bench"
        }
    }
    set process $env(SIGNOFF_PROCESS)
    set temp $env(SIGNOFF_TEMP)
    set vdd $env(SIGNOFF_VDD)
    if {![::pauta::spice::IsNumber $temp] || ![::pauta::spice::IsNumber $vdd]} {
        error "SIGNOFF_TEMP '$temp' and SIGNOFF_VDD '$vdd' must be numbers"
    }
    set log [dict get $options -log]
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "SIGNOFF_DIR is not set and no -log is given"
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    set simulated [::pauta::osc::SimulatedFrequency $log]

    # A width that no design file draws, as a patched netlist may, gets its tables in the run's folder
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set ::pauta::tables::spare [file join $env(SIGNOFF_DIR) tables]
    }
    set intent [::pauta::osc::intent [dict get $options -design]]
    set timing [::pauta::osc::ReadTables [dict get $options -timing] [dict get $options -pulse]]
    set geometry [::pauta::osc::geometry [dict get $options -cells]]
    set plain [dict get [::pauta::osc::model $geometry $timing $intent $process $temp $vdd] f_mhz]
    set withTc [dict get [::pauta::osc::model $geometry $timing $intent $process $temp $vdd 1] f_mhz]
    puts "f_predicted_mhz = [format %.5g $plain]"
    puts "predict_error_pct = [format %.5g [::pauta::osc::PredictError $plain $simulated]]"
    puts "f_tc_mhz = [format %.5g [::pauta::osc::Corrected $simulated $plain $withTc]]"
}

# --- Comparator timing table ---------------------------------------------------------

# Run the comparator bench on the schematic at one corner and temperature, with its input
# at the oscillator's common mode and ramp rate; it prints every figure at 0.9 VDD and
# 1.1 VDD, in that order
proc ::pauta::osc::RunComparator {process temp cell deck conditions} {
    set folder [::pauta::spice::NewFolder [file join $::pauta::osc::root build runs] cmptiming]
    set lines [::pauta::spice::ReadLines $deck]
    set body [list [lindex $lines 0] ".include [file normalize $cell]" {*}[lrange $lines 1 end]]
    set wrapped [file join $folder cmp_schematic.sp]
    ::pauta::spice::WriteText $wrapped [join $body \n]\n
    set params [list vdd 1.0]
    foreach side {lo hi} vdd {0.9 1.1} {
        lassign [dict get $conditions $vdd] vcm rate bias
        lappend params vcm$side [format %.4g $vcm] rate$side [format %.4g [expr {$rate * 1e6}]] \
            ibias$side [format %.4g $bias]
    }
    set figures [::pauta::spice::run $wrapped -process $process -temp $temp -params $params \
        -folder [file join $folder run] -figures {delay_rise_ns delay_fall_ns hyst_mv idd_ua}]
    set rows {}
    foreach vdd {0.9 1.1} {
        lassign [dict get $conditions $vdd] vcm rate bias
        lappend rows [list $process $temp $vdd [format %.4g $vcm] [format %.4g $rate] [format %.4g [expr {$bias * 1e9}]]]
    }
    return [AddFigures $rows $figures {delay_rise_ns delay_fall_ns hyst_mv idd_ua} "comparator bench at $process, $temp C"]
}

# Append each figure, printed once at 0.9 V and once at 1.1 V, to the two rows
proc ::pauta::osc::AddFigures {rows figures names what} {
    set result {}
    foreach row $rows index {0 1} {
        foreach name $names {
            set values [dict get $figures $name]
            if {[llength $values] != 2} {
                error "$what printed [llength $values] values of $name where 2 were expected"
            }
            lappend row [format %.5g [lindex $values $index]]
        }
        lappend result [join $row ,]
    }
    return $result
}

# The oscillator's V_ref, mean ramp rate in V/us and comparator bias at 0.9 V and 1.1 V, from
# the model with the present timing table, or the bench's own VDD/2, VDD x 1 MHz and 25 nA
# where there is no oscillator yet (an empty table)
proc ::pauta::osc::Conditions {process temp geometry intent table} {
    set conditions [dict create]
    foreach vdd {0.9 1.1} {
        if {$table eq ""} {
            dict set conditions $vdd [list [expr {$vdd / 2.0}] $vdd 25e-9]
            continue
        }
        set point [model $geometry $table $intent $process $temp $vdd]
        dict set conditions $vdd [list [dict get $point v_ref] [expr {[dict get $point i_c] / [dict get $point c] * 1e-6}] \
            [dict get $point i_bias]]
    }
    return $conditions
}

# pauta cmptiming ?-o PATH?
proc ::pauta::cli::cmptiming {args} {
    set usage "pauta cmptiming ?-o PATH? ?-pulse PATH? ?-cell PATH? ?-deck PATH? ?-cells DIR? ?-design PATH?"
    set defaults [dict create -o tables/pauta_cmp/timing.csv -pulse tables/pauta_pulse/timing.csv \
        -cell cells/pauta_cmp.spice -deck benches/cmp.sp -cells cells -design design/pauta_osc.tcl]
    set options [::pauta::osc::Options $args $defaults $usage]
    set output [dict get $options -o]

    # Conditions from the sized oscillator when there is one and a table to start from
    set table ""
    set geometry ""
    set intent ""
    if {[file exists $output] && [file exists [file join [dict get $options -cells] pauta_osc.spice]]} {
        set table [dict create cmp [::pauta::osc::ReadTiming $output] pulse ""]
        set geometry [::pauta::osc::geometry [dict get $options -cells]]
        set intent [::pauta::osc::intent [dict get $options -design]]
        puts "pauta cmptiming: input at the oscillator's V_ref, ramp rate and bias, from [dict get $options -cells] and $output"
    } else {
        puts "pauta cmptiming: no sized oscillator yet, so the input is at VDD/2 and VDD x 1 MHz"
    }
    set lines [list "# pauta_cmp timing on its schematic: generated by pauta cmptiming (lib/pauta/osc.tcl) from [dict get $options -deck] and [dict get $options -cell]; do not edit" \
        "# input at vcm_v with a ramp of rate_v_per_us and a bias of ibias_na; delays from the trip point to out at VDD/2 with the bench's load; idd_ua with that bias" \
        [join $::pauta::osc::timingColumns ,]]
    foreach process $::pauta::osc::processes {
        foreach temp $::pauta::osc::temps {
            puts "pauta cmptiming: $process, $temp C"
            set conditions [::pauta::osc::Conditions $process $temp $geometry $intent $table]
            lappend lines {*}[::pauta::osc::RunComparator $process $temp [dict get $options -cell] [dict get $options -deck] $conditions]
        }
    }
    ::pauta::files::write $output [join $lines \n]\n
    puts "pauta cmptiming: wrote $output"

    # The pulse generator at the same points, with the comparator's new table
    if {$table eq ""} {
        return
    }
    set table [dict create cmp [::pauta::osc::ReadTiming $output] pulse ""]
    set pulseOutput [dict get $options -pulse]
    set cells [dict get $options -cells]
    set lines [list "# pauta_pulse timing on its schematic: generated by pauta cmptiming (lib/pauta/osc.tcl) from [file join $cells pauta_pulse.spice]; do not edit" \
        "# vc starts at vstart_v, V_ref + h/2 and the ramp over the comparator's rising delay, with c_ff on it; tps_ns and tpr_ns from the edge of q to the end of the set and reset pulses; vs_v is vc at the end of the set pulse" \
        [join $::pauta::osc::pulseColumns ,]]
    foreach process $::pauta::osc::processes {
        foreach temp $::pauta::osc::temps {
            puts "pauta cmptiming: pulse generator at $process, $temp C"
            set conditions [dict create]
            foreach vdd {0.9 1.1} {
                set point [::pauta::osc::model $geometry $table $intent $process $temp $vdd]
                set overshoot [expr {[dict get $point i_up] / [dict get $point c] * [dict get $point t_rise]}]
                dict set conditions $vdd [list [expr {[dict get $point v_ref] + [dict get $point h] / 2.0 + $overshoot}] \
                    [dict get $point c] [dict get $point i_up] [dict get $point i_dn]]
            }
            lappend lines {*}[::pauta::osc::RunPulse $process $temp [file join $cells pauta_pulse.spice] $conditions]
        }
    }
    ::pauta::files::write $pulseOutput [join $lines \n]\n
    puts "pauta cmptiming: wrote $pulseOutput"
}

# --- Pulse generator timing -------------------------------------------------------------

# Deck for the pulse generator alone: vc starts where the rising ramp has taken it when the
# comparator's output rises, with the timing capacitance on it; q rises and the set pulse
# runs against the discharge current, then q falls and the reset pulse runs against the
# charge current. Both supplies run side by side, as in the comparator's bench. The set
# pulse ends before the replica diode has settled, so the set level depends on the start
proc ::pauta::osc::PulseDeck {cell conditions} {
    set lines [list "* pauta_pulse: set and reset pulse widths and the set level" ".include [file normalize $cell]"]
    foreach side {lo hi} vdd {0.9 1.1} {
        lassign [dict get $conditions $vdd] start capacitance iup idn
        lappend lines \
            "vsup$side s$side 0 $vdd" \
            "vq$side q$side 0 pwl(0 0 5n 0 7n $vdd 305n $vdd 307n 0)" \
            "xp$side s$side 0 q$side vc$side d$side pauta_pulse" \
            "cvc$side vc$side 0 [format %.4g $capacitance]" \
            "bdn$side vc$side 0 i={[format %.4g $idn]*(v(q$side) > [expr {$vdd / 2.0}] ? 1 : 0)}" \
            "bup$side 0 vc$side i={[format %.4g $iup]*(v(q$side) > [expr {$vdd / 2.0}] ? 0 : 1)}" \
            ".ic v(vc$side)=[format %.4g $start]"
    }
    lappend lines ".control" "tran 0.5n 600n"
    foreach side {lo hi} vdd {0.9 1.1} {
        set half [expr {$vdd / 2.0}]
        lappend lines \
            "meas tran tq$side when v(q$side)=$half rise=1" \
            "meas tran tsb$side when v(xp$side.sb)=$half rise=1" \
            "meas tran vs$side find v(vc$side) at=tsb$side" \
            "meas tran tqf$side when v(q$side)=$half fall=1" \
            "meas tran tr$side when v(xp$side.r)=$half fall=1" \
            "let tps$side = (tsb$side - tq$side)*1e9" \
            "let tpr$side = (tr$side - tqf$side)*1e9" \
            "echo \"tps_ns = \$&tps$side\"" \
            "echo \"tpr_ns = \$&tpr$side\"" \
            "echo \"vs_v = \$&vs$side\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Run the pulse deck at one corner and temperature; rows at 0.9 V and 1.1 V
proc ::pauta::osc::RunPulse {process temp cell conditions} {
    set folder [::pauta::spice::NewFolder [file join $::pauta::osc::root build runs] pulsetiming]
    set deck [file join $folder pulse.sp]
    ::pauta::spice::WriteText $deck [PulseDeck $cell $conditions]
    set figures [::pauta::spice::run $deck -process $process -temp $temp -folder [file join $folder run] \
        -figures {tps_ns tpr_ns vs_v}]
    set rows {}
    foreach vdd {0.9 1.1} {
        lassign [dict get $conditions $vdd] start capacitance iup idn
        lappend rows [list $process $temp $vdd [format %.4g $start] [format %.4g [expr {$capacitance * 1e15}]] \
            [format %.4g [expr {$iup * 1e9}]] [format %.4g [expr {$idn * 1e9}]]]
    }
    return [AddFigures $rows $figures {tps_ns tpr_ns vs_v} "pulse deck at $process, $temp C"]
}

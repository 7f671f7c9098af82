# Table checks against ngspice and hand calculation

namespace eval ::pauta::tablecheck {
    # Bias points at tt and 27 C: between the gate steps of the tables at a grid
    # length and drain voltage, and between the steps of all three. The last two are at the
    # unit widths of the reference diode and the charge mirror (W 4 um, whose current per um
    # is a third below that of W 1 um at this bias) and of the nmos mirror
    variable points {
        {kind op device nfet_01v8_lvt w 1 l 0.5 vds 0.4 vgs 0.4125}
        {kind op device pfet_01v8_lvt w 1 l 1 vds 0.4 vgs 0.4625}
        {kind op device nfet_03v3_nvt w 1 l 0.6 vds 0.4 vgs 0.1125}
        {kind between device nfet_01v8_lvt w 1 l 0.6 vds 0.3 vgs 0.5125}
        {kind between device pfet_01v8_lvt w 1 l 0.6 vds 0.3 vgs 0.5125}
        {kind between device nfet_03v3_nvt w 1 l 0.65 vds 0.3 vgs 0.1125}
        {kind op device pfet_01v8_lvt w 4 l 2 vds 0.4 vgs 0.3625}
        {kind op device nfet_01v8_lvt w 2 l 4 vds 0.4 vgs 0.4125}
    }

    # Diodes of W 1 um and L 0.5 um at 200 nA, and the resistor, as measured for
    # the plan (PAUTA architecture, Supply sensitivity and Budgets)
    variable diodes {
        {nfet_03v3_nvt tt 27 2.4} {nfet_03v3_nvt ff 85 1.5} {nfet_03v3_nvt ss -20 6.4}
        {nfet_01v8_lvt tt 27 478} {nfet_01v8_lvt ff 85 403} {nfet_01v8_lvt ss -20 546}
    }
    variable resistorKohmPerUm 7.37

    # Percent limits of each kind of check
    variable limits {op 1.0 between 10.0 slope 10.0 diode 5.0 resistor 1.0}

    # Peak gm/ID case and the span of the slope that gives n
    variable peakCase {device nfet_01v8_lvt process tt temp 27 w 1 l 1 vds 0.4}
    variable slopeSpan 0.1

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries tablecheck "check the tables against ngspice and hand calculation: pauta tablecheck ?-dir DIR?"
}

# Error of VALUE against REFERENCE in percent, and whether it is within LIMIT
proc ::pauta::tablecheck::compare {value reference limit} {
    foreach {name number} [list value $value reference $reference limit $limit] {
        if {![string is double -strict $number] || [string match -nocase *n* $number]} {
            error "table check: $name '$number' is not a number"
        }
    }
    if {$reference == 0} {
        error "table check: a reference of 0 gives no relative error"
    }
    set error [expr {100.0 * ($value - $reference) / abs($reference)}]
    return [list $error [expr {abs($error) <= $limit}]]
}

# Run every check and return its records: name value reference unit error limit pass
proc ::pauta::tablecheck::run {args} {
    set options [::pauta::tables::Options $args [dict create -dir $::pauta::tables::folder -run ""]]
    set folder [dict get $options -dir]
    set records {}
    lappend records {*}[OperatingPoints $folder [dict get $options -run]]
    lappend records {*}[PeakSlope $folder]
    lappend records {*}[Diodes $folder]
    lappend records {*}[Resistor $folder]
    return $records
}

proc ::pauta::tablecheck::Record {name value reference unit kind} {
    variable limits
    set limit [dict get $limits $kind]
    lassign [compare $value $reference $limit] error pass
    return [dict create name $name value $value reference $reference unit $unit error $error limit $limit pass $pass]
}

# The deck of every operating point, at the same W as the tables
proc ::pauta::tablecheck::Deck {} {
    variable points
    set lines [list "* pauta tablecheck operating points"]
    set prints {}
    set index 0
    foreach point $points {
        incr index
        set device [dict get $point device]
        set sign [expr {[dict get $::pauta::tables::devices $device polarity] eq "n" ? 1 : -1}]
        set width [dict get $point w]
        set model sky130_fd_pr__$device
        lappend lines "Vg$index g$index 0 [expr {$sign * [dict get $point vgs]}]"
        lappend lines "Vd$index d$index 0 [expr {$sign * [dict get $point vds]}]"
        lappend lines "X$index d$index g$index 0 0 $model w=$width l=[dict get $point l]"
        set instance @m.x$index.m$model
        lappend prints "let p${index}_id = [expr {-$sign}]*i(vd$index)"
        foreach name {gm gds cgg} {
            lappend prints "let p${index}_$name = $instance\[$name\]"
        }
        lappend prints "print p${index}_id p${index}_gm p${index}_gds p${index}_cgg"
    }
    lappend lines ".control" "option numdgt=7" "op" {*}$prints ".endc" ".end"
    return [join $lines \n]\n
}

# Table figures against an ngspice operating point at the same bias
proc ::pauta::tablecheck::OperatingPoints {folder run} {
    variable points
    if {$run eq ""} {
        set run [::pauta::spice::NewFolder $::pauta::spice::root tablecheck]
    }
    file mkdir $run
    set source [file join $run points-source.sp]
    ::pauta::spice::WriteText $source [Deck]
    set wanted {}
    for {set index 1} {$index <= [llength $points]} {incr index} {
        lappend wanted p${index}_id p${index}_gm p${index}_gds p${index}_cgg
    }
    set figures [::pauta::spice::run $source -kit sky130 -process tt -temp 27 \
        -folder [file join $run ngspice] -figures $wanted]

    set records {}
    set index 0
    set units {id_w uA/um gm_id 1/V gds_id 1/V cgg_w fF/um}
    foreach point $points {
        incr index
        dict with point {}
        set width $w
        foreach name {id gm gds cgg} {
            set $name [lindex [dict get $figures p${index}_$name] end]
        }
        if {$id <= 0} {
            error "table check: $device drain current $id A at L $l um, V_DS $vds V, V_GS $vgs V is not positive"
        }
        set simulated [dict create id_w [expr {$id / $width * 1e6}] gm_id [expr {$gm / $id}] \
            gds_id [expr {$gds / $id}] cgg_w [expr {$cgg / $width * 1e15}]]
        dict for {figure expected} $simulated {
            set value [::pauta::tables::lookup $device tt 27 $figure -w $w -l $l -vds $vds -vgs $vgs -dir $folder]
            lappend records [Record "$kind $device W $w L $l $figure" $value $expected [dict get $units $figure] $kind]
        }
    }
    return $records
}

# Peak gm/ID against 1/(n U_T), with n from the slope of ln(I_D) over V_GS around the peak
proc ::pauta::tablecheck::PeakSlope {folder} {
    variable peakCase
    variable slopeSpan
    variable boltzmann
    variable charge
    dict with peakCase {}
    lassign [::pauta::tables::peak $device $process $temp gm_id -w $w -l $l -vds $vds -dir $folder] top at
    set low [expr {max($at - $slopeSpan / 2.0, 0.0)}]
    set high [expr {$low + $slopeSpan}]
    set currentLow [::pauta::tables::lookup $device $process $temp id_w -w $w -l $l -vds $vds -vgs $low -dir $folder]
    set currentHigh [::pauta::tables::lookup $device $process $temp id_w -w $w -l $l -vds $vds -vgs $high -dir $folder]
    set thermal [expr {$boltzmann * ($temp + 273.15) / $charge}]
    set slope [expr {$high - $low}]
    set factor [expr {$slope / ($thermal * log($currentHigh / $currentLow))}]
    set hand [expr {1.0 / ($factor * $thermal)}]
    return [list [Record "peak gm/ID $device (n [format %.3f $factor])" $top $hand 1/V slope]]
}

# Diode V_GS from the tables against the plan's measured figures
proc ::pauta::tablecheck::Diodes {folder} {
    variable diodes
    set records {}
    foreach entry $diodes {
        lassign $entry device process temp expected
        set value [::pauta::tables::lookup $device $process $temp vgs -w 1 -l 0.5 -diode -id_w 0.2 -dir $folder]
        lappend records [Record "diode $device $process $temp C" [expr {$value * 1e3}] $expected mV diode]
    }
    return $records
}

proc ::pauta::tablecheck::Resistor {folder} {
    variable resistorKohmPerUm
    set figures [::pauta::tables::passive tt 27 -dir $folder]
    set value [expr {[dict get $figures r_ohm_per_um] / 1e3}]
    return [list [Record "res_xhigh_po_0p35 tt 27 C" $value $resistorKohmPerUm kohm/um resistor]]
}

# pauta tablecheck ?-dir DIR?
proc ::pauta::cli::tablecheck {args} {
    set records [::pauta::tablecheck::run {*}$args]
    puts [format "%-44s %12s %12s %-8s %8s %7s  %s" check table reference unit error limit result]
    set failed 0
    foreach record $records {
        dict with record {
            set result [expr {$pass ? "ok" : "FAIL"}]
            if {!$pass} {
                incr failed
            }
            puts [format "%-44s %12.5g %12.5g %-8s %7.2f%% %6.1f%%  %s" $name $value $reference $unit $error $limit $result]
        }
    }
    puts "pauta tablecheck: [expr {[llength $records] - $failed}] of [llength $records] checks within their limits"
    if {$failed} {
        error "$failed table checks outside their limits"
    }
}

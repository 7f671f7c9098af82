# Device and passive tables

namespace eval ::pauta::tables {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root tables]
    variable kit sky130
    variable processes {tt ss ff}
    variable temps {-20 27 85}
    variable columns {l_um vds_v vgs_v id_w_ua_per_um gm_id_per_v gds_id_per_v cgg_w_ff_per_um}
    variable figures {vgs id_w gm_id gds_id cgg_w}
    variable passiveColumns {r_ohm_per_um r_ends_ohm r_tc_ohm_per_um c_ff_per_um2 c_dw_um}

    # Sweep grids. The native has models only for L from 0.5 um to 0.908 um, in two
    # bins that do not join at 0.6 um (its current falls by more than half there), so no lookup
    # interpolates across that step
    variable devices {
        nfet_01v8_lvt {polarity n lengths {0.35 0.5 0.7 1 1.4 2 4 8} gates {0 1.2 0.025}}
        pfet_01v8_lvt {polarity p lengths {0.35 0.5 0.7 1 1.4 2 4 8} gates {0 2 0.025}}
        nfet_03v3_nvt {polarity n lengths {0.5 0.55 0.59 0.6 0.7 0.8 0.9} gates {-0.4 1.2 0.025} steps {0.6}}
    }

    # The kit's models are binned in W as well, so each device has a table at every unit
    # width that these design files draw, and at W 1 um for the table checks
    variable designs {design/pauta_cmp.tcl design/pauta_osc.tcl}
    variable baseWidth 1
    variable drains {0.05 0.1 0.2 0.4 1 2}

    # Diode currents per width, from 1e-4 uA/um to 10 uA/um in ten steps a decade
    variable diodeBase 1e-4
    variable diodeDecades {0 5 0.1}

    # Passive test structures: two resistor lengths and two square capacitors, in um
    variable resistorLengths {50 250}
    variable capacitorSides {10 20}

    variable cache [dict create]

    # Where a width that the committed tables lack is built when a lookup asks for it; empty,
    # such a lookup fails
    variable spare ""
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries tables "build device and passive tables: pauta tables ?-dir DIR? ?-kit KIT? ?DEVICE/wW/PROCESS_TEMP ...?; -names lists them"
    dict set summaries lookup "look up a table figure: pauta lookup DEVICE PROCESS TEMP FIGURE -w W -l L (-vds V (-vgs|-gm_id|-id_w) X | -diode -id_w X)"
}

# Names of every table, as DEVICE/wW/PROCESS_TEMP and passives/PROCESS_TEMP
proc ::pauta::tables::names {} {
    variable processes
    variable temps
    set folders {}
    dict for {device list} [widths] {
        foreach width $list {
            lappend folders $device/[WidthName $width]
        }
    }
    lappend folders passives
    set names {}
    foreach folder $folders {
        foreach process $processes {
            foreach temp $temps {
                lappend names $folder/[CornerName $process $temp]
            }
        }
    }
    return $names
}

# Unit widths of each device, as device -> sorted widths in um: W 1 um and every width
# that the design files draw
proc ::pauta::tables::widths {} {
    variable devices
    variable designs
    variable baseWidth
    variable root
    set result [dict create]
    foreach device [dict keys $devices] {
        dict set result $device [list [::pauta::files::decimal $baseWidth]]
    }
    foreach path $designs {
        foreach {model width} [DrawnWidths [file join $root $path]] {
            if {[dict exists $result $model]} {
                dict lappend result $model [::pauta::files::decimal $width]
            }
        }
    }
    dict for {device list} $result {
        dict set result $device [lsort -real -unique $list]
    }
    return $result
}

# Model and W of every device a design file draws. A file that declares a cell is read as
# one; the oscillator's intent file is built into its cells with placeholder passives,
# because only the passives depend on the sizing run
proc ::pauta::tables::DrawnWidths {path} {
    set script [::pauta::design::ReadScript $path]
    set cells {}
    if {[regexp -line {^\s*cell\s} $script]} {
        lappend cells [::pauta::design::load $path]
    } else {
        set placeholder [dict create segment_um 10 bias_segment_um 10 mim_side_um 10]
        set cells [::pauta::osc::build [::pauta::osc::intent $path] $placeholder]
    }
    set pairs {}
    foreach cell $cells {
        dict for {name device} [dict get $cell devices] {
            lappend pairs [dict get $device model] [dict get $device w]
        }
    }
    return $pairs
}

# W 0.42 gives w0p42
proc ::pauta::tables::WidthName {width} {
    if {![::pauta::spice::IsNumber $width] || $width <= 0} {
        error "width '$width' is not a positive number"
    }
    return w[string map {. p} [::pauta::files::decimal $width]]
}

# tt and -20 give tt_m20
proc ::pauta::tables::CornerName {process temp} {
    if {![::pauta::spice::IsNumber $temp] || [regexp {^[+-]?0[0-9]} $temp]} {
        error "temperature '$temp' is not a plain number"
    }
    set text [::pauta::files::decimal $temp]
    if {[string index $text 0] eq "-"} {
        set text m[string range $text 1 end]
    }
    return ${process}_$text
}

# Split DEVICE/wW/PROCESS_TEMP or passives/PROCESS_TEMP into device, process, temperature and width
proc ::pauta::tables::ParseName {name} {
    variable devices
    variable processes
    set usage "is not DEVICE/wW/PROCESS_TEMP or passives/PROCESS_TEMP (such as nfet_01v8_lvt/w0p42/ss_m20)"
    if {![regexp {^([a-z0-9_]+)/(?:w([0-9]+(?:p[0-9]+)?)/)?([a-z]+)_(m?)(0|[1-9][0-9]*)$} $name -> device width process minus degrees]} {
        error "table name '$name' $usage"
    }
    if {$device ni [list {*}[dict keys $devices] passives]} {
        error "table name '$name': device '$device' is not one of: [dict keys $devices] passives"
    }
    if {($device eq "passives") != ($width eq "")} {
        error "table name '$name' $usage"
    }
    if {$process ni $processes} {
        error "table name '$name': process '$process' is not one of: $processes"
    }
    set temp [expr {$minus eq "m" ? -$degrees : $degrees}]
    return [list $device $process $temp [string map {p .} $width]]
}

proc ::pauta::tables::Path {folder device process temp {width ""}} {
    if {$width eq ""} {
        return [file join $folder $device [CornerName $process $temp].csv]
    }
    return [file join $folder $device [WidthName $width] [CornerName $process $temp].csv]
}

proc ::pauta::tables::CheckKit {kit} {
    if {$kit ne $::pauta::tables::kit} {
        error "no tables for kit '$kit'; tables are built for $::pauta::tables::kit only"
    }
}

# --- Building ---------------------------------------------------------------

# Build one table into FOLDER/DEVICE/wW/PROCESS_TEMP.csv or FOLDER/passives/PROCESS_TEMP.csv
proc ::pauta::tables::build {name args} {
    variable folder
    set options [Options $args [dict create -dir $folder -kit $::pauta::tables::kit -run ""]]
    CheckKit [dict get $options -kit]
    lassign [ParseName $name] device process temp width
    set path [Path [dict get $options -dir] $device $process $temp $width]
    set run [dict get $options -run]
    if {$run eq ""} {
        set label [expr {$width eq "" ? "" : "-[WidthName $width]"}]
        set run [::pauta::spice::NewFolder $::pauta::spice::root tables-$device$label-[CornerName $process $temp]]
    }

    if {$device eq "passives"} {
        set text [PassiveText $process $temp $run]
    } else {
        set text [DeviceText $device $process $temp $width $run]
    }
    ::pauta::files::write $path $text
    return $path
}

# Gate voltages of a device's sweep, as printed in the table
proc ::pauta::tables::Gates {device} {
    variable devices
    lassign [dict get $devices $device gates] start stop step
    set count [expr {round(($stop - $start) / $step)}]
    set gates {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend gates [::pauta::files::decimal [expr {$start + $index * $step}]]
    }
    return $gates
}

# Forced diode currents per width in uA/um
proc ::pauta::tables::DiodeCurrents {} {
    variable diodeBase
    variable diodeDecades
    lassign $diodeDecades start stop step
    set count [expr {round(($stop - $start) / $step)}]
    set currents {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend currents [expr {$diodeBase * pow(10.0, $start + $index * $step)}]
    }
    return $currents
}

# The sweep deck of one device: a device for each length and drain voltage on a
# common gate, and a diode for each length on a current that the sweep raises tenfold a volt
proc ::pauta::tables::SweepDeck {device width} {
    variable devices
    variable drains
    variable diodeBase
    variable diodeDecades
    set polarity [dict get $devices $device polarity]
    set model sky130_fd_pr__$device
    set sign [expr {$polarity eq "n" ? 1 : -1}]

    set lines [list "* pauta tables sweep of $device"]
    lappend lines "Vg g 0 0" "Vc c 0 0"
    set saves {}
    set fixed {}
    set index 0
    foreach length [dict get $devices $device lengths] {
        foreach drain $drains {
            incr index
            lappend lines "Vd$index d$index 0 [expr {$sign * $drain}]"
            lappend lines "X$index d$index g 0 0 $model w=$width l=$length"
            set instance @m.x$index.m$model
            lappend fixed [list $length $drain i(vd$index) $instance\[gm\] $instance\[gds\] $instance\[cgg\]]
        }
    }
    set diodes {}
    foreach length [dict get $devices $device lengths] {
        incr index
        set current "[expr {$diodeBase * 1e-6 * $width}]*pow(10, v(c))"
        if {$polarity eq "n"} {
            lappend lines "B$index 0 q$index I = $current"
        } else {
            lappend lines "B$index q$index 0 I = $current"
        }
        lappend lines "X$index q$index q$index 0 0 $model w=$width l=$length"
        set instance @m.x$index.m$model
        lappend diodes [list $length v(q$index) $instance\[gm\] $instance\[gds\] $instance\[cgg\]]
    }

    # Save only what the tables need
    foreach entry [list {*}$fixed {*}$diodes] {
        lappend saves {*}[lrange $entry [expr {[llength $entry] - 4}] end]
    }
    foreach group [Chunks $saves 8] {
        lappend lines ".save [join $group]"
    }

    lassign [dict get $devices $device gates] start stop step
    lassign $diodeDecades first last decadeStep
    set fixedVectors [join [lmap entry $fixed {join [lrange $entry 2 end]}]]
    set diodeVectors [join [lmap entry $diodes {join [lrange $entry 1 end]}]]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    lappend lines "dc Vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]"
    lappend lines "wrdata fixed.txt $fixedVectors"
    lappend lines "dc Vc $first $last $decadeStep"
    lappend lines "wrdata diode.txt $diodeVectors"
    lappend lines ".endc" ".end"
    return [dict create text [join $lines \n]\n fixed $fixed diodes $diodes sign $sign]
}

# Run the sweep of one device at one corner and return the table text
proc ::pauta::tables::DeviceText {device process temp width run} {
    variable devices
    variable columns
    set deck [SweepDeck $device $width]
    set sign [dict get $deck sign]
    set source [file join $run sweep-source.sp]
    file mkdir $run
    ::pauta::spice::WriteText $source [dict get $deck text]
    set simulation [file join $run ngspice]
    ::pauta::spice::run $source -kit $::pauta::tables::kit -process $process -temp $temp -folder $simulation

    # Fixed drain voltages
    set gates [Gates $device]
    set wanted [list v-sweep {*}[join [lmap entry [dict get $deck fixed] {lrange $entry 2 end}]]]
    set data [ReadData [file join $simulation fixed.txt] [llength $gates] $wanted]
    set rows {}
    foreach entry [dict get $deck fixed] {
        lassign $entry length drain current gm gds cgg
        foreach gate $gates sweep [dict get $data v-sweep] id [dict get $data $current] \
                gmValue [dict get $data $gm] gdsValue [dict get $data $gds] cggValue [dict get $data $cgg] {
            if {abs($sign * $sweep - $gate) > 1e-9} {
                error "sweep of $device at $process, $temp C: gate at $sweep V where $gate V was expected"
            }
            set id [expr {-$sign * $id}]
            if {$id <= 0} {
                error "sweep of $device at $process, $temp C: drain current $id A at L $length um, V_DS $drain V, V_GS $gate V is not positive"
            }
            lappend rows [list $length $drain $gate \
                [Number [expr {$id / $width * 1e6}] 5] \
                [Number [expr {$gmValue / $id}] 5] \
                [Number [expr {$gdsValue / $id}] 5] \
                [Number [expr {$cggValue / $width * 1e15}] 5]]
        }
    }

    # Diodes at forced currents
    set currents [DiodeCurrents]
    set wanted [join [lmap entry [dict get $deck diodes] {lrange $entry 1 end}]]
    set data [ReadData [file join $simulation diode.txt] [llength $currents] $wanted]
    foreach entry [dict get $deck diodes] {
        lassign $entry length node gm gds cgg
        foreach current $currents gate [dict get $data $node] \
                gmValue [dict get $data $gm] gdsValue [dict get $data $gds] cggValue [dict get $data $cgg] {
            set id [expr {$current * $width * 1e-6}]
            lappend rows [list $length vgs [Number [expr {$sign * $gate}] 5] \
                [Number $current 5] \
                [Number [expr {$gmValue / $id}] 5] \
                [Number [expr {$gdsValue / $id}] 5] \
                [Number [expr {$cggValue / $width * 1e15}] 5]]
        }
    }

    set lines [list [Title $device $process $temp]]
    if {[dict get $devices $device polarity] eq "p"} {
        lappend lines "# W $width um, bulk on source; magnitudes: vgs_v is V_SG, vds_v is V_SD, id_w is the drain current out of the device; rows with vds_v = vgs are diodes at forced id_w"
    } else {
        lappend lines "# W $width um, bulk on source; rows with vds_v = vgs are diodes at forced id_w"
    }
    lappend lines [join $columns ,]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    lappend lines "# end: [llength $rows] rows"
    return [join $lines \n]\n
}

proc ::pauta::tables::Title {device process temp} {
    return "# $device at $process, $temp C: generated by pauta tables (lib/pauta/tables.tcl) from \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section $process; do not edit"
}

# Read a wrdata file written with one scale column and vector names
proc ::pauta::tables::ReadData {path rows wanted} {
    if {![file readable $path]} {
        error "sweep output $path is missing"
    }
    set lines [::pauta::spice::ReadLines $path]
    set names [lindex $lines 0]
    foreach name $wanted {
        if {$name ni $names} {
            error "sweep output $path has no column $name"
        }
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "sweep output $path: line [expr {$count + 2}] has [llength $line] values for [llength $names] names"
        }
        foreach name $names value $line {
            if {![::pauta::spice::IsNumber $value]} {
                error "sweep output $path: '$value' under $name is not a number"
            }
            dict lappend data $name $value
        }
        incr count
    }
    if {$count != $rows} {
        error "sweep output $path has $count rows where $rows were expected"
    }
    return $data
}

# The passive deck: two resistor lengths at 1 mV/um, two capacitor squares in AC
proc ::pauta::tables::PassiveDeck {} {
    variable resistorLengths
    variable capacitorSides
    set lines [list "* pauta tables passives"]
    foreach length $resistorLengths {
        lappend lines "Vr$length r$length 0 [expr {$length * 1e-3}]"
        lappend lines "Xr$length r$length 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=$length"
    }

    # A plain 1 kohm resistor on the kit's own body model card, whose temperature
    # coefficients ngspice applies, gives the factor that the body misses
    lappend lines ".model pauta_body r [KitBodyModel]"
    lappend lines "Vt t 0 1" "Rt t 0 pauta_body r=1000"
    foreach side $capacitorSides {
        lappend lines "Vc$side c$side 0 dc 0 ac 1"
        lappend lines "Xc$side c$side 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }
    lappend lines ".control" "option numdgt=7" "op"
    foreach length $resistorLengths {
        lappend lines "let r${length}_ohm = -v(r$length)/i(vr$length)" "print r${length}_ohm"
    }
    lappend lines "let body_tc_factor = -1/i(vt)/1000" "print body_tc_factor"
    lappend lines "ac lin 1 1meg 1meg"
    foreach side $capacitorSides {
        lappend lines "let c${side}_ff = -imag(i(vc$side))/(2*pi*1e6)*1e15" "print c${side}_ff"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The parameters of the model card of res_xhigh_po's body in the kit, such as its tc1 and tc2
proc ::pauta::tables::KitBodyModel {} {
    set library [::pauta::spice::KitLibrary $::pauta::tables::kit]
    set path [file join [file dirname $library] continuous models_resistors.spice]
    if {![file readable $path]} {
        error "the kit's resistor models $path are missing"
    }
    set inside 0
    foreach line [::pauta::spice::ReadLines $path] {
        if {[regexp {^\.subckt\s+sky130_fd_pr__res_xhigh_po\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp {^\.model\s+resbody\s+r\s+(.*tc1.*)$} $line -> parameters]} {
            return [string trim $parameters]
        }
    }
    error "no .model resbody line with tc1 in sky130_fd_pr__res_xhigh_po of $path"
}

# Run the passive deck at one corner and return the table text
proc ::pauta::tables::PassiveText {process temp run} {
    variable resistorLengths
    variable capacitorSides
    variable passiveColumns
    set source [file join $run passives-source.sp]
    file mkdir $run
    ::pauta::spice::WriteText $source [PassiveDeck]
    set wanted body_tc_factor
    foreach length $resistorLengths {
        lappend wanted r${length}_ohm
    }
    foreach side $capacitorSides {
        lappend wanted c${side}_ff
    }
    set figures [::pauta::spice::run $source -kit $::pauta::tables::kit -process $process -temp $temp \
        -folder [file join $run ngspice] -figures $wanted]
    foreach name $wanted {
        set value [lindex [dict get $figures $name] end]
        if {$value <= 0} {
            error "passives at $process, $temp C: $name = $value is not positive"
        }
        set $name $value
    }

    # Resistor: R = r_ends + r L
    lassign $resistorLengths short long
    set perLength [expr {([set r${long}_ohm] - [set r${short}_ohm]) / double($long - $short)}]
    set ends [expr {[set r${short}_ohm] - $perLength * $short}]

    # Capacitor: C = c (W + dw) (L + dw), so sqrt(C) is linear in the side of a square
    lassign $capacitorSides small large
    set slope [expr {(sqrt([set c${large}_ff]) - sqrt([set c${small}_ff])) / double($large - $small)}]
    set density [expr {$slope * $slope}]
    set widening [expr {sqrt([set c${small}_ff]) / $slope - $small}]

    set lines [list [Title passives $process $temp]]
    lappend lines "# res_xhigh_po_0p35: R = r_ends_ohm + r_ohm_per_um L as ngspice simulates it, without the body's temperature coefficients; r_tc_ohm_per_um has them applied"
    lappend lines "# cap_mim_m3_1: C = c_ff_per_um2 (W + c_dw_um) (L + c_dw_um)"
    lappend lines [join $passiveColumns ,]
    set corrected [expr {$perLength * $body_tc_factor}]
    lappend lines [join [list [Number $perLength 6] [Number $ends 6] [Number $corrected 6] [Number $density 6] [Number $widening 6]] ,]
    lappend lines "# end: 1 rows"
    return [join $lines \n]\n
}

# --- Reading ----------------------------------------------------------------

# Read and check a device table; the result is cached by path
proc ::pauta::tables::read {path} {
    variable cache
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    set table [Parse $path]
    dict set cache $path $table
    return $table
}

# Read a device table file into a dict of its grid, curves and diodes
proc ::pauta::tables::Parse {path} {
    variable columns
    set lines [ReadTableLines $path]
    set title [lindex $lines 0]
    if {![regexp {^# (\S+) at (\S+), (-?[0-9.]+) C:} $title -> device process temp]} {
        error "table $path: first line does not name the device and corner"
    }

    # Notes may follow the title, one of them the unit width; the column names come next
    set number 1
    set width ""
    while {[string match "#*" [lindex $lines $number]]} {
        regexp {^# W ([0-9.]+) um,} [lindex $lines $number] -> width
        incr number
    }
    if {![::pauta::spice::IsNumber $width] || $width <= 0} {
        error "table $path does not state its unit width in a line '# W N um, ...'"
    }
    CheckColumns $path [lindex $lines $number] $columns

    lassign [GroupRows $path $lines $number] curves diodes
    if {[dict size $curves] == 0} {
        error "table $path has no rows"
    }
    lassign [CheckGrid $path $curves] lengths drains gates curves
    set currents [CheckDiodes $path $diodes $lengths]

    set steps {}
    if {[dict exists $::pauta::tables::devices $device steps]} {
        set steps [dict get $::pauta::tables::devices $device steps]
    }
    return [dict create path $path device $device process $process temp $temp width $width steps $steps \
        lengths $lengths drains $drains gates $gates curves $curves diodes $diodes currents $currents]
}

# Return the rows after the header line as curves by length and drain voltage, and diodes by length
proc ::pauta::tables::GroupRows {path lines number} {
    variable columns

    # Rows, grouped by length and drain voltage
    set curveColumns [dict create]
    set diodeColumns [dict create]
    foreach line [lrange $lines $number+1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "table $path: line [expr {$number + 1}] has [llength $fields] fields where [llength $columns] were expected: $line"
        }
        lassign $fields length drain gate idw gmid gdsid cggw
        foreach value [list $length $gate $idw $gmid $gdsid $cggw] {
            if {![::pauta::spice::IsNumber $value]} {
                error "table $path: line [expr {$number + 1}] is garbled ('$value' is not a number): $line"
            }
        }
        if {$idw <= 0} {
            error "table $path: line [expr {$number + 1}] has a drain current per width that is not positive: $line"
        }
        if {$drain eq "vgs"} {
            set key [::pauta::files::decimal $length]
            foreach name {id_w vgs gm_id gds_id cgg_w} value [list $idw $gate $gmid $gdsid $cggw] {
                dict lappend diodeColumns [list $key $name] $value
            }
            continue
        }
        if {![::pauta::spice::IsNumber $drain]} {
            error "table $path: line [expr {$number + 1}] is garbled ('$drain' is neither a number nor vgs): $line"
        }
        set key [list [::pauta::files::decimal $length] [::pauta::files::decimal $drain]]
        foreach name {vgs id_w gm_id gds_id cgg_w} value [list $gate $idw $gmid $gdsid $cggw] {
            dict lappend curveColumns [list {*}$key $name] $value
        }
    }

    # Regroup the columns by curve
    set curves [dict create]
    set diodes [dict create]
    dict for {key values} $curveColumns {
        dict set curves [lrange $key 0 1] [lindex $key 2] $values
    }
    dict for {key values} $diodeColumns {
        dict set diodes [lindex $key 0] [lindex $key 1] $values
    }
    return [list $curves $diodes]
}

# Return the lengths, drain voltages and gate voltages of the curves, and the curves without their gate voltages
proc ::pauta::tables::CheckGrid {path curves} {
    # The grid must be whole: every length at every drain voltage on the same gate voltages
    set lengths [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 0}]]
    set drains [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 1}]]
    set gates {}
    foreach length $lengths {
        foreach drain $drains {
            if {![dict exists $curves [list $length $drain]]} {
                error "table $path: no rows at L $length um, V_DS $drain V"
            }
            set these [dict get $curves [list $length $drain] vgs]
            if {$gates eq ""} {
                set gates $these
            } elseif {$these ne $gates} {
                error "table $path: the gate voltages at L $length um, V_DS $drain V differ from the others"
            }
            dict unset curves [list $length $drain] vgs
        }
    }
    CheckRising $path $gates "gate voltages"
    if {[llength $gates] < 2} {
        error "table $path: fewer than two gate voltages"
    }
    return [list $lengths $drains $gates $curves]
}

# Return the forced currents that the diodes share, which must rise; none without diode rows
proc ::pauta::tables::CheckDiodes {path diodes lengths} {
    set currents {}
    if {[dict size $diodes] == 0} {
        return $currents
    }
    if {[lsort -real [dict keys $diodes]] ne $lengths} {
        error "table $path: the diode rows are not at the lengths of the other rows"
    }
    foreach length $lengths {
        set these [dict get $diodes $length id_w]
        if {$currents eq ""} {
            set currents $these
        } elseif {$these ne $currents} {
            error "table $path: the diode currents at L $length um differ from the others"
        }
    }
    CheckRising $path $currents "diode currents"
    return $currents
}

# Lines of a table file without its trailer, which must count the rows
proc ::pauta::tables::ReadTableLines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "table $path is missing; build it with pauta tables"
    }
    set lines [::pauta::spice::ReadLines $path]
    set last [lindex $lines end]
    if {![regexp {^# end: ([0-9]+) rows$} $last -> count]} {
        error "table $path is truncated: its last line is not '# end: N rows'"
    }
    set lines [lrange $lines 0 end-1]
    set rows [llength [lsearch -all -inline -not -glob [lrange $lines 1 end] "#*"]]
    incr rows -1
    if {$rows != $count} {
        error "table $path is truncated: it holds $rows rows where its last line counts $count"
    }
    if {[llength $lines] < 3} {
        error "table $path has no header"
    }
    return $lines
}

proc ::pauta::tables::CheckColumns {path header expected} {
    set names [split $header ,]
    foreach name $expected {
        if {$name ni $names} {
            error "table $path has no column $name"
        }
    }
    if {$names ne $expected} {
        error "table $path: columns are '$header' where '[join $expected ,]' was expected"
    }
}

proc ::pauta::tables::CheckRising {path values what} {
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$next <= $previous} {
            error "table $path: $what do not rise ($previous then $next)"
        }
    }
}

# Read a passive table into a dict of its figures
proc ::pauta::tables::passive {process temp args} {
    variable folder
    set options [Options $args [dict create -dir $folder -kit $::pauta::tables::kit]]
    CheckKit [dict get $options -kit]
    set result [dict create]
    foreach {at weight} [TempWeights [dict get $options -dir] passives $process $temp] {
        dict for {name value} [PassiveAt [Path [dict get $options -dir] passives $process $at]] {
            dict set result $name [expr {([dict exists $result $name] ? [dict get $result $name] : 0.0) + $weight * $value}]
        }
    }
    return $result
}

# The tables that bracket TEMP, as temperature weight pairs: the table at TEMP itself when
# there is one, or the two grid temperatures around it, weighted linearly in temperature
proc ::pauta::tables::TempWeights {folder device process temp {width ""}} {
    variable processes
    variable temps
    if {![::pauta::spice::IsNumber $temp]} {
        error "temperature '$temp' is not a number"
    }
    if {$process ni $processes} {
        error "no tables at process '$process'; they are built at [join $processes {, }]"
    }
    if {![catch {CornerName $process $temp}] && [file exists [Path $folder $device $process $temp $width]]} {
        return [list $temp 1.0]
    }
    foreach grid $temps {
        if {$temp == $grid} {
            return [list $grid 1.0]
        }
    }
    set low [lindex $temps 0]
    set high [lindex $temps end]
    if {$temp < $low || $temp > $high} {
        error "temperature $temp C is outside the tables ($low C to $high C)"
    }
    foreach below [lrange $temps 0 end-1] above [lrange $temps 1 end] {
        if {$temp >= $below && $temp <= $above} {
            set fraction [expr {double($temp - $below) / ($above - $below)}]
            return [list $below [expr {1.0 - $fraction}] $above $fraction]
        }
    }
}

# The one row of a passive table as a dict
proc ::pauta::tables::PassiveAt {path} {
    variable passiveColumns
    set lines [ReadTableLines $path]
    set data [lsearch -all -inline -not -glob [lrange $lines 1 end] "#*"]
    CheckColumns $path [lindex $data 0] $passiveColumns
    if {[llength $data] != 2} {
        error "table $path holds [expr {[llength $data] - 1}] rows where 1 was expected"
    }
    set values [split [lindex $data 1] ,]
    if {[llength $values] != [llength $passiveColumns]} {
        error "table $path: the row has [llength $values] fields where [llength $passiveColumns] were expected"
    }
    set result [dict create]
    foreach name $passiveColumns value $values {
        if {![::pauta::spice::IsNumber $value]} {
            error "table $path: the row is garbled ('$value' is not a number)"
        }
        dict set result $name $value
    }
    return $result
}

# --- Lookups ----------------------------------------------------------------

# Look up FIGURE (vgs, id_w, gm_id, gds_id or cgg_w) of a device at a corner
proc ::pauta::tables::lookup {device process temp figure args} {
    variable figures
    set options [Options $args [dict create -w "" -l "" -vds "" -vgs "" -gm_id "" -id_w "" -diode 0 \
        -dir $::pauta::tables::folder -kit $::pauta::tables::kit]]
    CheckKit [dict get $options -kit]
    if {$figure ni $figures} {
        error "figure '$figure' is not one of: $figures"
    }

    # Between the tables' temperatures, I_D/W is interpolated in its logarithm and the rest linearly
    set folder [dict get $options -dir]
    set width [dict get $options -w]
    set sum 0.0
    foreach {at weight} [TempWeights $folder $device $process $temp [WidthOf $device $width]] {
        set value [LookupAt [Table $folder $device $process $at $width] $figure $options]
        set sum [expr {$sum + $weight * ($figure eq "id_w" ? log($value) : $value)}]
    }
    return [expr {$figure eq "id_w" ? exp($sum) : $sum}]
}

# The -w of a lookup, which must be a positive number
proc ::pauta::tables::WidthOf {device width} {
    if {![::pauta::spice::IsNumber $width] || $width <= 0} {
        error "lookup of $device needs -w, the unit width in um, not '$width'"
    }
    return $width
}

# The table of a device at one width and temperature. A width without tables is built in the
# spare folder when one is set, and is an error otherwise
proc ::pauta::tables::Table {folder device process temp width} {
    variable spare
    set path [Path $folder $device $process $temp [WidthOf $device $width]]
    if {![file exists $path]} {
        set held {}
        foreach name [glob -nocomplain -type d -tails -directory [file join $folder $device] w*] {
            if {[regexp {^w([0-9]+(p[0-9]+)?)$} $name -> text]} {
                lappend held [string map {p .} $text]
            }
        }
        set held [lsort -real $held]
        if {[llength $held] && [file tail [file dirname $path]] ni [lmap name $held {WidthName $name}]} {
            set missing "no table of $device at W $width um in $folder; it holds W [join $held {, }] um, and pauta tables builds every width that the design files draw"
            if {$spare eq ""} {
                error $missing
            }
            set path [Spare $device $process $temp $width $missing]
        }
    }
    set table [read $path]
    if {abs([dict get $table width] - $width) > 1e-9} {
        error "table $path holds W [dict get $table width] um, not the W $width um asked for"
    }
    return $table
}

# The table of a width that the committed tables lack, from the spare folder, built there first
proc ::pauta::tables::Spare {device process temp width missing} {
    variable spare
    set path [Path $spare $device $process $temp $width]
    if {[file exists $path]} {
        return $path
    }
    set name $device/[WidthName $width]/[CornerName $process $temp]
    puts stderr "pauta: $missing; building $name in $spare"
    if {[catch {build $name -dir $spare} message]} {
        error "$missing, and building it in $spare failed: $message"
    }
    return $path
}

# A lookup in one table
proc ::pauta::tables::LookupAt {table figure options} {
    set device [dict get $table device]
    set length [dict get $options -l]
    if {![::pauta::spice::IsNumber $length]} {
        error "lookup of $device needs -l in um, not '$length'"
    }
    set given {}
    foreach name {vgs gm_id id_w} {
        if {[dict get $options -$name] ne ""} {
            lappend given $name
        }
    }

    if {[dict get $options -diode]} {
        if {$given ne "id_w"} {
            error "a diode lookup takes -id_w alone"
        }
        if {[dict get $options -vds] ne ""} {
            error "a diode lookup takes no -vds; its V_DS is its V_GS"
        }
        set curve [DiodeCurve $table $length]
        set value [dict get $options -id_w]
        if {![::pauta::spice::IsNumber $value]} {
            error "-id_w '$value' is not a number"
        }
        set point [Locate $table [dict get $curve id_w] $value "I_D/W" uA/um log]
        return [At $curve $figure $point]
    }

    if {[llength $given] != 1} {
        error "lookup of $device needs exactly one of -vgs, -gm_id and -id_w"
    }
    set drain [dict get $options -vds]
    if {![::pauta::spice::IsNumber $drain]} {
        error "lookup of $device needs -vds in V, not '$drain'"
    }
    set curve [Curve $table $length $drain]
    set by [lindex $given 0]
    set value [dict get $options -$by]
    if {![::pauta::spice::IsNumber $value]} {
        error "-$by '$value' is not a number"
    }
    switch -- $by {
        vgs {
            set point [Locate $table [dict get $curve vgs] $value V_GS V linear]
        }
        id_w {
            CheckRising "[dict get $table path] at L $length um, V_DS $drain V" [dict get $curve id_w] "drain currents"
            set point [Locate $table [dict get $curve id_w] $value "I_D/W" uA/um log]
        }
        gm_id {
            set point [LocateGmId $table $curve $value]
        }
    }
    return [At $curve $figure $point]
}

# The largest value of a figure over the gate voltages, as {value vgs}
proc ::pauta::tables::peak {device process temp figure args} {
    variable figures
    set options [Options $args [dict create -w "" -l "" -vds "" -dir $::pauta::tables::folder -kit $::pauta::tables::kit]]
    CheckKit [dict get $options -kit]
    if {$figure ni $figures || $figure eq "vgs"} {
        error "figure '$figure' is not one of: [lrange $figures 1 end]"
    }
    set table [Table [dict get $options -dir] $device $process $temp [dict get $options -w]]
    foreach name {-l -vds} {
        if {![::pauta::spice::IsNumber [dict get $options $name]]} {
            error "peak of $device needs $name, not '[dict get $options $name]'"
        }
    }
    set curve [Curve $table [dict get $options -l] [dict get $options -vds]]
    return [Largest [dict get $curve $figure] [dict get $curve vgs]]
}

# The largest of VALUES and the entry of KEYS beside it; the first one wins a tie
proc ::pauta::tables::Largest {values keys} {
    set best [lindex $values 0]
    set at [lindex $keys 0]
    foreach value [lrange $values 1 end] key [lrange $keys 1 end] {
        if {$value > $best} {
            set best $value
            set at $key
        }
    }
    return [list $best $at]
}

# The curve over V_GS at a length and drain voltage, interpolated in ln L and in V_DS
proc ::pauta::tables::Curve {table length drain} {
    set lengthWeights [Weights $table [dict get $table lengths] $length L um log]
    if {[llength $lengthWeights] == 2} {
        return [dict replace [DrainCurve $table [lindex $lengthWeights 0] $drain] vgs [dict get $table gates]]
    }
    set curves {}
    foreach {key weight} $lengthWeights {
        lappend curves [DrainCurve $table $key $drain] $weight
    }
    set curve [dict create vgs [dict get $table gates]]
    foreach name {id_w gm_id gds_id cgg_w} {
        set sums [lrepeat [llength [dict get $table gates]] 0.0]
        foreach {part weight} $curves {
            set sums [lmap sum $sums value [dict get $part $name] {
                expr {$sum + $weight * ($name eq "id_w" ? log($value) : $value)}
            }]
        }
        if {$name eq "id_w"} {
            set sums [lmap sum $sums {expr {exp($sum)}}]
        }
        dict set curve $name $sums
    }
    return $curve
}

# The curve at one grid length and any drain voltage. Between two drain voltages,
# ln(I_D) is a cubic whose end slopes are gds/ID, and gds/ID is its slope, because a
# straight line misses the bend of gds where the device saturates; gm/ID and cgg are linear
proc ::pauta::tables::DrainCurve {table length drain} {
    set weights [Weights $table [dict get $table drains] $drain V_DS V linear]
    if {[llength $weights] == 2} {
        return [dict get $table curves [list $length [lindex $weights 0]]]
    }
    lassign $weights low lowWeight high fraction
    set lower [dict get $table curves [list $length $low]]
    set upper [dict get $table curves [list $length $high]]
    set span [expr {double($high - $low)}]
    set t $fraction
    set curve [dict create]
    foreach name {gm_id cgg_w} {
        dict set curve $name [lmap a [dict get $lower $name] b [dict get $upper $name] {
            expr {$a + $t * ($b - $a)}
        }]
    }
    set currents {}
    set slopes {}
    foreach a [dict get $lower id_w] b [dict get $upper id_w] \
            slopeA [dict get $lower gds_id] slopeB [dict get $upper gds_id] {
        set ya [expr {log($a)}]
        set yb [expr {log($b)}]
        set y [expr {(2*$t**3 - 3*$t**2 + 1) * $ya + ($t**3 - 2*$t**2 + $t) * $span * $slopeA
            + (-2*$t**3 + 3*$t**2) * $yb + ($t**3 - $t**2) * $span * $slopeB}]
        set slope [expr {(6*$t**2 - 6*$t) / $span * $ya + (3*$t**2 - 4*$t + 1) * $slopeA
            + (-6*$t**2 + 6*$t) / $span * $yb + (3*$t**2 - 2*$t) * $slopeB}]
        lappend currents [expr {exp($y)}]
        lappend slopes $slope
    }
    dict set curve id_w $currents
    dict set curve gds_id $slopes
    return $curve
}

# The diode curve over I_D/W at a length, interpolated in ln L
proc ::pauta::tables::DiodeCurve {table length} {
    if {[dict size [dict get $table diodes]] == 0} {
        error "table [dict get $table path] has no diode rows"
    }
    set weights [Weights $table [dict get $table lengths] $length L um log]
    set curve [dict create id_w [dict get $table currents]]
    foreach name {vgs gm_id gds_id cgg_w} {
        set sums [lrepeat [llength [dict get $table currents]] 0.0]
        foreach {key weight} $weights {
            set values [dict get $table diodes $key $name]
            set sums [lmap sum $sums value $values {expr {$sum + $weight * $value}}]
        }
        dict set curve $name $sums
    }
    return $curve
}

# Interpolation weights of VALUE between grid points, as key weight pairs; outside the grid is an error
proc ::pauta::tables::Weights {table grid value name unit scale} {
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$value < $first || $value > $last} {
        error "$name $value $unit is outside table [dict get $table path] ($first to $last $unit)"
    }
    set index [lsearch -exact -real $grid $value]
    if {$index >= 0} {
        return [list [lindex $grid $index] 1.0]
    }
    for {set index 0} {[lindex $grid $index+1] < $value} {incr index} {}
    set low [lindex $grid $index]
    set high [lindex $grid $index+1]
    if {$name eq "L"} {
        foreach step [dict get $table steps] {
            if {$low < $step && $step <= $high} {
                error "L $value um falls in the step of the $name bins of [dict get $table device] at $step um, where the models do not join; look up at $low um or below, or at $high um or above"
            }
        }
    }
    if {$scale eq "log"} {
        set fraction [expr {log(double($value) / $low) / log(double($high) / $low)}]
    } else {
        set fraction [expr {double($value - $low) / ($high - $low)}]
    }
    return [list $low [expr {1.0 - $fraction}] $high $fraction]
}

# Where VALUE falls on a rising list, as {index fraction}; outside the list is an error
proc ::pauta::tables::Locate {table values value name unit scale} {
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$value < $first || $value > $last} {
        error "$name $value $unit is outside table [dict get $table path] ([Number $first 5] to [Number $last 5] $unit)"
    }
    set index 0
    while {$index < [llength $values] - 2 && [lindex $values $index+1] < $value} {
        incr index
    }
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    if {$scale eq "log"} {
        set fraction [expr {log(double($value) / $low) / log(double($high) / $low)}]
    } else {
        set fraction [expr {double($value - $low) / ($high - $low)}]
    }
    return [list $index $fraction]
}

# Where gm/ID equals VALUE above the peak, where gm/ID falls as V_GS rises
proc ::pauta::tables::LocateGmId {table curve value} {
    set values [dict get $curve gm_id]
    lassign [Largest $values [dict get $curve vgs]] top
    set start [lsearch -exact -real $values $top]
    set bottom [lindex $values end]
    if {$value > $top || $value < $bottom} {
        error "gm/ID $value 1/V is outside table [dict get $table path] ([Number $bottom 5] to its peak [Number $top 5] 1/V)"
    }
    for {set index $start} {$index < [llength $values] - 1} {incr index} {
        set high [lindex $values $index]
        set low [lindex $values $index+1]
        if {$high >= $value && $value >= $low} {
            if {$high == $low} {
                return [list $index 0.0]
            }
            return [list $index [expr {double($high - $value) / ($high - $low)}]]
        }
    }
    error "gm/ID $value 1/V is not reached above the peak in table [dict get $table path]"
}

# A figure of a curve at {index fraction}; I_D/W is interpolated in its logarithm
proc ::pauta::tables::At {curve figure point} {
    lassign $point index fraction
    set low [lindex [dict get $curve $figure] $index]
    set high [lindex [dict get $curve $figure] $index+1]
    if {$fraction == 0.0} {
        return $low
    }
    if {$figure eq "id_w"} {
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

# --- Helpers ----------------------------------------------------------------

proc ::pauta::tables::Options {arguments defaults} {
    if {[llength $arguments] % 2} {
        # A lone -diode is a flag
        set index [lsearch -exact $arguments -diode]
        if {$index < 0} {
            error "options come in pairs, not '$arguments'"
        }
        set arguments [lreplace $arguments $index $index -diode 1]
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

proc ::pauta::tables::Chunks {items size} {
    set chunks {}
    for {set index 0} {$index < [llength $items]} {incr index $size} {
        lappend chunks [lrange $items $index [expr {$index + $size - 1}]]
    }
    return $chunks
}

# A number to DIGITS significant digits
proc ::pauta::tables::Number {value digits} {
    return [format %.${digits}g $value]
}

# --- Command line -----------------------------------------------------------

# pauta tables ?-dir DIR? ?-kit KIT? ?DEVICE/wW/PROCESS_TEMP ...?, or pauta tables -names
proc ::pauta::cli::tables {args} {
    if {$args eq "-names"} {
        puts [join [::pauta::tables::names] \n]
        return
    }
    set options [dict create -dir $::pauta::tables::folder -kit $::pauta::tables::kit]
    set names {}
    while {[llength $args]} {
        set args [lassign $args word]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || [llength $args] == 0} {
                error "usage: pauta tables ?-dir DIR? ?-kit KIT? ?DEVICE/wW/PROCESS_TEMP ...?"
            }
            set args [lassign $args value]
            dict set options $word $value
        } else {
            lappend names $word
        }
    }
    ::pauta::tables::CheckKit [dict get $options -kit]
    if {[llength $names] == 0} {
        set names [::pauta::tables::names]
    }
    foreach name $names {
        ::pauta::tables::ParseName $name
    }
    foreach name $names {
        set start [clock milliseconds]
        set path [::pauta::tables::build $name -dir [dict get $options -dir] -kit [dict get $options -kit]]
        puts [format "pauta tables: wrote %s (%.1f s)" $path [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

# pauta lookup DEVICE PROCESS TEMP FIGURE options
proc ::pauta::cli::lookup {args} {
    if {[llength $args] < 4} {
        error "usage: pauta lookup DEVICE PROCESS TEMP FIGURE -w W -l L (-vds V (-vgs|-gm_id|-id_w) X | -diode -id_w X)"
    }
    set options [lassign $args device process temp figure]
    set value [::pauta::tables::lookup $device $process $temp $figure {*}$options]
    puts "$figure = [::pauta::tables::Number $value 5]"
}

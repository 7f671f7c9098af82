# Comparator and pulse timing tables

# Read a timing table into process -> temp -> vdd -> figures
proc ::pauta::osc::ReadTiming {path {columns ""}} {
    if {$columns eq ""} {
        set columns $::pauta::osc::timingColumns
    }
    if {![file readable $path]} {
        error "comparator timing table $path is missing; pauta cmptiming writes it"
    }
    set lines [lsearch -all -inline -not -regexp [::pauta::spice::ReadLines $path] {^\s*#}]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "comparator timing table $path: header '[lindex $lines 0]' is not '[join $columns ,]'"
    }

    set table [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "comparator timing table $path: garbled row '$line'"
        }
        foreach value [lrange $fields 1 end] {
            if {![::pauta::spice::IsNumber $value]} {
                error "comparator timing table $path: garbled row '$line'"
            }
        }
        lassign $fields process temp vdd
        set key [list $process [expr {double($temp)}] [expr {double($vdd)}]]
        if {[dict exists $table {*}$key]} {
            error "comparator timing table $path: row '$line' repeats process $process, $temp C, $vdd V"
        }
        set row [dict create]
        foreach name [lrange $columns 3 end] value [lrange $fields 3 end] {
            dict set row $name $value
        }
        dict set table {*}$key $row
    }
    if {[dict size $table] == 0} {
        error "comparator timing table $path has no rows"
    }
    return $table
}

# Read the comparator's and the pulse generator's tables for the model
proc ::pauta::osc::ReadTables {cmpPath pulsePath} {
    return [dict create cmp [ReadTiming $cmpPath] pulse [ReadTiming $pulsePath $::pauta::osc::pulseColumns]]
}

# Return vdd -> row at one temperature, linear between the two table temperatures around it
proc ::pauta::osc::TimingRows {table process temp} {
    if {![dict exists $table $process]} {
        error "the comparator timing table has no rows at process $process"
    }
    set temp [expr {double($temp)}]
    set byTemp [dict get $table $process]
    if {[dict exists $byTemp $temp]} {
        return [dict get $byTemp $temp]
    }
    set temps [lsort -real [dict keys $byTemp]]
    if {$temp < [lindex $temps 0] || $temp > [lindex $temps end]} {
        error "temperature $temp C is outside the comparator timing table at $process\
            ([lindex $temps 0] C to [lindex $temps end] C)"
    }

    # Find the two temperatures around it
    foreach low [lrange $temps 0 end-1] high [lrange $temps 1 end] {
        if {$temp < $high} {
            break
        }
    }
    set lowRows [dict get $byTemp $low]
    set highRows [dict get $byTemp $high]
    if {[lsort -real [dict keys $lowRows]] ne [lsort -real [dict keys $highRows]]} {
        error "the comparator timing table at $process holds other supplies at $low C than at $high C"
    }

    # Interpolate every figure of every supply
    set weight [expr {($temp - $low) / ($high - $low)}]
    set rows [dict create]
    dict for {vdd row} $lowRows {
        dict for {name value} $row {
            dict set rows $vdd $name [expr {$value + $weight * ([dict get $highRows $vdd $name] - $value)}]
        }
    }
    return $rows
}

# Return the timing at a point, piecewise linear in VDD between neighbouring supplies
proc ::pauta::osc::timing {table process temp vdd} {
    set temp [expr {double($temp)}]
    set rows [TimingRows $table $process $temp]
    set supplies [lsort -real [dict keys $rows]]
    set low [lindex $supplies 0]
    set high [lindex $supplies end]
    if {$vdd < $low - 1e-9 || $vdd > $high + 1e-9 || [llength $supplies] < 2} {
        error "VDD $vdd V is outside the comparator timing table ($low V to $high V) at $process, $temp C"
    }
    if {[dict exists $rows [expr {double($vdd)}]]} {
        return [dict get $rows [expr {double($vdd)}]]
    }

    # Find the two supplies around VDD
    set index 0
    while {$index < [llength $supplies] - 2 && $vdd > [lindex $supplies $index+1]} {
        incr index
    }
    lassign [lrange $supplies $index $index+1] below above

    set weight [expr {($vdd - $below) / ($above - $below)}]
    set result [dict create]
    dict for {name value} [dict get $rows $below] {
        dict set result $name [expr {$value + $weight * ([dict get $rows $above $name] - $value)}]
    }
    return $result
}

# Split each comparator decision into an overdrive X that the ramp must cover and a delay
# t_0, d = t_0 + X / s fitted by least squares in 1 / s over every supply row, and give its
# delay at the ramp slope SLOPE in V/s; SI units
proc ::pauta::osc::decision {table process temp slope} {
    set temp [expr {double($temp)}]
    set rows [TimingRows $table $process $temp]
    if {![::pauta::spice::IsNumber $slope] || $slope <= 0} {
        error "decision: ramp slope '$slope' must be a positive number"
    }

    # Check that the rows' ramp slopes differ
    set slopes [lmap row [dict values $rows] {expr {[dict get $row rate_v_per_us] * 1e6}}]
    set sorted [lsort -real $slopes]
    if {[llength $slopes] < 2 || [lindex $sorted 0] <= 0 || [lindex $sorted 0] > (1 - 1e-6) * [lindex $sorted end]} {
        error "the comparator timing table at $process, $temp C needs two different positive ramp rates"
    }

    # Center 1 / s of every row
    set inverses [lmap value $slopes {expr {1.0 / $value}}]
    set count [llength $inverses]
    set meanInverse [expr {[tcl::mathop::+ {*}$inverses] / $count}]
    set variance 0.0
    foreach inverse $inverses {
        set variance [expr {$variance + ($inverse - $meanInverse) ** 2}]
    }

    # Fit each edge
    set result [dict create]
    foreach edge {rise fall} {
        set delays [lmap row [dict values $rows] {expr {[dict get $row delay_${edge}_ns] * 1e-9}}]
        set meanDelay [expr {[tcl::mathop::+ {*}$delays] / $count}]
        set covariance 0.0
        foreach inverse $inverses delay $delays {
            set covariance [expr {$covariance + ($inverse - $meanInverse) * ($delay - $meanDelay)}]
        }
        set x [expr {$covariance / $variance}]
        set t0 [expr {$meanDelay - $x * $meanInverse}]
        dict set result x_$edge $x
        dict set result t0_$edge $t0
        dict set result delay_$edge [expr {max(0.0, $t0 + $x / $slope)}]
    }
    return $result
}

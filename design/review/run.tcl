#!/usr/bin/env tclsh
# Review case runs

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib pauta spice.tcl]
set here [file dirname [file normalize [info script]]]

# Deck, corner points and the figures each must print
set runs {
    transient_noise.sp {{ss -20}} {clean_rms_ps noisy_rms_ps}
    rest_point.sp {{ss -20} {tt 27} {ff 85}} {tenth_rise_us period_ns}
    dead_zone.sp {{ss -20} {tt 27} {ff 85}} {n2_lo_ns n2_hi_ns buffer_lo_ns buffer_hi_ns}
}

set status 0
foreach {deck points figures} $runs {
    foreach point $points {
        lassign $point process temp
        try {
            set result [::pauta::spice::run [file join $here $deck] -process $process -temp $temp -figures $figures]
            set line "$deck $process $temp C:"
            foreach figure $figures {
                append line " $figure = [lindex [dict get $result $figure] end]"
            }
            puts $line
        } on error {message} {
            puts "$deck $process $temp C: failed: $message"
            set status 1
        }
    }
}
exit $status

# Comparator noise source against .noise

namespace eval ::pauta::noisecheck {
    # Transient: time for n2 to settle after the source starts, then the record, in seconds
    variable settle 5e-6
    variable record 400e-6

    # Samples of the record a trnoise step, and samples of one Welch segment
    variable perStep 2
    variable segment 1024
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries noisecheck "compare the comparator's sized trnoise source with .noise at its first stage's output: pauta noisecheck ?-process P -netlist PATH?"
}

# The deck: the comparator at its rising trip point with out held low, which opens the
# hysteresis loop, and its first stage's output n2 held at VDD/2, so that the stage stays linear
# and its output is the current through that source. The sized source sits between the servo
# and inp, so .noise refers to it and the transient carries it, while the transistors make no
# noise of their own in the transient
proc ::pauta::noisecheck::deck {headerLines netlistPath row} {
    variable settle
    variable record
    variable perStep
    set step [expr {[dict get $row nt_rise_ns] * 1e-9}]
    set amplitude [expr {[dict get $row na_rise_uv] * 1e-6}]
    set sample [expr {$step / $perStep}]
    set lines [list "* pauta noisecheck: pauta_cmp's sized input source against .noise" {*}$headerLines \
        ".include [file normalize $netlistPath]" \
        "vsup vdd 0 {vdd}" [format "vinn inn 0 %.6g" [dict get $row v_ref_v]] \
        "* Servo on the trip point" {*}[::pauta::noise::Servo check] \
        "* Comparator with the sized source at its input" \
        [format "vcheck incheck servocheck dc 0 ac 1 trnoise(%.6g %.6g 0 0)" $amplitude $step] \
        "xcheck vdd 0 incheck inn bias 0 pauta_cmp" [format "ibias bias 0 %.6g" [expr {[dict get $row i_bias_na] * 1e-9}]] \
        "vholdcheck xcheck.n2 0 {vdd/2}" "houtcheck outcheck 0 vholdcheck 1" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "op" {echo "trip $&v(incheck)"} \
        "noise v(outcheck) vcheck dec $::pauta::noise::perDecade $::pauta::noise::start $::pauta::noise::stop" \
        "setplot previous" "wrdata spectrum.txt inoise_spectrum onoise_spectrum" \
        [format "tran %.6g %.6g %.6g %.6g" $sample [expr {$settle + $record}] $settle $sample] \
        "linearize v(outcheck)" "wrdata output.txt v(outcheck)" \
        .endc .end]
    return [join $lines \n]\n
}

# The band, from the noise table's lower edge to 1/(4 NT) of the source
proc ::pauta::noisecheck::Band {row} {
    set low [expr {$::pauta::noise::low * [dict get $row f_n_mhz] * 1e6}]
    set high [expr {0.25 / ([dict get $row nt_rise_ns] * 1e-9)}]
    return [list $low $high]
}

# Read the transient's n2 from wrdata's time and value columns
proc ::pauta::noisecheck::ReadWave {path} {
    set lines [::pauta::spice::ReadLines $path]
    set times {}
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![::pauta::spice::IsNumber [lindex $fields 0]] || ![::pauta::spice::IsNumber [lindex $fields 1]]} {
            error "$path: line '$line' is not a time and a value"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    return [list $times $values]
}

# Mean densities of the first stage's output current over the band's bins of a Welch estimate WELCH of the transient, from
# .noise and from the transient, and the error of the transient against .noise in percent
proc ::pauta::noisecheck::compare {spectrum welch band} {
    lassign $band low high
    set frequencies [dict get $welch frequencies]
    lassign [::pauta::spectrum::bandMean $frequencies [dict get $welch densities] $low $high] transient bins

    # Take .noise at the same bins
    set expected {}
    foreach f $frequencies {
        if {$f >= $low && $f <= $high} {
            lappend expected [expr {[::pauta::noise::At [dict get $spectrum frequency] [dict get $spectrum onoise_spectrum] $f] ** 2}]
        } else {
            lappend expected 0.0
        }
    }
    lassign [::pauta::spectrum::bandMean $frequencies $expected $low $high] noise
    if {$noise <= 0} {
        error ".noise gives no density in the band $low Hz to $high Hz"
    }
    return [dict create noise $noise transient $transient bins $bins segments [dict get $welch segments] \
        error_pct [expr {100.0 * abs($transient / $noise - 1.0)}] ratio [expr {$transient / $noise}]]
}

# Run the deck in FOLDER and return the comparison
proc ::pauta::noisecheck::run {headerLines netlistPath row folder} {
    variable perStep
    variable segment
    ::pauta::spice::RunInFolder $folder noisecheck [deck $headerLines $netlistPath $row] "the noise check's ngspice"
    try {
        set spectrum [::pauta::noise::ReadSpectrum [file join $folder spectrum.txt] {inoise_spectrum onoise_spectrum}]
        lassign [ReadWave [file join $folder output.txt]] times values
        set step [expr {[dict get $row nt_rise_ns] * 1e-9 / $perStep}]
        set welch [::pauta::spectrum::welch [::pauta::spectrum::resample $times $values $step] $step $segment]
        set result [compare $spectrum $welch [Band $row]]
    } on error {message} {
        error "$message\nfolder: $folder"
    }
    return $result
}

# pauta noisecheck ?-process P -netlist PATH? ?-temp T? ?-vdd V? ?-folder DIR? ?-table PATH?
proc ::pauta::cli::noisecheck {args} {
    set usage "pauta noisecheck ?-process P -netlist PATH? ?-temp T? ?-vdd V? ?-folder DIR? ?-table PATH?"
    set options [::pauta::osc::Options $args [dict create -process "" -netlist "" -temp 27 -vdd 1.0 -folder "" \
        -table tables/pauta_osc/noise.csv] $usage]

    # Under signoff the corner, netlist and folder come from its command bench
    set bench [::pauta::spice::BenchPoint $options noisecheck]
    set process [dict get $bench process]
    set temp [dict get $bench temp]
    set vdd [dict get $bench vdd]
    set row [::pauta::noise::row [dict get $options -table] $process $temp $vdd]
    lassign [::pauta::noisecheck::Band $row] low high
    puts [format "noisecheck %s: %s, %s C, %s V, source %.4g uV at %.4g ns, band %.4g MHz to %.4g MHz; ngspice runs in %s" \
        [dict get $bench corner] $process $temp $vdd [dict get $row na_rise_uv] [dict get $row nt_rise_ns] \
        [expr {$low * 1e-6}] [expr {$high * 1e-6}] [dict get $bench folder]]
    flush stdout

    set result [::pauta::noisecheck::run [dict get $bench header] [dict get $bench netlist] $row [dict get $bench folder]]
    puts [format "noisecheck: .noise %.4g A^2/Hz, transient %.4g A^2/Hz over %d bins of %d segments" \
        [dict get $result noise] [dict get $result transient] [dict get $result bins] [dict get $result segments]]
    foreach name {error_pct ratio} {
        puts [format "%s = %.5g" $name [dict get $result $name]]
    }
}

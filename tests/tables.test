# Device table tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib pauta main.tcl]
set cases [file join $here cases]
set tables [file join $cases tables]
set temps [file join $tables temps]
set exact [file join $cases tables_56]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-tables-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set ::pauta::spice::root [file join $scratch runs]

# Look up a figure of the hand-made sample table
proc sample {figure args} {
    ::pauta::tables::lookup sample tt 27 $figure -w 1 -dir $::tables {*}$args
}

# Look up a figure of the hand-made pair at 27 and 85 C
proc warm {temp figure args} {
    ::pauta::tables::lookup warm tt $temp $figure -w 1 -dir $::temps {*}$args
}

# Round results to six digits, so hand values compare as text
proc digits {args} {
    lmap value $args {format %.6g $value}
}

# List every file and folder under a folder, hidden ones included
proc listAll {folder} {
    set result {}
    set entries [concat [glob -nocomplain -directory $folder *] [glob -nocomplain -directory $folder -types hidden *]]
    foreach entry [lsort $entries] {
        set name [file tail $entry]
        if {$name in {. ..}} {
            continue
        }
        lappend result $name
        if {[file isdirectory $entry]} {
            foreach inner [listAll $entry] {
                lappend result $name/$inner
            }
        }
    }
    return $result
}

# Run bin/pauta and return exit status, stdout and stderr
proc pauta {args} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $root bin pauta] {*}$args 2> $errors} output]
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [string trimright [read $channel]]
    close $channel
    return [list $status $output $message]
}

# Build one table with an ngspice stand-in that prints LOGTEXT and exits with STATUS
proc standinBuild {name logText status} {
    global cases scratch
    set case [file join $scratch build-[incr ::buildCount]]
    file mkdir [file join $case target [lindex [split $name /] 0]]
    set log [file join $case stand-in.log]
    set channel [open $log w]
    puts -nonewline $channel $logText
    close $channel
    set saved $::pauta::spice::program
    set ::pauta::spice::program [list sh [file join $cases print_file.sh] $log $status]
    try {
        set code [catch {::pauta::tables::build $name -dir [file join $case target] -run [file join $case run]} message]
    } finally {
        set ::pauta::spice::program $saved
    }
    return [list $code $message [listAll [file join $case target]]]
}

# Look up against hand values
puts "tables: lookups on [file join $tables sample w1 tt_27.csv]"

test tables-lookup-1 {by V_GS on a grid point and halfway between, where I_D/W is the log midpoint} -body {
    digits [sample id_w -l 1 -vds 0.1 -vgs 0.5] [sample id_w -l 1 -vds 0.1 -vgs 0.25] \
        [sample gm_id -l 1 -vds 0.1 -vgs 0.25] [sample cgg_w -l 1 -vds 0.1 -vgs 0.75]
} -result {0.1 0.01 25 1.75}

test tables-lookup-2 {by I_D/W: 1 uA/um lies at V_GS 0.75 V with gm/ID 20, 0.01 uA/um at 0.25 V} -body {
    digits [sample vgs -l 1 -vds 0.1 -id_w 1] [sample gm_id -l 1 -vds 0.1 -id_w 1] \
        [sample vgs -l 1 -vds 0.1 -id_w 0.01]
} -result {0.75 20 0.25}

test tables-lookup-3 {by gm/ID on the branch above the peak, not at the equal value at V_GS 0 below it} -body {
    digits [sample vgs -l 1 -vds 0.1 -gm_id 20] [sample id_w -l 1 -vds 0.1 -gm_id 20] \
        [sample vgs -l 4 -vds 0.1 -gm_id 26] [sample vgs -l 1 -vds 0.3 -gm_id 19]
} -result {0.75 1 0.25 0.75}

test tables-lookup-4 {across L: 2 um is the log midpoint of 1 and 4 um, and I_D/W takes the geometric mean} -body {
    digits [sample id_w -l 2 -vds 0.1 -vgs 0] [sample gm_id -l 2 -vds 0.1 -vgs 0.5] \
        [sample gds_id -l 2 -vds 0.1 -vgs 0.5] [sample cgg_w -l 2 -vds 0.1 -vgs 1]
} -result {0.0005 25 0.75 5}

test tables-lookup-5 {across V_DS at 0.3 V, halfway between 0.1 and 0.5 V} -body {
    digits [sample id_w -l 1 -vds 0.3 -vgs 0.5] [sample gm_id -l 1 -vds 0.3 -vgs 0.5] \
        [sample gds_id -l 1 -vds 0.3 -vgs 0.5] [sample cgg_w -l 1 -vds 0.3 -vgs 0.5]
} -result [digits [expr {0.1 * exp(0.2)}] 29 1 1.6]

test tables-lookup-6 {across L, V_DS and V_GS at once} -body {
    digits [sample id_w -l 2 -vds 0.3 -vgs 0.25] [sample gm_id -l 2 -vds 0.3 -vgs 0.25] \
        [sample gds_id -l 2 -vds 0.3 -vgs 0.25] [sample cgg_w -l 2 -vds 0.3 -vgs 0.25]
} -result [digits [expr {0.005 * exp(0.15)}] 24.5 0.75 3.225]

test tables-lookup-7 {diode rows: V_GS at a forced I_D/W, in its log between currents and in ln L between lengths} -body {
    digits [sample vgs -l 1 -diode -id_w 0.1] [sample gm_id -l 1 -diode -id_w 0.1] \
        [sample vgs -l 1 -diode -id_w [expr {sqrt(0.001)}]] [sample vgs -l 2 -diode -id_w 0.1] \
        [sample cgg_w -l 2 -diode -id_w 1]
} -result {0.4 20 0.35 0.45 4.4}

test tables-lookup-8 {pauta lookup prints the figure} -body {
    pauta lookup sample tt 27 vgs -w 1 -l 1 -vds 0.1 -id_w 1 -dir $tables
} -result {0 {vgs = 0.75} {}}

# Step just past each edge, and onto it
puts "tables: edges of the sample table"

foreach {name figure past on expected message} {
    vgs-low     id_w    {-l 1 -vds 0.1 -vgs -0.001}    {-l 1 -vds 0.1 -vgs 0}        0.001   {V_GS -0.001 V is outside table * (0 to 1 V)}
    vgs-high    id_w    {-l 1 -vds 0.1 -vgs 1.001}     {-l 1 -vds 0.1 -vgs 1}        10      {V_GS 1.001 V is outside table * (0 to 1 V)}
    l-low       id_w    {-l 0.99 -vds 0.1 -vgs 0}      {-l 1 -vds 0.1 -vgs 0}        0.001   {L 0.99 um is outside table * (1 to 4 um)}
    l-high      id_w    {-l 4.01 -vds 0.1 -vgs 0}      {-l 4 -vds 0.1 -vgs 0}        0.00025 {L 4.01 um is outside table * (1 to 4 um)}
    vds-low     gm_id   {-l 1 -vds 0.09 -vgs 0}        {-l 1 -vds 0.1 -vgs 0}        20      {V_DS 0.09 V is outside table * (0.1 to 0.5 V)}
    vds-high    gm_id   {-l 1 -vds 0.51 -vgs 0}        {-l 1 -vds 0.5 -vgs 0}        18      {V_DS 0.51 V is outside table * (0.1 to 0.5 V)}
    gm_id-peak  vgs     {-l 1 -vds 0.1 -gm_id 30.01}   {-l 1 -vds 0.1 -gm_id 30}     0.5     {gm/ID 30.01 1/V is outside table * (10 to its peak 30 1/V)}
    gm_id-last  vgs     {-l 1 -vds 0.1 -gm_id 9.99}    {-l 1 -vds 0.1 -gm_id 10}     1       {gm/ID 9.99 1/V is outside table * (10 to its peak 30 1/V)}
    id_w-low    vgs     {-l 1 -vds 0.1 -id_w 0.00099}  {}                            {}      {I_D/W 0.00099 uA/um is outside table * (0.001 to 10 uA/um)}
    id_w-high   vgs     {-l 1 -vds 0.1 -id_w 10.01}    {-l 1 -vds 0.1 -id_w 10}      1       {I_D/W 10.01 uA/um is outside table * (0.001 to 10 uA/um)}
    diode-low   vgs     {-l 1 -diode -id_w 0.0099}     {-l 1 -diode -id_w 0.01}      0.3     {I_D/W 0.0099 uA/um is outside table * (0.01 to 1 uA/um)}
    diode-high  vgs     {-l 1 -diode -id_w 1.01}       {-l 1 -diode -id_w 1}         0.5     {I_D/W 1.01 uA/um is outside table * (0.01 to 1 uA/um)}
} {
    test tables-edge-$name-past "just past the edge fails: $figure at $past" -body {
        sample $figure {*}$past
    } -returnCodes error -match glob -result $message

    if {$on ne ""} {
        test tables-edge-$name-on "on the edge passes: $figure at $on" -body {
            digits [sample $figure {*}$on]
        } -result $expected
    }
}

test tables-edge-id_w-low-on {-id_w 0.001, the first current of the curve, is inside and gives V_GS 0} -body {
    digits [sample vgs -l 1 -vds 0.1 -id_w 0.001]
} -result 0

test tables-step-1 {the native's models step at L 0.6 um: a lookup between 0.59 and 0.6 um fails, one on either side passes} -body {
    set native {::pauta::tables::lookup nfet_03v3_nvt tt 27 id_w -w 1 -vds 0.4 -vgs 0.1}
    list [catch {{*}$native -l 0.595} message] $message \
        [expr {[{*}$native -l 0.59] > 2 * [{*}$native -l 0.6]}] [string is double [{*}$native -l 0.65]]
} -result {1 {L 0.595 um falls in the step of the L bins of nfet_03v3_nvt at 0.6 um, where the models do not join; look up at 0.59 um or below, or at 0.6 um or above} 1 1}

test tables-step-2 {a diode lookup refuses the step too} -body {
    catch {::pauta::tables::lookup nfet_03v3_nvt tt 27 vgs -w 1 -l 0.595 -diode -id_w 0.2} message
    string match {L 0.595 um falls in the step*} $message
} -result 1

test tables-integer-1 {whole-number grid values and lookups interpolate as reals, not by integer division} -body {
    digits [sample vgs -l 1 -vds 0.1 -gm_id 25] [sample id_w -l 3 -vds 0.1 -vgs 1]
} -result [list 0.625 [format %.6g [expr {exp(log(10) + log(3) / log(4) * (log(2.5) - log(10)))}]]]

# Pick the peak
puts "tables: peak gm/ID and Largest"

test tables-peak-1 {L 1 um, gm/ID 20 then 30: the second, larger value wins with its V_GS 0.5 V} -body {
    digits {*}[::pauta::tables::peak sample tt 27 gm_id -w 1 -l 1 -vds 0.1 -dir $tables]
} -result {30 0.5}

test tables-peak-2 {L 4 um, gm/ID 32 then 20: the first, larger value wins with its V_GS 0} -body {
    digits {*}[::pauta::tables::peak sample tt 27 gm_id -w 1 -l 4 -vds 0.1 -dir $tables]
} -result {32 0}

test tables-peak-3 {L 2 um: the peak of the interpolated curve, 26 at V_GS 0} -body {
    digits {*}[::pauta::tables::peak sample tt 27 gm_id -w 1 -l 2 -vds 0.1 -dir $tables]
} -result {26 0}

test tables-largest-1 {Largest picks the larger of two unequal values in both orders, with its key} -body {
    list [::pauta::tables::Largest {1.5 2.5} {low high}] [::pauta::tables::Largest {2.5 1.5} {low high}]
} -result {{2.5 high} {2.5 low}}

test tables-largest-2 {Largest compares numbers, not text, and gives a tie to the first} -body {
    list [::pauta::tables::Largest {9 10} {a b}] [::pauta::tables::Largest {-3 -1} {a b}] \
        [::pauta::tables::Largest {2 2} {a b}]
} -result {{10 b} {-1 b} {2 a}}

# Read bad tables
puts "tables: bad tables"

test tables-bad-missing {a missing table file fails and is named} -body {
    sample vgs -l 1 -vds 0.1 -id_w 1 -dir [file join $scratch nosuch]
} -returnCodes error -result "table [file join $scratch nosuch sample w1 tt_27.csv] is missing; build it with pauta tables"

test tables-bad-garbled {a garbled line fails with its line number} -body {
    ::pauta::tables::read [file join $tables garbled w1 tt_27.csv]
} -returnCodes error -match glob -result {*garbled/w1/tt_27.csv: line 8 is garbled ('2x8' is not a number): 1,0.5,0.5,*}

test tables-bad-nocolumn {a missing column fails and is named} -body {
    ::pauta::tables::read [file join $tables nocolumn w1 tt_27.csv]
} -returnCodes error -match glob -result {*nocolumn/w1/tt_27.csv has no column cgg_w_ff_per_um}

test tables-bad-truncated {a table without its end line fails as truncated} -body {
    ::pauta::tables::read [file join $tables truncated w1 tt_27.csv]
} -returnCodes error -match glob -result {*truncated/w1/tt_27.csv is truncated: its last line is not '# end: N rows'}

test tables-bad-miscount {an end line that counts more rows than the table holds fails} -body {
    ::pauta::tables::read [file join $tables miscount w1 tt_27.csv]
} -returnCodes error -match glob -result {*miscount/w1/tt_27.csv *holds 18 rows where its last line counts 19}

test tables-bad-hole {a grid with one L and V_DS pair missing fails and names the pair} -body {
    ::pauta::tables::read [file join $tables hole w1 tt_27.csv]
} -returnCodes error -match glob -result {*hole/w1/tt_27.csv: no rows at L 4 um, V_DS 0.5 V}

test tables-bad-lookup {a lookup in a bad table fails the same way} -body {
    ::pauta::tables::lookup hole tt 27 vgs -w 1 -l 1 -vds 0.1 -id_w 1 -dir $tables
} -returnCodes error -match glob -result {*hole/w1/tt_27.csv: no rows at L 4 um, V_DS 0.5 V}

# Keep tables apart by unit width
puts "tables: unit widths"

test tables-widths-1 {pfet_01v8_lvt has widths 1 and 4 um and every width that design/pauta_cmp.tcl draws for it} -body {
    set channel [open [file join $root design pauta_cmp.tcl]]
    set drawn {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*device\s+\S+\s+pfet_01v8_lvt\s.*\s-w\s+(\S+)} $line -> width]} {
            lappend drawn $width
        }
    }
    close $channel
    set held [dict get [::pauta::tables::widths] pfet_01v8_lvt]
    set missing {}
    foreach width [lsort -real -unique [list 1 4 {*}$drawn]] {
        if {[lsearch -exact -real $held $width] < 0} {
            lappend missing $width
        }
    }
    list [expr {[llength $drawn] > 0}] $missing
} -result {1 {}}

test tables-widths-2 {a lookup at W 3 um, where no table was built, fails and names the widths held} -body {
    set held [join [dict get [::pauta::tables::widths] pfet_01v8_lvt] {, }]
    set code [catch {::pauta::tables::lookup pfet_01v8_lvt tt 27 id_w -w 3 -l 2 -vds 0.4 -vgs 0.3625} message]
    list $code [string match "no table of pfet_01v8_lvt at W 3 um in *; it holds W $held um,*" $message]
} -result {1 1}

test tables-widths-3 {a table filed under w1 that states W 2 um fails a lookup at -w 1} -body {
    ::pauta::tables::lookup wrongwidth tt 27 id_w -w 1 -l 1 -vds 0.1 -vgs 0.5 -dir $tables
} -returnCodes error -match glob -result {table *wrongwidth/w1/tt_27.csv holds W 2 um, not the W 1 um asked for}

test tables-widths-4 {a table without a W note fails} -body {
    ::pauta::tables::lookup nowidth tt 27 id_w -w 1 -l 1 -vds 0.1 -vgs 0.5 -dir $tables
} -returnCodes error -match glob -result {table *nowidth/w1/tt_27.csv does not state its unit width in a line '# W N um, ...'}

test tables-bins-1 {the committed pfet_01v8_lvt tables give over 25 % less I_D/W at W 4 um than at W 1 um, at L 2 um, V_SD 0.4 V, V_SG 0.3625 V} -body {
    set bias {tt 27 id_w -l 2 -vds 0.4 -vgs 0.3625}
    set unit [::pauta::tables::lookup pfet_01v8_lvt {*}$bias -w 1]
    set wide [::pauta::tables::lookup pfet_01v8_lvt {*}$bias -w 4]
    puts [format "tables: pfet_01v8_lvt I_D/W %.2f nA/um at W 1 um, %.2f nA/um at W 4 um" [expr {$unit * 1e3}] [expr {$wide * 1e3}]]
    expr {$wide < 0.75 * $unit}
} -result 1

# Interpolate between table temperatures
puts "tables: temperature, on the hand-made pair in [file join $temps warm w1]"

test tables-temp-1 {at 56 C, midway between 27 and 85 C, I_D/W is the geometric mean and V_GS and gm/ID the arithmetic mean} -body {
    digits [warm 56 id_w -l 1 -vds 0.1 -vgs 0.5] [warm 56 vgs -l 1 -vds 0.1 -id_w 1] \
        [warm 56 gm_id -l 1 -vds 0.1 -vgs 0.5]
} -result [digits [expr {sqrt(10)}] 0.375 14]

test tables-temp-2 {at 27 and 85 C a lookup gives exactly the stored values} -body {
    digits [warm 27 id_w -l 1 -vds 0.1 -vgs 0.5] [warm 85 id_w -l 1 -vds 0.1 -vgs 0.5] \
        [warm 27 gm_id -l 1 -vds 0.1 -vgs 1] [warm 85 gm_id -l 1 -vds 0.1 -vgs 1]
} -result {1 10 8 4}

test tables-temp-3 {-21 C and 86 C fail and name the span of the tables} -body {
    lmap temp {-21 86} {
        catch {warm $temp id_w -l 1 -vds 0.1 -vgs 0.5} message
        set message
    }
} -result {{temperature -21 C is outside the tables (-20 C to 85 C)} {temperature 86 C is outside the tables (-20 C to 85 C)}}

test tables-temp-4 {a process without tables fails} -body {
    ::pauta::tables::lookup warm sf 56 id_w -w 1 -l 1 -vds 0.1 -vgs 0.5 -dir $temps
} -returnCodes error -result {no tables at process 'sf'; they are built at tt, ss, ff}

test tables-temp-passive-1 {passive figures at 56 C are the means of the 27 and 85 C tables} -body {
    digits {*}[dict values [::pauta::tables::passive tt 56 -dir $temps]]
} -result {7300 -210 6500 2.1 0.16}

test tables-temp-passive-2 {passive figures at 27 and 85 C are exactly the stored ones} -body {
    list [digits {*}[dict values [::pauta::tables::passive tt 27 -dir $temps]]] \
        [digits {*}[dict values [::pauta::tables::passive tt 85 -dir $temps]]]
} -result {{7000 -200 7000 2 0.15} {7600 -220 6000 2.2 0.17}}

test tables-temp-passive-3 {passive figures at -21 C and 86 C fail and name the span of the tables} -body {
    lmap temp {-21 86} {
        catch {::pauta::tables::passive tt $temp -dir $temps} message
        set message
    }
} -result {{temperature -21 C is outside the tables (-20 C to 85 C)} {temperature 86 C is outside the tables (-20 C to 85 C)}}

test tables-temp-passive-4 {passive figures at a process without tables fail} -body {
    ::pauta::tables::passive sf 56 -dir $temps
} -returnCodes error -result {no tables at process 'sf'; they are built at tt, ss, ff}

# Prefer a table at the exact temperature
puts "tables: a built 56 C table in $exact against the committed tables"

test tables-exact-1 {the pfet W 4 um diode at L 2 um and 37.5 nA/um: V_SG from the 56 C table, which has no 27 or 85 C neighbours, is within 2 mV of the interpolated one} -body {
    set diode {pfet_01v8_lvt tt 56 vgs -w 4 -l 2 -diode -id_w 0.0375}
    set built [::pauta::tables::lookup {*}$diode -dir $exact]
    set interpolated [::pauta::tables::lookup {*}$diode]
    puts [format "tables: V_SG at 56 C %.2f mV from the 56 C table, %.2f mV interpolated from 27 and 85 C" \
        [expr {$built * 1e3}] [expr {$interpolated * 1e3}]]
    expr {abs($built - $interpolated) < 2e-3}
} -result 1

# Refuse another kit
puts "tables: wrong kit"

test tables-kit-1 {a lookup for another kit fails} -body {
    sample vgs -l 1 -vds 0.1 -id_w 1 -kit nokit
} -returnCodes error -result {no tables for kit 'nokit'; tables are built for sky130 only}

test tables-kit-2 {pauta tables -kit nokit exits non-zero and writes nothing} -body {
    set target [file join $scratch nokit]
    lassign [pauta tables -dir $target -kit nokit nfet_01v8_lvt/w1/tt_27] status output message
    list $status [string match "pauta: *kit 'nokit'*" $message] [file exists $target]
} -result {1 1 0}

# Parse table names
puts "tables: table names"

test tables-name-1 {a name with an unknown device fails} -body {
    ::pauta::tables::ParseName nmos_01v8/w1/tt_27
} -returnCodes error -match glob -result {table name 'nmos_01v8/w1/tt_27': device 'nmos_01v8' is not one of: *}

test tables-name-2 {a name with a process that has no tables fails} -body {
    ::pauta::tables::ParseName nfet_01v8_lvt/w1/sf_27
} -returnCodes error -result {table name 'nfet_01v8_lvt/w1/sf_27': process 'sf' is not one of: tt ss ff}

test tables-name-3 {a name without a temperature fails} -body {
    ::pauta::tables::ParseName nfet_01v8_lvt/w1/tt
} -returnCodes error -match glob -result {table name 'nfet_01v8_lvt/w1/tt' is not DEVICE/wW/PROCESS_TEMP or passives/PROCESS_TEMP*}

test tables-name-4 {good names split into device, process, temperature and width} -body {
    list [::pauta::tables::ParseName nfet_01v8_lvt/w0p42/ss_m20] [::pauta::tables::ParseName pfet_01v8_lvt/w4/tt_27] \
        [::pauta::tables::ParseName passives/ff_85]
} -result {{nfet_01v8_lvt ss -20 0.42} {pfet_01v8_lvt tt 27 4} {passives ff 85 {}}}

test tables-name-5 {a temperature with a leading zero is refused, not read in octal} -body {
    list [catch {::pauta::tables::ParseName nfet_01v8_lvt/w1/tt_m020} message] $message \
        [catch {::pauta::tables::CornerName tt 027} message] $message
} -result {1 {table name 'nfet_01v8_lvt/w1/tt_m020' is not DEVICE/wW/PROCESS_TEMP or passives/PROCESS_TEMP (such as nfet_01v8_lvt/w0p42/ss_m20)} 1 {temperature '027' is not a plain number}}

test tables-name-6 {a device name without a width folder fails, and so does a passive name with one} -body {
    lmap name {nfet_01v8_lvt/tt_27 passives/w1/tt_27} {
        catch {::pauta::tables::ParseName $name} message
        set message
    }
} -result {{table name 'nfet_01v8_lvt/tt_27' is not DEVICE/wW/PROCESS_TEMP or passives/PROCESS_TEMP (such as nfet_01v8_lvt/w0p42/ss_m20)} {table name 'passives/w1/tt_27' is not DEVICE/wW/PROCESS_TEMP or passives/PROCESS_TEMP (such as nfet_01v8_lvt/w0p42/ss_m20)}}

# Fail builds on a stand-in
puts "tables: builds with an ngspice stand-in"

test tables-build-1 {ngspice exiting non-zero fails the build and leaves nothing in the target folder} -body {
    lassign [standinBuild nfet_01v8_lvt/w1/tt_27 "stand-in run\n" 3] code message files
    list $code [string match "*exited with status 3*" $message] $files
} -result {1 1 nfet_01v8_lvt}

test tables-build-2 {ngspice exiting 0 without sweep output fails the build and leaves nothing} -body {
    lassign [standinBuild nfet_01v8_lvt/w1/tt_27 "stand-in run\n" 0] code message files
    list $code [string match "sweep output *fixed.txt is missing" $message] $files
} -result {1 1 nfet_01v8_lvt}

test tables-build-3 {a passive build without printed figures fails and leaves nothing} -body {
    lassign [standinBuild passives/tt_27 "stand-in run\n" 0] code message files
    list $code [string match "*figures not printed*" $message] $files
} -result {1 1 passives}

test tables-kitmodel-1 {the kit's own body model card of res_xhigh_po is found, with its tc1 and tc2} -body {
    set card [::pauta::tables::KitBodyModel]
    list [regexp {tc1 = } $card] [regexp {tc2 = } $card] [regexp {tnom = 25} $card]
} -result {1 1 1}

test tables-kitmodel-2 {a kit without its resistor model file fails, rather than leaving the factor out} -body {
    set saved $env(PDK_ROOT)
    set fake [file join $scratch fakekit]
    file mkdir [file join $fake sky130A libs.tech combined]
    close [open [file join $fake sky130A libs.tech combined sky130.lib.spice] w]
    set env(PDK_ROOT) $fake
    try {
        catch {::pauta::tables::KitBodyModel} message
    } finally {
        set env(PDK_ROOT) $saved
    }
    string match "the kit's resistor models * are missing" $message
} -result 1

# Compare in percent
puts "tables: tablecheck compare"

test tables-compare-1 {reference 100, limit 1 %: 100.99 and 99.01 pass, 101.01 and 98.99 fail} -body {
    lmap value {100.99 99.01 101.01 98.99} {lindex [::pauta::tablecheck::compare $value 100 1] 1}
} -result {1 1 0 0}

test tables-compare-2 {the error is signed percent, and exactly on the limit passes} -body {
    list [::pauta::tablecheck::compare 101 100 1] [::pauta::tablecheck::compare 99 100 1] \
        [::pauta::tablecheck::compare -101 -100 1]
} -result {{1.0 1} {-1.0 1} {-1.0 1}}

test tables-compare-3 {a garbled value fails} -body {
    ::pauta::tablecheck::compare 1.2.3 100 1
} -returnCodes error -result {table check: value '1.2.3' is not a number}

test tables-compare-4 {NaN as value or reference fails} -body {
    lmap pair {{NaN 100} {nan 100} {100 NaN}} {
        catch {::pauta::tablecheck::compare {*}$pair 1} message
        set message
    }
} -result {{table check: value 'NaN' is not a number} {table check: value 'nan' is not a number} {table check: reference 'NaN' is not a number}}

test tables-compare-5 {a zero reference fails} -body {
    ::pauta::tablecheck::compare 1 0 1
} -returnCodes error -result {table check: a reference of 0 gives no relative error}

# Check peak gm/ID against the slope
puts "tables: peak gm/ID against the subthreshold slope"

test tables-slope-1 {the committed nfet_01v8_lvt table passes the peak gm/ID check} -body {
    dict get [lindex [::pauta::tablecheck::PeakSlope $::pauta::tables::folder] 0] pass
} -result 1

test tables-slope-2 {a gm/ID column halved by a planted factor of 2 fails the peak gm/ID check} -body {
    set folder [file join $scratch halved]
    file mkdir [file join $folder nfet_01v8_lvt w1]
    set channel [open [file join $::pauta::tables::folder nfet_01v8_lvt w1 tt_27.csv]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set halved [lmap line $lines {
        if {[string match "#*" $line] || [string match "l_um,*" $line]} {
            set line
        } else {
            set fields [split $line ,]
            lset fields 4 [expr {[lindex $fields 4] / 2.0}]
            join $fields ,
        }
    }]
    set channel [open [file join $folder nfet_01v8_lvt w1 tt_27.csv] w]
    puts $channel [join $halved \n]
    close $channel
    set record [lindex [::pauta::tablecheck::PeakSlope $folder] 0]
    list [dict get $record pass] [expr {[dict get $record error] < -40}]
} -result {0 1}

# Run the full table check
puts "tables: tablecheck run against ngspice on the committed tables"

test tables-check-1 {every record of the table check on the committed tables passes} -body {
    set records [::pauta::tablecheck::run -run [file join $scratch tablecheck]]
    set failed {}
    foreach record $records {
        if {![dict get $record pass]} {
            lappend failed "[dict get $record name]: [format %.2f [dict get $record error]] %"
        }
    }
    list [expr {[llength $records] > 0}] $failed
} -result {1 {}}

# Read the committed tables
puts "tables: committed tables"

test tables-names-1 {every table name has a committed table that reads, and each device table states the W of its folder} -body {
    set bad {}
    foreach name [::pauta::tables::names] {
        lassign [::pauta::tables::ParseName $name] device process temp width
        if {$device eq "passives"} {
            if {[catch {::pauta::tables::passive $process $temp} message]} {
                lappend bad "$name: $message"
            }
            continue
        }
        set path [::pauta::tables::Path $::pauta::tables::folder $device $process $temp $width]
        if {[catch {dict get [::pauta::tables::read $path] width} stated]} {
            lappend bad "$name: $stated"
        } elseif {$stated != $width} {
            lappend bad "$name: states W $stated um"
        }
    }
    list [expr {[llength [::pauta::tables::names]] > 0}] $bad
} -result {1 {}}

test tables-corners-1 {every point of every spec row of the limits files has tables at its process and temperature, at every width} -body {
    set folders {}
    dict for {device list} [::pauta::tables::widths] {
        foreach width $list {
            lappend folders $device $width
        }
    }
    lappend folders passives {}
    set missing {}
    set count 0
    foreach file {pauta_osc.limits.toml pauta_ls.limits.toml} {
        set path [file join $root signoff $file]
        foreach spec [dict get [::pauta::corners::readToml $path] spec] {
            set row [dict get $spec name]
            foreach point [::pauta::corners::points $path $row] {
                incr count
                set process [dict get $point process]
                set temp [dict get $point temp]
                foreach {device width} $folders {
                    set label [expr {$width eq "" ? $device : "$device W $width um"}]
                    if {[catch {::pauta::tables::Path $::pauta::tables::folder $device $process $temp $width} table]
                            || ![file isfile $table]} {
                        lappend missing "$file $row: $label at $process, $temp C"
                    }
                }
            }
        }
    }
    list [expr {$count > 0}] [lsort -unique $missing]
} -result {1 {}}

file delete -force $scratch
cleanupTests

# Corner list tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib pauta corners.tcl]
set root [file dirname $here]
set oscillator [file join $root signoff pauta_osc.limits.toml]
set shifter [file join $root signoff pauta_ls.limits.toml]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-corners-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc writeFile {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set goodCorner "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.0\ntemp = 27\n"

# Locked limits files
puts "corners: limits files in [file join $root signoff]"
test corners-read-1 {the oscillator corners are the five of the limits file} -body {
    ::pauta::corners::read $oscillator
} -result {{name tt process tt vdd 1.0 temp 27} {name ss process ss vdd 1.0 temp 27} {name ff process ff vdd 1.0 temp 27} {name ss_rc_high process ss vdd 1.0 temp 27 res high cap high} {name ff_rc_low process ff vdd 1.0 temp 27 res low cap low}}

test corners-read-2 {the level shifter corners carry VDDH} -body {
    ::pauta::corners::read $shifter
} -result {{name tt process tt vdd 1.0 temp 27 params {vddh 1.8}} {name ss process ss vdd 1.0 temp 27 params {vddh 1.8}} {name ff process ff vdd 1.0 temp 27 params {vddh 1.8}}}

test corners-read-digits {floats keep their digits as written} -body {
    ::pauta::corners::read [writeFile digits.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.90\ntemp = 1_000.0\nparams = {vddh = 18e-1}\n"]
} -result {{name tt process tt vdd 0.90 temp 1000.0 params {vddh 18e-1}}}

# Bad corner lists
puts "corners: bad limits files in $scratch"
foreach {name text message} {
    none            "kind = \"analog\"\n"                                   {no [[corner]] entries}
    no-temp         "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.0\n"  {corner tt has no temp}
    no-name         "\[\[corner\]\]\nprocess = \"tt\"\nvdd = 1.0\ntemp = 27\n"  {corner 1 has no name}
    process         "\[\[corner\]\]\nname = \"xx\"\nprocess = \"xx\"\nvdd = 1.0\ntemp = 27\n"  {corner xx: process 'xx' is not one of: tt ss ff sf fs}
    vdd-text        "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"1.0 V\"\ntemp = 27\n"  {corner tt: vdd '1.0 V' is not a number}
    res             "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.0\ntemp = 27\nres = \"mid\"\n"  {corner tt: res 'mid' is not one of: high low}
    unknown-key     "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.0\ntemp = 27\nvoltage = 1\n"  {corner tt has an unknown key 'voltage'}
    params          "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.0\ntemp = 27\nparams = {vddh = \"high\"}\n"  {corner tt: parameter vddh 'high' is not a number}
} {
    test corners-bad-$name "a bad corner list fails: $name" -body {
        ::pauta::corners::read [writeFile $name.toml $text]
    } -returnCodes error -result "[file join $scratch $name.toml]: $message"
}

test corners-bad-twice {a corner listed twice fails} -body {
    ::pauta::corners::read [writeFile twice.toml $goodCorner$goodCorner]
} -returnCodes error -result "[file join $scratch twice.toml]: corner tt is listed twice"

test corners-bad-missing {a missing limits file fails} -body {
    ::pauta::corners::read [file join $scratch nosuch.toml]
} -returnCodes error -result "[file join $scratch nosuch.toml]: TOML file is missing or unreadable"

test corners-bad-garbled {a garbled limits file fails with its line} -body {
    ::pauta::corners::read [writeFile garbled.toml "$goodCorner\ntemp 85\n"]
} -returnCodes error -result "[file join $scratch garbled.toml]:7: Expected '=' after a key in a key/value pair"

test corners-bad-later-value {a bad value in an array over several lines fails at its own line} -body {
    ::pauta::corners::read [writeFile later.toml "temps = \[\n    -20,\n    27,\n    hot,\n\]\n$goodCorner"]
} -returnCodes error -result "[file join $scratch later.toml]:4: Invalid value"

test corners-bad-date {a TOML date fails, as JSON cannot hold it} -body {
    ::pauta::corners::read [writeFile date.toml "$goodCorner\nmade = 2024-05-01\n"]
} -returnCodes error -result "[file join $scratch date.toml]: corner\[1\].made = 2024-05-01 is a TOML date, which JSON cannot hold"

test corners-bad-empty {an empty limits file has no corners} -body {
    ::pauta::corners::read [writeFile empty.toml ""]
} -returnCodes error -result "[file join $scratch empty.toml]: no \[\[corner\]\] entries"

# Reader failures outside the file
puts "corners: reader failures"
test corners-bad-python {a missing python3 fails and says so} -setup {
    set saved $::pauta::corners::python
    set ::pauta::corners::python [file join $scratch python3]
} -body {
    ::pauta::corners::read [writeFile nopython.toml $goodCorner]
} -cleanup {
    set ::pauta::corners::python $saved
} -returnCodes error -result "[file join $scratch nopython.toml]: reading TOML needs python3 (3.11 or later), but '[file join $scratch python3]' could not be run: no such file or directory"

test corners-bad-output {reader output that is not JSON fails} -setup {
    set saved $::pauta::corners::python
    set ::pauta::corners::python {sh -c {echo hello} sh}
} -body {
    ::pauta::corners::read [writeFile output.toml $goodCorner]
} -cleanup {
    set ::pauta::corners::python $saved
} -returnCodes error -result "[file join $scratch output.toml]: 'sh -c {echo hello} sh' printed something other than a JSON object: hello"

# Points a row spans
puts "corners: points of spec rows"
test corners-points-1 {the frequency row spans 27 points, temperature slowest} -body {
    set points [::pauta::corners::points $oscillator freq]
    list [llength $points] [lindex $points 0] [lindex $points 1] [lindex $points 3] [lindex $points end]
} -result {27 {corner tt process tt temp -20 vdd 0.9} {corner tt process tt temp -20 vdd 1.0} {corner tt process tt temp 27 vdd 0.9} {corner ff process ff temp 85 vdd 1.1}}

test corners-points-2 {the supply row keeps each corner's own VDD} -body {
    lsort -unique [lmap point [::pauta::corners::points $oscillator supply] {dict get $point vdd}]
} -result 1.0

test corners-points-3 {a row without at runs at each named corner once} -body {
    ::pauta::corners::points $oscillator lockedge_m010_low
} -result {{corner tt process tt temp 27 vdd 1.0} {corner ss process ss temp 27 vdd 1.0} {corner ff process ff temp 27 vdd 1.0}}

test corners-points-4 {a row that names no corners spans every corner} -body {
    lmap point [::pauta::corners::points $oscillator area] {dict get $point corner}
} -result {tt ss ff ss_rc_high ff_rc_low}

test corners-points-5 {passive corners carry their resistor and capacitor ends} -body {
    set points [::pauta::corners::points $oscillator freq_rc_corners]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {8 {corner ss_rc_high process ss temp -20 vdd 0.9 res high cap high} {corner ff_rc_low process ff temp 85 vdd 1.1 res low cap low}}

test corners-points-6 {level shifter rows vary VDDH as a corner parameter} -body {
    set points [::pauta::corners::points $shifter dcd]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {24 {corner tt process tt temp -20 vdd 0.9 vddh 1.62} {corner ff process ff temp 85 vdd 1.1 vddh 1.98}}

test corners-points-7 {an unknown row fails} -body {
    ::pauta::corners::points $oscillator nosuch
} -returnCodes error -result "$oscillator: no \[\[spec\]\] row named 'nosuch'"

test corners-points-8 {a row that names an unlisted corner fails} -body {
    ::pauta::corners::points [writeFile unlisted.toml "$goodCorner\[\[spec\]\]\nname = \"freq\"\ncorners = \[\"tt\", \"sf\"\]\n"] freq
} -returnCodes error -result "[file join $scratch unlisted.toml]: row 'freq' names corner 'sf', which is not listed"

test corners-points-9 {an at key that is no corner setting fails} -body {
    ::pauta::corners::points [writeFile atkey.toml "$goodCorner\[\[spec\]\]\nname = \"freq\"\nat = {vddh = \[1.62\]}\n"] freq
} -returnCodes error -result "[file join $scratch atkey.toml]: row 'freq': at vddh is not temp, vdd or a parameter of corner tt"

test corners-points-10 {an at value that is not a number fails} -body {
    ::pauta::corners::points [writeFile atvalue.toml "$goodCorner\[\[spec\]\]\nname = \"freq\"\nat = {temp = \[\"hot\"\]}\n"] freq
} -returnCodes error -result "[file join $scratch atvalue.toml]: row 'freq': at temp value 'hot' is not a number"

file delete -force $scratch
cleanupTests

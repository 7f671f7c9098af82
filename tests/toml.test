# TOML reader tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib pauta toml.tcl]
set root [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-toml-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc writeFile {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Values
test toml-value-1 {strings, numbers and booleans} -body {
    ::pauta::toml::parse {
name = "tt"   # trailing comment
literal = 'C:\path'
escaped = "a\tb \"q\" \u00e9"
integer = -20
float = 0.9
exponent = 1e-3
grouped = 10_000
flag = true
off = false
}
} -result [list name tt literal {C:\path} escaped "a\tb \"q\" \u00e9" integer -20 float 0.9 \
    exponent 1e-3 grouped 10000 flag true off false]

test toml-value-2 {arrays, nested arrays and arrays over several lines} -body {
    ::pauta::toml::parse {
temps = [-20, 27, 85]
nested = [[1, 2], ["a"]]
long = [
    0.9,   # low
    1.1,
]
empty = []
}
} -result {temps {-20 27 85} nested {{1 2} a} long {0.9 1.1} empty {}}

test toml-value-3 {inline tables} -body {
    ::pauta::toml::parse {at = {temp = [-20, 85], vdd = [0.9, 1.1], deep = {x = "y"}}
none = {}}
} -result {at {temp {-20 85} vdd {0.9 1.1} deep {x y}} none {}}

test toml-value-4 {tables and arrays of tables} -body {
    ::pauta::toml::parse {
kind = "analog"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[limits.freq]
max = 1.3
[limits]
min = 0
}
} -result {kind analog corner {{name tt} {name ss}} limits {freq {max 1.3} min 0}}

test toml-value-5 {the oscillator limits file reads whole} -body {
    set document [::pauta::toml::read [file join $root signoff pauta_osc.limits.toml]]
    list [dict get $document kind] [llength [dict get $document corner]] [llength [dict get $document spec]] \
        [dict get [lindex [dict get $document spec] 0] at]
} -result {analog 5 17 {temp {-20 27 85} vdd {0.9 1.0 1.1}}}

# Garbled input
foreach {name text message} {
    no-equals       "a 1"                       {<text>:1: expected '=', found '1'}
    no-value        "a ="                       {<text>:1: a value is missing}
    no-key          "= 1"                       {<text>:1: '= 1' is not a key}
    two-numbers     "a = 1 2"                   {<text>:1: unexpected '2' after the value}
    bad-number      "a = 1.2.3"                 {<text>:1: '1.2.3' is not a value this reader understands (string, number, boolean, array or inline table)}
    trailing-dot    "a = 1."                    {<text>:1: '1.' is not a value this reader understands (string, number, boolean, array or inline table)}
    nan             "a = nan"                   {<text>:1: 'nan' is not a value this reader understands (string, number, boolean, array or inline table)}
    bare-word       "a = tt"                    {<text>:1: 'tt' is not a value this reader understands (string, number, boolean, array or inline table)}
    array-comma     "a = \[1 2\]"               {<text>:1: expected ',' or ']' in array, found '2]'}
    inline-comma    "a = {x = 1 y = 2}"         "<text>:1: expected ',' or '\}' in inline table, found 'y = 2\}'"
    bad-escape      "a = \"x\\qy\""             {<text>:1: unknown escape '\q' in string}
    header          "\[\[corner\]\nname = 1"    {<text>:1: expected ']' before the end of the line}
    dotted-key      "a.b = 1"                   {<text>:1: expected '=', found '.b = 1'}
    second-line     "a = 1\nb = \[1,,\]"        {<text>:2: ',]' is not a value}
} {
    test toml-garbled-$name "garbled input fails: $name" -body {
        ::pauta::toml::parse $text
    } -returnCodes error -result $message
}

# Truncated input
foreach {name text message} {
    string          "a = \"tt"                  {<text>:1: unterminated string}
    string-at-end   "a = \""                    {<text>:1: unterminated string}
    array           "a = \[1, 2"                {<text>:1: unterminated array}
    array-lines     "a = \[\n  1,\n  2,\n"      {<text>:1: unterminated array}
    inline-table    "a = \{x = 1"              {<text>:1: unterminated inline table}
    inline-value    "a = \{x = "               {<text>:1: a value is missing}
    header          "\[\[corner"                {<text>:1: expected ']' before the end of the line}
} {
    test toml-truncated-$name "truncated input fails: $name" -body {
        ::pauta::toml::parse $text
    } -returnCodes error -result $message
}

test toml-truncated-file {the limits file cut inside a row fails with its line} -body {
    set channel [open [file join $root signoff pauta_osc.limits.toml]]
    set text [read $channel]
    close $channel
    set cut [string first "at = \{temp = \[-20, 27" $text]
    set path [writeFile cut.toml [string range $text 0 [expr {$cut + 19}]]]
    set line [llength [split [string range $text 0 $cut] \n]]
    catch {::pauta::toml::read $path} message
    expr {$message eq "$path:$line: unterminated array"}
} -result 1

# Duplicates and missing files
test toml-duplicate-1 {a key defined twice fails with the second line} -body {
    ::pauta::toml::parse "a = 1\nb = 2\na = 3" limits.toml
} -returnCodes error -result {limits.toml:3: key 'a' is defined twice}

test toml-duplicate-2 {a key defined twice in one array element fails} -body {
    ::pauta::toml::parse "\[\[corner\]\]\nname = 1\n\[\[corner\]\]\nname = 2\nname = 3"
} -returnCodes error -result {<text>:5: key 'corner[2].name' is defined twice}

test toml-duplicate-3 {a key defined twice in an inline table fails} -body {
    ::pauta::toml::parse "a = {x = 1, x = 2}"
} -returnCodes error -result {<text>:1: key 'x' is defined twice in an inline table}

test toml-duplicate-4 {a table that reopens a key fails} -body {
    ::pauta::toml::parse "a = 1\n\[a\]"
} -returnCodes error -result {<text>:2: table 'a' is defined twice}

test toml-duplicate-5 {a table defined twice fails} -body {
    ::pauta::toml::parse "\[a\]\nx = 1\n\[a\]"
} -returnCodes error -result {<text>:3: table 'a' is defined twice}

test toml-duplicate-6 {an array of tables that reuses a table name fails} -body {
    ::pauta::toml::parse "\[a\]\n\[\[a\]\]"
} -returnCodes error -result {<text>:2: 'a' is already defined as something other than an array of tables}

test toml-missing-file {a missing file fails} -body {
    ::pauta::toml::read [file join $scratch nosuch.toml]
} -returnCodes error -result "[file join $scratch nosuch.toml]: TOML file is missing or unreadable"

file delete -force $scratch
cleanupTests

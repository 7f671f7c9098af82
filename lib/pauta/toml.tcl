# TOML subset reader

namespace eval ::pauta::toml {}

# Read a TOML file into a nested dict
proc ::pauta::toml::read {path} {
    if {![file readable $path]} {
        error "$path: TOML file is missing or unreadable"
    }
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Parse TOML text; tables become dicts and arrays of tables lists of dicts
proc ::pauta::toml::parse {text {source "<text>"}} {
    set parser [dict create text $text position 0 line 1 source $source]

    # Track the kind of every path so that a header cannot reopen a key
    set document [dict create]
    set kinds [dict create]
    set current {}

    while 1 {
        SkipBlank parser
        if {[AtEnd $parser]} {
            break
        }
        set line [dict get $parser line]
        if {[Peek $parser] eq "\["} {
            set current [Header parser document kinds]
        } else {
            set key [Key parser]
            SkipSpace parser
            Expect parser "="
            SkipSpace parser
            set value [Value parser]
            set path [concat $current [list $key]]
            if {[dict exists $kinds $path]} {
                Fail $parser "key '[Describe $path]' is defined twice" $line
            }
            dict set kinds $path value
            set document [Assign $document $current $key $value]
        }
        EndOfLine parser
    }
    return $document
}

# Table headers [name] and [[name]]
proc ::pauta::toml::Header {parserName documentName kindsName} {
    upvar 1 $parserName parser $documentName document $kindsName kinds
    set line [dict get $parser line]
    Advance parser
    set array 0
    if {[Peek $parser] eq "\["} {
        Advance parser
        set array 1
    }
    SkipSpace parser
    set path [list [Key parser]]
    SkipSpace parser
    while {[Peek $parser] eq "."} {
        Advance parser
        SkipSpace parser
        lappend path [Key parser]
        SkipSpace parser
    }
    Expect parser "\]"
    if {$array} {
        Expect parser "\]"
    }

    # Parents must be plain tables
    for {set depth 1} {$depth < [llength $path]} {incr depth} {
        set parent [lrange $path 0 $depth-1]
        if {![dict exists $kinds $parent]} {
            dict set kinds $parent implicit
            dict set document {*}$parent [dict create]
        } elseif {[dict get $kinds $parent] ni {table implicit}} {
            Fail $parser "'[join $parent .]' is not a table, so '[join $path .]' cannot be nested in it" $line
        }
    }

    set name [join $path .]
    if {$array} {
        if {[dict exists $kinds $path] && [dict get $kinds $path] ne "array"} {
            Fail $parser "'$name' is already defined as something other than an array of tables" $line
        }
        dict set kinds $path array
        set tables {}
        if {[dict exists $document {*}$path]} {
            set tables [dict get $document {*}$path]
        }
        lappend tables [dict create]
        dict set document {*}$path $tables
        return [list {*}$path #[expr {[llength $tables] - 1}]]
    }
    if {[dict exists $kinds $path] && [dict get $kinds $path] ne "implicit"} {
        Fail $parser "table '$name' is defined twice" $line
    }
    if {![dict exists $kinds $path]} {
        dict set document {*}$path [dict create]
    }
    dict set kinds $path table
    return $path
}

# Store a value under the current table, which may be an element of an array of tables
proc ::pauta::toml::Assign {document current key value} {
    set index [lsearch -glob $current #*]
    if {$index < 0} {
        dict set document {*}$current $key $value
        return $document
    }
    set arrayPath [lrange $current 0 $index-1]
    set element [string range [lindex $current $index] 1 end]
    set tables [dict get $document {*}$arrayPath]
    set table [lindex $tables $element]
    dict set table {*}[lrange $current $index+1 end] $key $value
    lset tables $element $table
    dict set document {*}$arrayPath $tables
    return $document
}

# Keys: bare or quoted
proc ::pauta::toml::Key {parserName} {
    upvar 1 $parserName parser
    set character [Peek $parser]
    if {$character eq "\"" || $character eq "'"} {
        return [String parser]
    }
    if {![regexp {^[A-Za-z0-9_-]+} [Rest $parser] key]} {
        if {$character in {"" "\n" "\r"}} {
            Fail $parser "a key is missing"
        }
        Fail $parser "'[Snippet $parser]' is not a key"
    }
    dict incr parser position [string length $key]
    return $key
}

# Values: strings, numbers, booleans, arrays and inline tables
proc ::pauta::toml::Value {parserName} {
    upvar 1 $parserName parser
    set character [Peek $parser]
    switch -- $character {
        "\"" - "'" {
            return [String parser]
        }
        "\[" {
            return [Array parser]
        }
        "\{" {
            return [InlineTable parser]
        }
        "" - "\n" - "\r" - "#" {
            Fail $parser "a value is missing"
        }
    }
    set word ""
    regexp {^[^\s,\]\}#]+} [Rest $parser] word
    if {$word eq ""} {
        Fail $parser "'[Snippet $parser]' is not a value"
    }
    if {$word in {true false}} {
        dict incr parser position [string length $word]
        return $word
    }
    set digits {[0-9](?:_?[0-9])*}
    set number "^\[+-\]?(?:0|\[1-9\](?:_?\[0-9\])*)(?:\\.${digits})?(?:\[eE\]\[+-\]?${digits})?\$"
    if {[regexp $number $word]} {
        dict incr parser position [string length $word]
        return [string map {_ {}} $word]
    }
    Fail $parser "'$word' is not a value this reader understands (string, number, boolean, array or inline table)"
}

# Basic and literal strings on one line
proc ::pauta::toml::String {parserName} {
    upvar 1 $parserName parser
    set line [dict get $parser line]
    set quote [Peek $parser]
    set text [dict get $parser text]
    set position [expr {[dict get $parser position] + 1}]
    if {[string range $text $position $position+1] eq "$quote$quote"} {
        Fail $parser "multi-line strings are not supported"
    }
    set value ""
    while 1 {
        set character [string index $text $position]
        if {$character eq "" || $character eq "\n"} {
            Fail $parser "unterminated string" $line
        }
        incr position
        if {$character eq $quote} {
            break
        }
        if {$character eq "\\" && $quote eq "\""} {
            set escape [string index $text $position]
            incr position
            switch -- $escape {
                b {append value \b}
                t {append value \t}
                n {append value \n}
                f {append value \f}
                r {append value \r}
                "\"" {append value "\""}
                "\\" {append value "\\"}
                u - U {
                    set length [expr {$escape eq "u" ? 4 : 8}]
                    set hex [string range $text $position [expr {$position + $length - 1}]]
                    if {![regexp "^\[0-9A-Fa-f\]{$length}\$" $hex]} {
                        Fail $parser "bad unicode escape in string" $line
                    }
                    append value [format %c [scan $hex %x]]
                    incr position $length
                }
                default {
                    Fail $parser "unknown escape '\\$escape' in string" $line
                }
            }
            continue
        }
        append value $character
    }
    dict set parser position $position
    return $value
}

# Arrays, which may span lines
proc ::pauta::toml::Array {parserName} {
    upvar 1 $parserName parser
    set line [dict get $parser line]
    Advance parser
    set values {}
    while 1 {
        SkipBlank parser
        if {[AtEnd $parser]} {
            Fail $parser "unterminated array" $line
        }
        if {[Peek $parser] eq "\]"} {
            Advance parser
            return $values
        }
        lappend values [Value parser]
        SkipBlank parser
        if {[AtEnd $parser]} {
            Fail $parser "unterminated array" $line
        }
        switch -- [Peek $parser] {
            "," {
                Advance parser
            }
            "\]" {
            }
            default {
                Fail $parser "expected ',' or '\]' in array, found '[Snippet $parser]'"
            }
        }
    }
}

# Inline tables, on one line
proc ::pauta::toml::InlineTable {parserName} {
    upvar 1 $parserName parser
    set line [dict get $parser line]
    Advance parser
    set table [dict create]
    SkipSpace parser
    if {[Peek $parser] eq "\}"} {
        Advance parser
        return $table
    }
    while 1 {
        SkipSpace parser
        if {[Peek $parser] in {"" "\n" "\r"}} {
            Fail $parser "unterminated inline table" $line
        }
        set key [Key parser]
        SkipSpace parser
        Expect parser "="
        SkipSpace parser
        set value [Value parser]
        if {[dict exists $table $key]} {
            Fail $parser "key '$key' is defined twice in an inline table" $line
        }
        dict set table $key $value
        SkipSpace parser
        switch -- [Peek $parser] {
            "," {
                Advance parser
            }
            "\}" {
                Advance parser
                return $table
            }
            "" - "\n" - "\r" {
                Fail $parser "unterminated inline table" $line
            }
            default {
                Fail $parser "expected ',' or '\}' in inline table, found '[Snippet $parser]'"
            }
        }
    }
}

# Scanner helpers
proc ::pauta::toml::Rest {parser} {
    set text [dict get $parser text]
    set end [string first "\n" $text [dict get $parser position]]
    if {$end < 0} {
        set end [string length $text]
    }
    return [string range $text [dict get $parser position] $end-1]
}

proc ::pauta::toml::Peek {parser} {
    return [string index [dict get $parser text] [dict get $parser position]]
}

proc ::pauta::toml::AtEnd {parser} {
    return [expr {[dict get $parser position] >= [string length [dict get $parser text]]}]
}

proc ::pauta::toml::Advance {parserName} {
    upvar 1 $parserName parser
    if {[Peek $parser] eq "\n"} {
        dict incr parser line
    }
    dict incr parser position
}

proc ::pauta::toml::Expect {parserName character} {
    upvar 1 $parserName parser
    if {[Peek $parser] ne $character} {
        set found [Snippet $parser]
        if {$found eq ""} {
            Fail $parser "expected '$character' before the end of the line"
        }
        Fail $parser "expected '$character', found '$found'"
    }
    Advance parser
}

proc ::pauta::toml::SkipSpace {parserName} {
    upvar 1 $parserName parser
    while {[Peek $parser] in {" " "\t"}} {
        Advance parser
    }
}

# Skip spaces, newlines and comments
proc ::pauta::toml::SkipBlank {parserName} {
    upvar 1 $parserName parser
    while 1 {
        set character [Peek $parser]
        if {$character in {" " "\t" "\n" "\r"}} {
            Advance parser
        } elseif {$character eq "#"} {
            SkipComment parser
        } else {
            return
        }
    }
}

proc ::pauta::toml::SkipComment {parserName} {
    upvar 1 $parserName parser
    while {![AtEnd $parser] && [Peek $parser] ne "\n"} {
        Advance parser
    }
}

# Only a comment may follow a value or header on its line
proc ::pauta::toml::EndOfLine {parserName} {
    upvar 1 $parserName parser
    SkipSpace parser
    if {[Peek $parser] eq "#"} {
        SkipComment parser
    }
    if {[Peek $parser] eq "\r"} {
        Advance parser
    }
    if {![AtEnd $parser] && [Peek $parser] ne "\n"} {
        Fail $parser "unexpected '[Snippet $parser]' after the value"
    }
}

# Name a key path for messages, counting array elements from 1
proc ::pauta::toml::Describe {path} {
    set words {}
    foreach word $path {
        if {[regexp {^#([0-9]+)$} $word -> index]} {
            set word \[[expr {$index + 1}]\]
            lset words end "[lindex $words end]$word"
        } else {
            lappend words $word
        }
    }
    return [join $words .]
}

proc ::pauta::toml::Snippet {parser} {
    return [string trimright [string range [Rest $parser] 0 19]]
}

proc ::pauta::toml::Fail {parser message {line ""}} {
    if {$line eq ""} {
        set line [dict get $parser line]
    }
    return -code error -errorcode {PAUTA TOML} "[dict get $parser source]:$line: $message"
}

# Layout tests: channel

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Return a channel net with its span, stub counts and weight
proc channelNet {lo hi {n 1} {p 1} {weight 1}} {
    dict create lo $lo hi $hi weight $weight sensitive [expr {$weight > 0.3}] n $n p $p xs [dict create n {} p {}]
}

# Rows
puts "layout channel: rows"
test layout-channel-legal {tracks on one row may stand exactly the spacing apart, not one unit less} -body {
    set nets [dict create a [channelNet 0 100] b [channelNet 160 300] c [channelNet 159 300]]
    list [::pauta::layout::ChannelLegal $nets {} {{a b} c}] [::pauta::layout::ChannelLegal $nets {} {{a c} b}]
} -result {1 0}

test layout-channel-order {a net whose stubs meet another's must sit below it} -body {
    set nets [dict create a [channelNet 0 100] b [channelNet 500 600]]
    list [::pauta::layout::ChannelLegal $nets {{a b}} {b a}] [::pauta::layout::ChannelLegal $nets {{a b}} {a b}] \
        [lsearch [::pauta::layout::channel $nets {{b a}} {} 0] *a*]
} -result {0 1 1}

test layout-channel-loop {stubs that block each other both ways fail} -body {
    ::pauta::layout::channel [dict create a [channelNet 0 100] b [channelNet 0 100]] {{a b} {b a}} {} 0
} -returnCodes error -result {the channel cannot route a, b: their stubs block each other}

test layout-channel-apart {two long sensitive tracks are not put on neighbouring rows} -body {
    set nets [dict create a [channelNet 0 4000 1 0] b [channelNet 0 4000 1 0] q [channelNet 0 4000 1 0 0.3]]
    set rows [::pauta::layout::channel $nets {} {} 0]
    expr {abs([lsearch $rows *a*] - [lsearch $rows *b*]) > 1}
} -result 1

test layout-pack-1 {spans that do not overlap share a row} -body {
    ::pauta::layout::packRows [dict create a {lo 0 hi 100} b {lo 160 hi 300} c {lo 50 hi 200}]
} -result {{a b} c}

# Capacitance estimate
puts "layout channel: capacitance estimate"
test layout-estimate-neighbours {tracks one row apart couple equally, whichever comes first} -body {
    set nets [dict create a [channelNet 0 2000 0 0] b [channelNet 1000 3000 0 0]]
    lassign [::pauta::layout::ChannelEstimate $nets {a b} {} 0] capacitance first
    lassign [::pauta::layout::ChannelEstimate $nets {b a} {} 0] -> second
    list [format %.3f [dict get $first {a b}]] [format %.3f [dict get $second {a b}]]
} -result {0.520 0.520}

test layout-estimate-shield {a track between two others shields part of their coupling} -body {
    set nets [dict create a [channelNet 0 2000 0 0] b [channelNet 0 2000 0 0] q [channelNet 0 1000 0 0 0.3]]
    set open [dict get [lindex [::pauta::layout::ChannelEstimate $nets {a {} b} {} 0] 1] {a b}]
    set shielded [dict get [lindex [::pauta::layout::ChannelEstimate $nets {a q b} {} 0] 1] {a b}]
    list [format %.3f $open] [format %.3f $shielded]
} -result {0.540 0.351}

file delete -force $scratch
cleanupTests

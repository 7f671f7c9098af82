# Decision check of the comparator inside the oscillator

namespace eval ::pauta::decision {
    variable temps {-20 27 85}
    variable supplies {0.9 1.0 1.1}

    # Push that every decision must bear, how far the search looks, and the width of the
    # bracket that the bisection leaves around the push where the decision gives way
    variable required 3.0
    variable reach 8.0
    variable resolution 0.05

    # Mismatch slopes of the kit, sigma of V_th times sqrt(W L) in V um
    variable slopes [file join sky130A libs.tech combined continuous models_global.spice]
}
namespace eval ::pauta::cli {
    variable summaries
    dict set summaries decision "push the comparator's decision against the kit's mismatch with vc at 0 V and at V_g: pauta decision ?-process P -netlist PATH?"
}

# The kit's threshold mismatch slope of one device model, in V um
proc ::pauta::decision::slope {model} {
    global env
    variable slopes
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's mismatch model cannot be read"
    }
    set path [file join $env(PDK_ROOT) $slopes]
    set text [::pauta::files::read $path "the kit's mismatch parameters $path are missing"]
    if {![regexp -line "^\\+?\\s*sw_mm_vth0_sky130_fd_pr__${model}\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value] || $value <= 0} {
        error "$path gives no threshold mismatch slope for $model"
    }
    return $value
}

# The lines of one subcircuit, continuations joined, without its .subckt and .ends lines
proc ::pauta::decision::subcircuit {text name} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "the netlist has no subcircuit $name"
    }
    set stop [lsearch -start [expr {$start + 1}] -regexp $lines {(?i)^\.(ends|subckt)\M}]
    if {$stop < 0 || ![regexp -nocase {^\.ends\M} [lindex $lines $stop]]} {
        error "subcircuit $name has no .ends"
    }
    return [list [lindex $lines $start] [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]]]
}

# The devices of a subcircuit body as name -> dict of instances, model, w, l and gate,
# where the units NAME_1, NAME_2 ... of one device share a name
proc ::pauta::decision::devices {body} {
    set devices [dict create]
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] < 8} {
            error "device line '$line' has too few fields"
        }
        set instance [string range [lindex $fields 0] 1 end]
        regsub {_[0-9]+$} $instance {} name
        set model [lindex $fields 5]
        set sizes [dict create]
        foreach field [lrange $fields 6 end] {
            if {[regexp {^([a-z]+)=(.+)$} $field -> key value]} {
                dict set sizes $key $value
            }
        }
        foreach key {w l} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                error "device line '$line' has no number for $key"
            }
        }
        if {![regexp {^sky130_fd_pr__(.+)$} $model -> kind]} {
            error "device $instance is not a kit transistor ($model)"
        }
        if {[dict exists $devices $name]} {
            set device [dict get $devices $name]
            if {[dict get $device model] ne $kind || [dict get $device w] != [dict get $sizes w]
                    || [dict get $device l] != [dict get $sizes l] || [dict get $device gate] ne [lindex $fields 2]} {
                error "the units of device $name differ"
            }
            dict lappend device instances $instance
        } else {
            set device [dict create instances [list $instance] model $kind w [dict get $sizes w] \
                l [dict get $sizes l] gate [lindex $fields 2]]
        }
        dict set devices $name $device
    }
    return $devices
}

# Sigma of the threshold difference of a pair, in V, from the kit's slope at the drawn W, L and units
proc ::pauta::decision::pairSigma {devices first second} {
    set variance 0.0
    foreach name [list $first $second] {
        if {![dict exists $devices $name]} {
            error "pair $first $second: the netlist has no device $name"
        }
        set device [dict get $devices $name]
        set area [expr {[dict get $device w] * [dict get $device l] * [llength [dict get $device instances]]}]
        set variance [expr {$variance + [slope [dict get $device model]] ** 2 / $area}]
    }
    return [expr {sqrt($variance)}]
}

# The comparator's check copy: a push source in series with the gate of each pair's second
# device, every gate on the output held by the global node chk_hold, the decision node tied to
# chk_mid while chk_sel is high, and the output copied onto chk_out. A device that is second
# in several pairs gets their sources in series.
proc ::pauta::decision::checkCopy {header body devices pairs node output} {
    set seconds [dict create]
    set lines [list "* check copy of [lindex $header 1], written by pauta decision" $header]
    foreach pair $pairs index [Indices $pairs] {
        dict lappend seconds [lindex $pair 1] $index
    }
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $fields 0]]} {
            lappend lines $line
            continue
        }
        regsub {_[0-9]+$} [string range [lindex $fields 0] 1 end] {} name
        if {[lindex $fields 2] eq $output} {
            lset fields 2 chk_hold
        }
        if {[dict exists $seconds $name]} {
            lset fields 2 push[lindex [dict get $seconds $name] end]
        }
        lappend lines [join $fields]
    }
    foreach pair $pairs index [Indices $pairs] {
        lassign $pair first second
        set gate [dict get $devices $second gate]
        if {$gate eq $output} {
            set gate chk_hold
        }
        set chain [dict get $seconds $second]
        set place [lsearch $chain $index]
        if {$place > 0} {
            set gate push[lindex $chain $place-1]
        }
        set sigma [pairSigma $devices $first $second]
        lappend lines [format "bpush%d push%d %s v = %.6g*v(chk_k)*v(chk_s%d)" $index $index $gate $sigma $index]
    }
    lappend lines "sdecide $node chk_mid chk_sel 0 decide_switch" \
        ".model decide_switch sw vt=0.5 vh=0 ron=1 roff=1e15" \
        "edecided chk_out 0 $output 0 1" ".ends"
    return [join $lines \n]\n
}

proc ::pauta::decision::Indices {list} {
    set indices {}
    for {set index 1} {$index <= [llength $list]} {incr index} {
        lappend indices $index
    }
    return $indices
}

# The top cell's body at the top level of the deck, its ports on the deck's nets
proc ::pauta::decision::flatten {header body nets} {
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    if {[llength $ports] != [llength $nets]} {
        error "[lindex $header 1] has ports $ports, not [llength $nets]"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set lines {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string match {[*.]*} [lindex $fields 0]]} {
            continue
        }
        set mapped [list [lindex $fields 0]]
        foreach field [lrange $fields 1 end] {
            lappend mapped [expr {[dict exists $map $field] ? [dict get $map $field] : $field}]
        }
        lappend lines [join $mapped]
    }
    return $lines
}

# The ngspice control lines for one corner: at each temperature, supply and end, the sign of
# each push against the decision, then a bisection of the pushes with the decision node held at
# VDD/2 and one with it free, each point echoed to the log
proc ::pauta::decision::control {pairs temps supplies} {
    set lines {.control}
    foreach temp $temps {
        lappend lines "option temp=$temp"
        foreach vdd $supplies {
            lappend lines "alter vsup dc = $vdd" "alter vmid dc = [expr {$vdd / 2.0}]"
            foreach end {low high} top {0 1} hold [list $vdd 0] sign {-1 1} {
                set name [PointName $temp $vdd $end]
                lappend lines "* $name" "alter vend dc = $top" "alter vhold dc = $hold" \
                    "alter vsel dc = 1" "alter vk dc = 1"
                foreach index [Indices $pairs] {
                    lappend lines "alter vs$index dc = 0"
                }
                lappend lines op "let drive = $sign*i(vmid)" {set base = "$&drive"}
                foreach index [Indices $pairs] {
                    lappend lines "alter vs$index dc = 1" op "let drive = $sign*i(vmid)" \
                        "alter vs$index dc = 0" {if drive > $base} "set sign$index = -1" else "set sign$index = 1" end
                }
                foreach index [Indices $pairs] {
                    lappend lines "alter vs$index dc = \$sign$index"
                    lappend lines "echo \"sign $name $index \$sign$index\""
                }
                set level [format "v(chk_out)/%s" $vdd]
                set right [expr {$end eq "low" ? "0.5-$level" : "$level-0.5"}]
                lappend lines {*}[Bisection "$name held" "$sign*i(vmid)"] "alter vsel dc = 0" \
                    {*}[Bisection "$name free" $right] "destroy all"
            }
        }
    }
    lappend lines .endc
    return $lines
}

# Control lines that find where VALUE, an expression that is positive while the decision is
# right, turns with the push vk. The required push is evaluated first and splits the range, so
# that a value which turns back between two steps cannot hide a failure there. Each point is
# echoed as "eval LABEL PUSH VALUE"
proc ::pauta::decision::Bisection {label value} {
    variable required
    variable reach
    set below [Steps $required]
    set above [Steps [expr {$reach - $required}]]
    set lines [Probe $label $required $value]
    lappend lines "if value > 0" "set lo = $required" "set hi = $reach" {*}[Probe $label $reach $value] \
        "if value > 0" "set steps = 0" else "set steps = $above" end \
        else "set lo = 0" "set hi = $required" {*}[Probe $label 0 $value] \
        "if value > 0" "set steps = $below" else "set steps = 0" end end
    lappend lines {repeat $steps} {let mid = ($lo + $hi) / 2} {set mid = "$&mid"} \
        {*}[Probe $label {$mid} $value] "if value > 0" {set lo = "$mid"} else {set hi = "$mid"} end end
    return $lines
}

# Halvings of a bracket of WIDTH sigma until it is no wider than the resolution
proc ::pauta::decision::Steps {width} {
    variable resolution
    if {$width <= $resolution} {
        return 0
    }
    return [expr {int(ceil(log($width / $resolution) / log(2.0) - 1e-9))}]
}

proc ::pauta::decision::Probe {label push value} {
    return [list "alter vk dc = $push" op "let value = $value" "echo \"eval $label $push \$&value\""]
}

proc ::pauta::decision::PointName {temp vdd end} {
    return [format "t%s_v%s_%s" [string map {- m} $temp] [string map {. p} $vdd] $end]
}

# The whole check deck for one corner: HEADER lines give the models and corner
proc ::pauta::decision::deck {headerLines netlist design options} {
    lassign [subcircuit $netlist [dict get $options -cmp]] cmpHeader cmpBody
    lassign [subcircuit $netlist [dict get $options -top]] topHeader topBody
    set pairs [dict get $design pairs]
    lassign [dict get $design decision] node output
    set devices [devices $cmpBody]

    # Name a pair's missing device before the copy is written
    foreach pair $pairs {
        pairSigma $devices {*}$pair
    }
    foreach net [list $node $output] {
        if {![regexp "(^|\\s)${net}(\\s|\$)" [join [list $cmpHeader {*}$cmpBody] \n]]} {
            error "subcircuit [dict get $options -cmp] has no net $net"
        }
    }

    # Sources of the check, then the top cell flattened with its input held by bvc
    set globals [list chk_k chk_hold chk_mid chk_sel chk_end chk_out]
    set sources [list "vsup vdd 0 1.0" "vmid chk_mid 0 0.5" "vhold chk_hold 0 0" "vsel chk_sel 0 1" "vend chk_end 0 0" "vk chk_k 0 0"]
    foreach index [Indices $pairs] {
        lappend globals chk_s$index
        lappend sources "vs$index chk_s$index 0 0"
    }
    set input [dict get $options -input]
    set level [dict get $options -level]
    lappend sources "bvc $input 0 v = v($level)*v(chk_end)"
    set top [flatten $topHeader $topBody [list vdd 0 $input decision_out]]
    if {![regexp "(^|\\s)${level}(\\s|\$)" [join $top \n]]} {
        error "the top cell [dict get $options -top] has no net $level"
    }

    set others [RemoveSubcircuit [RemoveSubcircuit $netlist [dict get $options -cmp]] [dict get $options -top]]
    set lines [list "* pauta decision check" {*}$headerLines ".global [join $globals]" $others \
        [checkCopy $cmpHeader $cmpBody $devices $pairs $node $output] {*}$sources {*}$top \
        {*}[control $pairs [dict get $options -temps] [dict get $options -supplies]] .end]
    return [join $lines \n]\n
}

# The netlist text without one subcircuit
proc ::pauta::decision::RemoveSubcircuit {text name} {
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        } elseif {!$inside} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# The first push, in sigma, at which the values reach zero or below, interpolated between the
# two pushes around it; the last push when they never do. The pushes must rise
proc ::pauta::decision::crossing {pushes values} {
    if {[llength $pushes] < 2 || [llength $pushes] != [llength $values]} {
        error "a search needs at least two pushes and one value each"
    }
    set previous ""
    foreach push $pushes value $values {
        if {$value <= 0} {
            if {$previous eq ""} {
                return $push
            }
            lassign $previous lastPush lastValue
            return [expr {$lastPush + ($push - $lastPush) * double($lastValue) / ($lastValue - $value)}]
        }
        set previous [list $push $value]
    }
    return [lindex $pushes end]
}

# The points that the check echoed, as "POINT MODE" -> list of {push value}
proc ::pauta::decision::ReadPoints {log} {
    set text [::pauta::files::read $log "the check wrote no log $log"]
    set points [dict create]
    foreach line [split $text \n] {
        if {![regexp {^eval\M} $line]} {
            continue
        }
        if {![regexp {^eval (\S+) (held|free) (\S+) (\S+)\s*$} $line -> point mode push value]
                || ![::pauta::spice::IsNumber $push] || ![::pauta::spice::IsNumber $value]} {
            error "$log: line '$line' is not a point, a mode, a push and a value"
        }
        dict lappend points "$point $mode" [list $push $value]
    }
    return $points
}

# Where one search's decision gives way, in sigma. Its points, taken in order of push, hold the
# bracket that the bisection closed, and the required push must be among them
proc ::pauta::decision::SearchMargin {points key} {
    variable required
    if {![dict exists $points $key]} {
        error "the check echoed no points for $key"
    }
    set sorted [lsort -real -index 0 [dict get $points $key]]
    set pushes [lmap point $sorted {lindex $point 0}]
    set values [lmap point $sorted {lindex $point 1}]
    if {[llength [lsort -real -unique $pushes]] != [llength $pushes]} {
        error "the check echoed one push twice for $key"
    }
    if {[lsearch -real $pushes $required] < 0} {
        error "the check did not evaluate $key at the required $required sigma"
    }
    return [crossing $pushes $values]
}

# Margin of one end, in sigma: the smaller of where the held node's drive turns and where
# the free output crosses half the supply on the wrong side
proc ::pauta::decision::EndMargin {points name} {
    return [expr {min([SearchMargin $points "$name held"], [SearchMargin $points "$name free"])}]
}

# Run the check for one corner and return a list of {temp vdd end margin}
proc ::pauta::decision::run {headerLines netlist designPath folder options} {
    set design [::pauta::design::load $designPath]
    if {[llength [dict get $design pairs]] == 0 || [llength [dict get $design decision]] != 2} {
        error "$designPath names no pairs or no decision node and output"
    }
    set log [::pauta::spice::RunInFolder $folder decision [deck $headerLines $netlist $design $options] \
        "the decision check's ngspice run"]
    set points [ReadPoints $log]
    set results {}
    foreach temp [dict get $options -temps] {
        foreach vdd [dict get $options -supplies] {
            foreach end {low high} {
                set name [PointName $temp $vdd $end]
                lappend results [list $temp $vdd $end [EndMargin $points $name]]
            }
        }
    }
    return $results
}

# The result with the least margin; the first of equal ones
proc ::pauta::decision::worst {results} {
    if {[llength $results] == 0} {
        error "the decision check gave no results"
    }
    set worst [lindex $results 0]
    foreach result $results {
        if {[llength $result] != 4 || ![string is double -strict [lindex $result 3]]} {
            error "decision result '$result' is not a temperature, supply, end and margin"
        }
        if {[lindex $result 3] < [lindex $worst 3]} {
            set worst $result
        }
    }
    return $worst
}

# pauta decision ?-design PATH? ?-netlist PATH? ?-process P? ?-folder DIR?
proc ::pauta::cli::decision {args} {
    variable ::pauta::decision::required
    set usage "pauta decision ?-design PATH? ?-netlist PATH? ?-process P? ?-folder DIR? ?-cmp CELL? ?-top CELL? ?-input NET? ?-level NET? ?-temps LIST? ?-supplies LIST?"
    set options [dict create -design design/pauta_cmp.tcl -netlist "" -process "" -folder "" -cmp pauta_cmp \
        -top pauta_osc -input vc -level g -temps $::pauta::decision::temps -supplies $::pauta::decision::supplies]
    if {[llength $args] % 2} {
        error "usage: $usage"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option; usage: $usage"
        }
        dict set options $option $value
    }
    foreach option {-temps -supplies} {
        set values [dict get $options $option]
        if {[llength $values] == 0} {
            error "$option needs a list of numbers, not '$values'"
        }
        foreach value $values {
            if {![::pauta::spice::IsNumber $value]} {
                error "$option needs a list of numbers, not '$values'"
            }
        }
    }

    # Under signoff the corner, netlist and folder come from its command bench
    set process [dict get $options -process]
    set bench [::pauta::spice::CommandBench $process [dict get $options -netlist] [dict get $options -folder] decision]
    set corner [dict get $bench corner]
    set netlistPath [dict get $bench netlist]
    set netlist [::pauta::files::read $netlistPath "netlist $netlistPath is missing or unreadable"]

    set results [::pauta::decision::run [dict get $bench header] $netlist [dict get $options -design] \
        [dict get $bench folder] $options]
    foreach result $results {
        lassign $result temp vdd end margin
        puts [format "decision %s %s C %s V, vc at the %s end: %.2f sigma" $corner $temp $vdd $end $margin]
    }
    lassign [::pauta::decision::worst $results] temp vdd end margin
    puts [format "margin_sigma = %.4g" $margin]

    # Outside signoff the check fails by itself; under it, the row judges the figure
    if {$process ne "" && $margin < $required} {
        error [format "%.2f sigma at %s, %s C, %s V, %s end, under the %g sigma required" \
            $margin $corner $temp $vdd $end $required]
    }
}

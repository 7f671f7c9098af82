# Layout tests: nets and routes

source [file join [file dirname [file normalize [info script]]] layout_helpers.tcl]

# Routes
puts "layout nets: routes"
test layout-routes-1 {an inverter routes in and out through the channel and ties nothing} -body {
    set routes [::pauta::layout::routes [loadText inverter $inverter]]
    list [dict get $routes rings] [dict get $routes nets in] [dict get $routes nets out tie] \
        [dict get $routes nets vss]
} -result {{n vss p vdd} {n {{mn g}} p {{mp g}} tie {}} {} {n {} p {} tie {}}}

test layout-routes-2 {a gate on a rail is tied to that rail's ring} -body {
    set design [designOf {vdd vss out} {
        mn nfet_01v8_lvt {out vdd vss vss}
        mp pfet_01v8_lvt {out vss vdd vdd}
    }]
    set routes [::pauta::layout::routes $design]
    list [dict get $routes nets vdd] [dict get $routes nets vss tie]
} -result {{n {{mn g}} p {} tie p} n}

test layout-routes-unknown {a model without a generator fails and names the device} -body {
    ::pauta::layout::routes [designOf {vdd vss a} {m1 nfet_nokit {a a vss vss} m2 nfet_01v8_lvt {a a vss vss}}]
} -returnCodes error -match glob -result {device m1: model nfet_nokit has no layout generator (supported: *)}

test layout-routes-float {a net with one terminal fails} -body {
    ::pauta::layout::routes [loadText float "cell f {vdd vss in}\ndevice m1 nfet_01v8_lvt {x in vss vss} -w 1 -l 0.5\ndevice m2 pfet_01v8_lvt {vss in vdd vdd} -w 1 -l 0.5\n"]
} -returnCodes error -result {net x reaches only m1.d, so it would float}

test layout-routes-port {a port with one terminal is kept} -body {
    dict get [::pauta::layout::routes [loadText port $inverter]] nets out n
} -result {{mn d}}

test layout-routes-bulk {two nfet bulks cannot share one p-tap ring} -body {
    ::pauta::layout::routes [designOf {vdd vss a} {m1 nfet_01v8_lvt {a a vss vss} m2 nfet_01v8_lvt {a a vss a}}]
} -returnCodes error -result {the nfets sit on one p-tap ring, so they need one bulk net, not vss, a}

test layout-routes-same-bulk {nfets and pfets on one bulk net fail} -body {
    ::pauta::layout::routes [designOf {vdd vss a} {m1 nfet_01v8_lvt {a a vss vss} m2 pfet_01v8_lvt {a a vdd vss}}]
} -returnCodes error -result {nfet and pfet bulks are both vss}

# Net classes
puts "layout nets: net classes"
test layout-nets-quiet {rails, the bias input and the input pair's tail are quiet; the hysteresis source is not} -body {
    set design [loadText pair $pairText]
    set routes [::pauta::layout::routes $design]
    ::pauta::layout::quietNets $design $routes [::pauta::layout::pairs $design $routes]
} -result {ibias tail vdd vss}

test layout-nets-driven {an inverter output is driven; a diode node is not} -body {
    set design [loadText pair $pairText]
    ::pauta::layout::drivenNets $design [::pauta::layout::routes $design]
} -result {out outb}

file delete -force $scratch
cleanupTests

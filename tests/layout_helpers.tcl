# Layout test helpers

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root lib pauta files.tcl]
source [file join $root lib pauta design.tcl]
source [file join $root lib pauta layout.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pauta-layout-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Write a text file in the scratch folder and return its path
proc writeText {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Load a design given as text
proc loadText {name text} {
    ::pauta::design::load [writeText $name.tcl $text]
}

# Build a design dict directly, for models that the design reader refuses
proc designOf {ports devices} {
    set table [dict create]
    foreach {name model pins} $devices {
        dict set table $name [dict create model $model pins $pins units 1 w 1.0 l 0.5]
    }
    dict create name test ports $ports devices $table values {}
}

# Inverter
set inverter "cell inv {vdd vss in out}\n"
append inverter "device mn nfet_01v8_lvt {out in vss vss} -w 1 -l 0.5\n"
append inverter "device mp pfet_01v8_lvt {out in vdd vdd} -w 1 -l 0.5\n"

# Comparator core with pairs, a tail beyond its row and logic nets
set pairText "cell pair {vdd vss inp inn ibias out}\n"
append pairText "device mbias pfet_01v8_lvt {ibias ibias vdd vdd} -w 1 -l 2\n"
append pairText "device mtail pfet_01v8_lvt {tail ibias vdd vdd} -w 1 -l 2\n"
append pairText "device min1 pfet_01v8_lvt {a inp tail vdd} -w 4 -l 0.35\n"
append pairText "device min2 pfet_01v8_lvt {b inn tail vdd} -w 4 -l 0.35\n"
append pairText "device mla nfet_01v8_lvt {a a vss vss} -w 0.5 -l 0.35\n"
append pairText "device mlb nfet_01v8_lvt {b b vss vss} -w 0.5 -l 0.35\n"
append pairText "device msa pfet_01v8_lvt {a out hys vdd} -w 0.42 -l 0.35\n"
append pairText "device msb pfet_01v8_lvt {b outb hys vdd} -w 0.42 -l 0.35\n"
append pairText "device mhys pfet_01v8_lvt {hys ibias vdd vdd} -w 1 -l 2\n"
append pairText "device mon nfet_01v8_lvt {out b vss vss} -w 0.42 -l 0.35\n"
append pairText "device mop pfet_01v8_lvt {out b vdd vdd} -w 0.42 -l 0.35\n"
append pairText "device mbn nfet_01v8_lvt {outb out vss vss} -w 0.42 -l 0.35\n"
append pairText "device mbp pfet_01v8_lvt {outb out vdd vdd} -w 0.42 -l 0.35\n"

# Unit test runner

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here [file tail $name]}]
}
if {[llength $files] == 0} {
    puts "no test files found in $here"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set started [clock milliseconds]
foreach file $files {
    set name [file tail $file]
    set start [clock milliseconds]

    # Run each file in its own tclsh, so one file cannot disturb another
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Count a skip as a failure, and a file without a summary as one failure
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $output -> total good skipped bad]
            && $total > 0} {
        set filePassed $good
        set fileFailed [expr {$bad + $skipped}]
        set note ""
        if {$skipped} {
            set note ", $skipped skipped (counted as failed)"
        }
    } else {
        set filePassed 0
        set fileFailed 1
        set note ", no test summary (the file did not finish)"
    }
    incr passed $filePassed
    incr failed $fileFailed
    puts "$name: $filePassed passed, $fileFailed failed$note ($seconds s)"
    if {$fileFailed} {
        foreach line [split $output \n] {
            if {![regexp {^\S+:\s+Total\s} $line]} {
                puts "    $line"
            }
        }
    }
    flush stdout
}

puts "time: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

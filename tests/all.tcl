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

# Listed misses: cases that fail today and stay in, one name and its reason a line
set misses [dict create]
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> test reason]} {
            puts "tests/misses: line '$line' is not a test name and a reason"
            puts "0 passed, 1 failed"
            exit 1
        }
        dict set misses $test $reason
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set found [dict create]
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
    # A failure of a listed miss counts apart; a listed miss that passes is a failure, so the
    # list cannot keep a case that is mended
    set channel [open $file]
    set source [read $channel]
    close $channel
    foreach test [dict keys $misses] {
        if {![regexp -line "^test [string map {. \\.} $test]\\s" $source]} {
            continue
        }
        dict set found $test $name
        if {[regexp -line "^==== [string map {. \\.} $test] .*FAILED\$" $output]} {
            puts "$name: $test fails, a listed miss: [dict get $misses $test]"
            incr missed
            incr fileFailed -1
        } else {
            puts "$name: $test is a listed miss but passes; take it off tests/misses"
            incr fileFailed
            incr filePassed -1
        }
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
if {[llength $argv] == 0} {
    foreach test [dict keys $misses] {
        if {![dict exists $found $test]} {
            puts "tests/misses names $test, which no test file holds"
            incr failed
        }
    }
}
if {$missed} {
    puts "$missed listed misses failed, as tests/misses says"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# Test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Read the listed misses: tests known to fail, kept in and reported
set misses {}
set missfile [file join $here misses.txt]
if {[file exists $missfile]} {
    set fh [open $missfile r]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        lappend misses [lindex $line 0]
    }
    close $fh
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files {}
    foreach name $argv {
        lappend files [file join $here [file tail $name]]
    }
}
if {![llength $files]} {
    puts "no test files found"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set missed {}
set unexpected {}
set broken {}
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    flush stdout

    # Count the cases from tcltest's summary line
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        lappend broken $name
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped cases counted as failures"
        incr failed $skipped
        lappend broken "$name (skipped $skipped)"
    }
    incr passed $ok
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$test in $misses} {
            lappend missed $test
        } else {
            lappend unexpected $test
            incr failed
        }
    }
    set named [expr {[llength [regexp -all -inline -line {^==== (\S+) FAILED} $output]] / 2}]
    if {$named != $bad} {
        puts "$name: $bad failures reported, $named named"
        incr failed [expr {abs($bad - $named)}]
    }
}

puts ""
if {[llength $missed]} {
    puts "listed misses (known failures, see tests/misses.txt): [llength $missed]"
    foreach test $missed {
        puts "  $test"
    }
}
foreach test $misses {
    if {$test ni $missed} {
        puts "listed miss now passing or absent: $test"
    }
}
if {[llength $unexpected]} {
    puts "failed: [join $unexpected {, }]"
}
if {[llength $broken]} {
    puts "broken files: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

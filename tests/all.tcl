# Test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Stop before any file runs, counting the run as one failure
proc refuse {message} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}

# Take the core count as the table sweeps do
if {[catch {source [file join $root lib sweep.tcl]} message]} {
    refuse "cannot read lib/sweep.tcl for the core count: $message"
}

# Read the options and the files named
set jobs [::bbs::sweep::cores]
set names {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "--jobs"} {
        set jobs [lindex $argv [incr index]]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            refuse "--jobs needs a whole number of at least 1"
        }
    } elseif {[string match -* $argument]} {
        refuse "usage: tclsh tests/all.tcl \[--jobs N\] \[FILE.test ...\]"
    } else {
        lappend names $argument
    }
}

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
if {[llength $names]} {
    set files {}
    foreach name $names {
        lappend files [file join $here [file tail $name]]
    }
}
if {![llength $files]} {
    refuse "no test files found"
}

# Give every ngspice run of the tests one thread
set env(OMP_NUM_THREADS) 1

# Make a folder for each file's tcltest scratch files beside the system's temporary files.
# Files that share the project folder would see each other's scratch folders as files left behind.
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] bbs_tests_[pid]]
file delete -force $scratch
set options [expr {[info exists env(TCLTEST_OPTIONS)] ? $env(TCLTEST_OPTIONS) : ""}]

set passed 0
set failed 0
set missed {}
set unexpected {}
set broken {}
set times {}

# Count the cases of one finished file from tcltest's summary line
proc tally {name output status} {
    global passed failed missed unexpected broken misses
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        lappend broken $name
        return
    }

    # A file that fails after its summary hides what went wrong, so it counts as one failure.
    if {$status ne ""} {
        puts "$name: $status after its summary, counted as one failure"
        incr failed
        lappend broken "$name ($status)"
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped cases counted as failures"
        incr failed $skipped
        lappend broken "$name (skipped $skipped)"
    }
    incr passed $ok
    set named 0
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        incr named
        if {$test in $misses} {
            lappend missed $test
        } else {
            lappend unexpected $test
            incr failed
        }
    }
    if {$named != $bad} {
        puts "$name: $bad failures reported, $named named"
        incr failed [expr {abs($bad - $named)}]
    }
}

# Start one file as its own process
proc launch {file} {
    global output began running scratch options env
    set name [file tail $file]
    set output($file) ""
    set began($file) [clock milliseconds]
    if {![file exists $file]} {
        set output($file) "no such test file: $file"
        finish $file ""
        return
    }
    set folder [file join $scratch [file rootname $name]]
    file mkdir $folder
    set env(TCLTEST_OPTIONS) [concat $options [list -tmpdir $folder]]
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $file]
    incr running
    puts "== $name started"
    flush stdout
}

# Read what a file prints, and close it when it ends
proc collect {pipe file} {
    global output running
    append output($file) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? "exit status $code" : $message}]
    } else {
        set status ""
    }
    incr running -1
    finish $file $status
}

# Print a finished file whole, with its time, and count its cases
proc finish {file status} {
    global output began times
    set name [file tail $file]
    set seconds [expr {([clock milliseconds] - $began($file)) / 1000.0}]
    lappend times $name $seconds
    puts [string trimright $output($file)]
    puts [format "== %s %.1f s" $name $seconds]
    tally $name $output($file) $status
    flush stdout
    unset output($file)
}

# Run the files, up to jobs at once
set start [clock milliseconds]
set running 0
set queue $files
puts "tests: [llength $files] [expr {[llength $files] == 1 ? "file" : "files"}], $jobs at a time"
flush stdout
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue file]
        launch $file
    }
    if {$running} {
        vwait running
    }
}
set total [expr {([clock milliseconds] - $start) / 1000.0}]
file delete -force $scratch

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

# Show the time of every file, slowest first
puts ""
puts [format "%-24s %8s" file seconds]
foreach {name seconds} [lsort -stride 2 -index 1 -real -decreasing $times] {
    puts [format "%-24s %8.1f" $name $seconds]
}
puts [format "%-24s %8.1f" "wall time, $jobs at a time" $total]
puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

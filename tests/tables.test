# Device table parser tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib tables.tcl]
source [file join $root tests cases table_small.tcl]
set small [file join $root tests cases table_small.tsv]
set scratch [makeDirectory tables_scratch]

# Read the committed table once as lines
set fh [open $small r]
set original [split [string trimright [read $fh] \n] \n]
close $fh

# Line indices of the committed table: title, 15 keys, column line, 264 rows, end line
set firstRow 17
set endLine [expr {[llength $original] - 1}]

# Write a copy of the table after a script edits its lines in the variable lines
proc broken {name script} {
    global scratch original firstRow
    set lines $original
    eval $script
    set path [file join $scratch $name.tsv]
    set fh [open $path w]
    puts -nonewline $fh [join $lines \n]
    if {[llength $lines] && ![string match *cut* $name]} {
        puts -nonewline $fh \n
    }
    close $fh
    return $path
}

# Change one field of a data row
proc set_field {lines row column value} {
    set index [expr {$::firstRow + $row}]
    set fields [split [lindex $lines $index] \t]
    lset fields $column $value
    return [lreplace $lines $index $index [join $fields \t]]
}

# Change a header value
proc set_key {lines key value} {
    set index [lsearch -glob $lines "# $key\t*"]
    return [lreplace $lines $index $index "# $key\t$value"]
}

test tables-read {the small table reads with its header and grid} -body {
    set table [bbs::tables::read $small {device nfet_01v8_lvt corner tt kit sky130A}]
    set grid [dict get $table grid]
    list [dict get $table header device] [dict get $table header rows] [dict get $table count] \
        [dict get $grid l] [dict get $grid w] [dict get $grid vds] [llength [dict get $grid vgs]]
} -result {nfet_01v8_lvt 264 264 {0.5 2.0} {2.0 5.0} {0.1 0.3 0.6} 11}

test tables-curve {a gate sweep holds the closed-form values} -body {
    set table [bbs::tables::read $small]
    set curve [bbs::tables::curve $table 1 1 1 2]
    set row [lindex $curve 7]
    set model [::table_small::model 2 5 0.2 0.6 0.7]
    set worst 0.0
    foreach name {id gm gds gmb cgg cgs cgd cdd vth} value [lrange $row 1 end] {
        set expected [dict get $model $name]
        set worst [expr {max($worst, abs($value - $expected) / abs($expected))}]
    }
    list [llength $curve] [lindex $row 0] [expr {$worst < 1e-8}]
} -result {11 0.7 1}

test tables-spelling {grid fields spelt unlike the header still read} -body {
    set path [broken spelling {
        for {set row 0} {$row < 264} {incr row} {
            set lines [set_field $lines $row 0 [format %.2f [lindex [split [lindex $lines [expr {$firstRow + $row}]] \t] 0]]]
        }
    }]
    dict get [bbs::tables::read $path] count
} -result 264

# Missing and truncated files
test tables-missing {a missing file fails} -body {
    bbs::tables::read [file join $scratch nothere.tsv]
} -returnCodes error -match glob -result {table */nothere.tsv: no such file}

test tables-truncated {a file cut after a row, without its end line, fails} -body {
    bbs::tables::read [broken truncated {set lines [lrange $lines 0 [expr {$firstRow + 99}]]}]
} -returnCodes error -match glob -result {*truncated.tsv:118: file ends after 100 of 264 rows, it is truncated}

test tables-truncated-inside {a file cut inside a row fails} -body {
    bbs::tables::read [broken truncated_cut {
        set lines [lrange $lines 0 [expr {$firstRow + 100}]]
        lset lines end [string range [lindex $lines end] 0 30]
    }]
} -returnCodes error -match glob -result {*:118: file ends inside row 101 of 264, it is truncated}

test tables-no-end {a file without its end line fails} -body {
    bbs::tables::read [broken no_end {set lines [lrange $lines 0 end-1]}]
} -returnCodes error -match glob -result {*:282: no '# end' line, the file is truncated}

test tables-end-count {an end line with the wrong count fails} -body {
    bbs::tables::read [broken end_count {lset lines end "# end\t263"}]
} -returnCodes error -match glob -result {*:282: end line says 263 rows, the header states 264}

test tables-rows-key {a row count unlike the grid fails} -body {
    bbs::tables::read [broken rows_key {set lines [set_key $lines rows 263]}]
} -returnCodes error -match glob -result {*:16: rows is 263, the grid has 264 combinations}

test tables-extra-row {a row after the last combination fails} -body {
    bbs::tables::read [broken extra_row {set lines [linsert $lines end-1 [lindex $lines end-1]]}]
} -returnCodes error -match glob -result {*:282: more data rows than the 264 the header states}

# Garbled rows
test tables-number {a field that is not a number fails} -body {
    bbs::tables::read [broken number {set lines [set_field $lines 50 6 1.2e-O5]}]
} -returnCodes error -match glob -result {*:68: gm '1.2e-O5' is not a number}

test tables-field-missing {a row with a field missing fails} -body {
    bbs::tables::read [broken field_missing {
        set index [expr {$firstRow + 60}]
        lset lines $index [join [lrange [split [lindex $lines $index] \t] 0 end-1] \t]
    }]
} -returnCodes error -match glob -result {*:78: 13 fields, 14 expected}

test tables-empty-field {a row with an empty field fails} -body {
    bbs::tables::read [broken empty_field {set lines [set_field $lines 61 9 {}]}]
} -returnCodes error -match glob -result {*:79: cgg '' is not a number}

test tables-swapped {two rows swapped fail} -body {
    bbs::tables::read [broken swapped {
        set index [expr {$firstRow + 70}]
        set lines [lreplace $lines $index [expr {$index + 1}] [lindex $lines $index+1] [lindex $lines $index]]
    }]
} -returnCodes error -match glob -result {*:88: row at vgs = 0.5, the grid expects l 0.5, w 5, vsb 0, vds 0.1, vgs 0.4 here}

test tables-duplicated {a row given twice fails} -body {
    bbs::tables::read [broken duplicated {
        set index [expr {$firstRow + 80}]
        set lines [linsert $lines $index [lindex $lines $index]]
    }]
} -returnCodes error -match glob -result {*:99: row at vgs = 0.3, the grid expects * vgs 0.4 here}

test tables-row-missing {a row left out fails} -body {
    bbs::tables::read [broken row_missing {
        set index [expr {$firstRow + 90}]
        set lines [lreplace $lines $index $index]
    }]
} -returnCodes error -match glob -result {*:108: row at vgs = 0.3, the grid expects * vgs 0.2 here}

test tables-off-grid {a grid value the header does not hold fails} -body {
    bbs::tables::read [broken off_grid {set lines [set_field $lines 27 4 0.55]}]
} -returnCodes error -match glob -result {*:45: row at vgs = 0.55, the grid expects * vgs 0.5 here}

test tables-sign {a negative drain current fails} -body {
    bbs::tables::read [broken sign {set lines [set_field $lines 33 5 -1e-9]}]
} -returnCodes error -match glob -result {*:51: id '-1e-9' is not positive}

# Headers
test tables-device {a pfet table read as an nfet fails} -body {
    bbs::tables::read [broken device {set lines [set_key $lines device pfet_01v8_lvt]}] {device nfet_01v8_lvt}
} -returnCodes error -match glob -result {*:2: device is 'pfet_01v8_lvt', 'nfet_01v8_lvt' expected}

test tables-corner {an ss_cold table read as tt fails} -body {
    bbs::tables::read [broken corner {set lines [set_key $lines corner ss_cold]}] {device nfet_01v8_lvt corner tt}
} -returnCodes error -match glob -result {*:3: corner is 'ss_cold', 'tt' expected}

test tables-kit {a table of another kit fails} -body {
    bbs::tables::read [broken kit {set lines [set_key $lines kit nokit]}] {kit sky130A}
} -returnCodes error -match glob -result {*:7: kit is 'nokit', only sky130A tables are read}

test tables-kit-unasked {a table of another kit fails without an expected kit} -body {
    bbs::tables::read [broken kit_unasked {set lines [set_key $lines kit nokit]}]
} -returnCodes error -match glob -result {*:7: kit is 'nokit', only sky130A tables are read}

test tables-key-missing {a header without vdd fails} -body {
    bbs::tables::read [broken key_missing {set lines [lsearch -inline -all -not -glob $lines "# vdd\t*"]}]
} -returnCodes error -match glob -result {*:6: header key 'vdd' missing, 'kit' found in its place}

test tables-key-order {header keys out of order fail} -body {
    bbs::tables::read [broken key_order {set lines [lreplace $lines 4 5 [lindex $lines 5] [lindex $lines 4]]}]
} -returnCodes error -match glob -result {*:5: header key 'temp' out of order, found at line 6}

test tables-grid-order {a grid that does not ascend fails} -body {
    bbs::tables::read [broken grid_order {set lines [set_key $lines vds {0.1 0.6 0.3}]}]
} -returnCodes error -match glob -result {*:13: vds grid is not ascending at '0.3'}

test tables-columns {a wrong column line fails} -body {
    bbs::tables::read [broken columns {lset lines 16 [join {l w vsb vds vgs id gm gds gmb cgg cgd cgs cdd vth} \t]}]
} -returnCodes error -match glob -result {*:17: column line must be 'l w vsb vds vgs id gm gds gmb cgg cgs cgd cdd vth', tab separated}

# Loading from the build folder
test tables-load-missing {a table not built yet fails with the command to build it} -body {
    bbs::tables::load [file join $scratch empty] nfet_01v8_lvt ff_hot
} -returnCodes error -match glob -result {no table for nfet_01v8_lvt at corner ff_hot (*), run 'tclsh bin/bbs tables --corner ff_hot' first}

test tables-load-once {a loaded table is read once per process} -body {
    set folder [file join $scratch build tables tt]
    file mkdir $folder
    file copy -force $small [file join $folder nfet_01v8_lvt.tsv]
    set first [bbs::tables::load $scratch nfet_01v8_lvt tt]
    set second [bbs::tables::load $scratch nfet_01v8_lvt tt]
    expr {[dict get $first serial] == [dict get $second serial]}
} -result 1

test tables-load-wrong {a table under another device's name fails} -body {
    set folder [file join $scratch build tables tt]
    file copy -force $small [file join $folder pfet_01v8_lvt.tsv]
    bbs::tables::load $scratch pfet_01v8_lvt tt
} -returnCodes error -match glob -result {*device is 'nfet_01v8_lvt', 'pfet_01v8_lvt' expected}

test tables-source-again {sourcing the parser again keeps its caches} -body {
    set before [bbs::tables::load $scratch nfet_01v8_lvt tt]
    source [file join $root lib tables.tcl]
    set after [bbs::tables::load $scratch nfet_01v8_lvt tt]
    set other [bbs::tables::read $small]
    list [expr {[dict get $before serial] == [dict get $after serial]}] \
        [expr {[dict get $other serial] > [dict get $before serial]}]
} -result {1 1}

# Parsed form kept beside the table

# Load the small table into a fresh build folder, as a new process would
proc fresh_load {name {edit {}}} {
    global scratch small
    set top [file join $scratch $name]
    set folder [file join $top build tables tt]
    file delete -force $top
    file mkdir $folder
    file copy -force $small [file join $folder nfet_01v8_lvt.tsv]
    bbs::tables::load $top nfet_01v8_lvt tt
    array unset ::bbs::tables::loaded
    return $folder
}

# Rewrite a file after a script edits its bytes in the variable bytes
proc edit_bytes {path script} {
    set fh [open $path rb]
    set bytes [read $fh]
    close $fh
    eval $script
    set fh [open $path wb]
    puts -nonewline $fh $bytes
    close $fh
}

proc refusal {folder} {
    set table [file join $folder nfet_01v8_lvt.tsv]
    catch {bbs::tables::cached [file join $folder nfet_01v8_lvt.cache] [bbs::tables::fingerprint $table] \
        {device nfet_01v8_lvt corner tt kit sky130A}} message
    return $message
}

test tables-cache-written {loading a table writes its parsed form, which reads back the same rows} -body {
    set folder [fresh_load written]
    set parsed [bbs::tables::read [file join $folder nfet_01v8_lvt.tsv]]
    set cached [bbs::tables::load [file dirname [file dirname [file dirname $folder]]] nfet_01v8_lvt tt]
    puts "cache of the small table: [file size [file join $folder nfet_01v8_lvt.cache]] bytes"
    list [expr {[dict get $parsed payload] eq [dict get $cached payload]}] \
        [expr {[dict get $parsed header] eq [dict get $cached header]}] \
        [expr {[dict get $parsed grid] eq [dict get $cached grid]}] [dict get $cached count] \
        [expr {[bbs::tables::curve $parsed 1 1 1 2] eq [bbs::tables::curve $cached 1 1 1 2]}]
} -result {1 1 1 264 1}

test tables-cache-accepted {a cache that matches its table is taken} -body {
    refusal [fresh_load accepted]
} -match glob -result {path *nfet_01v8_lvt.tsv serial *}

test tables-cache-stale {a cache is refused once its table changes, even at the same size} -body {
    set folder [fresh_load stale]
    set table [file join $folder nfet_01v8_lvt.tsv]
    set size [file size $table]
    edit_bytes $table {
        set at [string first "\n0.5\t2\t0\t0.1\t0.7\t" $bytes]
        set at [expr {[string first \t $bytes [expr {$at + 18}]] + 1}]
        set digit [string index $bytes $at]
        set bytes [string replace $bytes $at $at [expr {$digit == 9 ? 1 : $digit + 1}]]
    }
    list [expr {[file size $table] == $size}] [refusal $folder]
} -result {1 {stale, the table has changed}}

test tables-cache-stale-reload {load reads a changed table again and writes a new cache} -body {
    set folder [fresh_load reload]
    set table [file join $folder nfet_01v8_lvt.tsv]
    set before [lindex [bbs::tables::curve [bbs::tables::read $table] 0 0 0 0] 2 1]
    edit_bytes $table {
        set bytes [string map [list "\n0.5\t2\t0\t0.1\t0.2\t" "\n0.5\t2\t0\t0.1\t0.2\t9"] $bytes]
    }
    set top [file dirname [file dirname [file dirname $folder]]]
    set reloaded [bbs::tables::load $top nfet_01v8_lvt tt]
    set after [lindex [bbs::tables::curve $reloaded 0 0 0 0] 2 1]
    set new [lindex [bbs::tables::curve [bbs::tables::read $table] 0 0 0 0] 2 1]
    list [expr {$after == $new}] [expr {$after != $before}] [string match "path *" [refusal $folder]]
} -result {1 1 1}

test tables-cache-truncated {a cut cache is refused} -body {
    set folder [fresh_load truncated]
    edit_bytes [file join $folder nfet_01v8_lvt.cache] {set bytes [string range $bytes 0 end-100]}
    refusal $folder
} -match glob -result {truncated, * of * bytes}

test tables-cache-header-cut {a cache cut inside its header is refused} -body {
    set folder [fresh_load header_cut]
    edit_bytes [file join $folder nfet_01v8_lvt.cache] {set bytes [string range $bytes 0 60]}
    refusal $folder
} -match glob -result {truncated, * of * bytes}

test tables-cache-garbled {a cache with one byte changed is refused} -body {
    set folder [fresh_load garbled]
    edit_bytes [file join $folder nfet_01v8_lvt.cache] {
        set at [expr {[string length $bytes] - 500}]
        set bytes [string replace $bytes $at $at [binary format c [expr {([scan [string index $bytes $at] %c] + 1) % 256}]]]
    }
    refusal $folder
} -result {garbled, checksum differs}

test tables-cache-longer {a cache with bytes after its end is refused} -body {
    set folder [fresh_load longer]
    edit_bytes [file join $folder nfet_01v8_lvt.cache] {append bytes "0000"}
    refusal $folder
} -result {garbled, 4 bytes after the end}

test tables-cache-not-cache {a file that is not a cache is refused} -body {
    set folder [fresh_load not_cache]
    file copy -force $small [file join $folder nfet_01v8_lvt.cache]
    refusal $folder
} -result {not a table cache}

test tables-cache-empty {an empty cache file is refused} -body {
    set folder [fresh_load empty_cache]
    close [open [file join $folder nfet_01v8_lvt.cache] w]
    refusal $folder
} -result {not a table cache}

test tables-cache-other-device {a cache copied with its table under another device's name is refused} -body {
    set folder [fresh_load other_device]
    file copy -force [file join $folder nfet_01v8_lvt.tsv] [file join $folder pfet_01v8_lvt.tsv]
    file copy -force [file join $folder nfet_01v8_lvt.cache] [file join $folder pfet_01v8_lvt.cache]
    set table [file join $folder pfet_01v8_lvt.tsv]
    catch {bbs::tables::cached [file join $folder pfet_01v8_lvt.cache] [bbs::tables::fingerprint $table] \
        {device pfet_01v8_lvt corner tt kit sky130A}} message
    set top [file dirname [file dirname [file dirname $folder]]]
    list $message [catch {bbs::tables::load $top pfet_01v8_lvt tt} loaded] [string match {*device is 'nfet_01v8_lvt', 'pfet_01v8_lvt' expected} $loaded]
} -result {{made for another device} 1 1}

test tables-cache-refused-note {load says when it refuses a cache, and reads the table} -body {
    set folder [fresh_load note]
    edit_bytes [file join $folder nfet_01v8_lvt.cache] {set bytes [string range $bytes 0 end-8]}
    set top [file dirname [file dirname [file dirname $folder]]]
    set script [file join $scratch note.tcl]
    set fh [open $script w]
    puts $fh [list source [file join $::root lib tables.tcl]]
    puts $fh "puts \[dict get \[bbs::tables::load [list $top] nfet_01v8_lvt tt\] count\]"
    close $fh
    set output [exec [info nameofexecutable] $script 2>@1]
    puts "load in a new process:\n$output"
    list [string match "tables: nfet_01v8_lvt.cache refused (truncated, *), reading nfet_01v8_lvt.tsv\n264" $output] \
        [string match "path *" [refusal $folder]]
} -result {1 1}

test tables-cache-missing-table {a cache without its table does not stand in for it} -body {
    set folder [fresh_load no_table]
    file delete [file join $folder nfet_01v8_lvt.tsv]
    set top [file dirname [file dirname [file dirname $folder]]]
    bbs::tables::load $top nfet_01v8_lvt tt
} -returnCodes error -match glob -result {no table for nfet_01v8_lvt at corner tt *}

cleanupTests

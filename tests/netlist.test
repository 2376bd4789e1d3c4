# Device table and schematic writer tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib devtable.tcl]
source [file join $root lib schematic.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory netlist_scratch]

# Write a table with one device line changed
proc table_with {line} {
    global scratch
    set path [file join $scratch table_[incr ::serial].tsv]
    set fh [open $path w]
    puts $fh "name\tmodel\td\tg\ts\tb\tw\tl\tm\tgroup"
    puts $fh $line
    close $fh
    return $path
}
set serial 0

test devtable-read-1 {a small table reads in file order} -body {
    set devices [bbs::devtable::read [file join $cases devtable_small.tsv]]
    list [llength $devices] [dict get [lindex $devices 0] name] [dict get [lindex $devices 2] l]
} -result {3 MA 0.9}

test devtable-missing {a missing table fails} -body {
    bbs::devtable::read [file join $scratch nothere.tsv]
} -returnCodes error -match glob -result {*cannot read}

test devtable-garbled {a line with too few fields fails} -body {
    bbs::devtable::read [table_with "MA\tnfet_01v8_lvt\tout\tin\tvss"]
} -returnCodes error -match glob -result {*5 fields, 10 expected}

test devtable-truncated {a table cut after its header fails} -body {
    set path [file join $scratch header_only.tsv]
    set fh [open $path w]
    puts $fh "name\tmodel\td\tg\ts\tb\tw\tl\tm\tgroup"
    close $fh
    bbs::devtable::read $path
} -returnCodes error -match glob -result {*no devices}

test devtable-header {a wrong header fails} -body {
    set path [file join $scratch bad_header.tsv]
    set fh [open $path w]
    puts $fh "name\tmodel\td\tg\ts\tb\tl\tw\tm\tgroup"
    close $fh
    bbs::devtable::read $path
} -returnCodes error -match glob -result {*header must be*}

test devtable-number {a garbled width fails} -body {
    bbs::devtable::read [table_with "MA\tnfet_01v8_lvt\tout\tin\tvss\tvss\t2,5\t0.5\t1\tpair"]
} -returnCodes error -match glob -result {*bad size '2,5'}

test devtable-twice {a name used twice fails} -body {
    bbs::devtable::read [table_with "MA\tnfet_01v8_lvt\tout\tin\tvss\tvss\t2\t0.5\t1\tpair\nMA\tnfet_01v8_lvt\tout\tin\tvss\tvss\t2\t0.5\t1\tpair"]
} -returnCodes error -match glob -result {*MA appears twice}

test devtable-kit {a model of another kit fails} -body {
    bbs::devtable::read [table_with "MA\tnokit_nfet\tout\tin\tvss\tvss\t2\t0.5\t1\tpair"]
} -returnCodes error -match glob -result {*unknown model 'nokit_nfet'}

# Bin edges, one case on each side
foreach {name model w l code} {
    nvt-l-top      nfet_03v3_nvt 0.42 0.9  ok
    nvt-l-over     nfet_03v3_nvt 0.42 0.91 error
    nvt-l-bottom   nfet_03v3_nvt 0.42 0.5  ok
    nvt-l-under    nfet_03v3_nvt 0.42 0.49 error
    lvt-w-bottom   nfet_01v8_lvt 0.42 1    ok
    lvt-w-under    nfet_01v8_lvt 0.41 1    error
    plvt-l-bottom  pfet_01v8_lvt 1    0.35 ok
    plvt-l-under   pfet_01v8_lvt 1    0.34 error
} {
    test devtable-bin-$name "$model at W $w L $l is $code" -body {
        set code [catch {bbs::devtable::read [table_with "MA\t$model\tout\tin\tvss\tvss\t$w\t$l\t1\tx"]} message]
        expr {$code ? "error" : "ok"}
    } -result $code
}

# Round trip through xschem
test schematic-roundtrip {the xschem netlist holds every device with its nets and sizes} -body {
    set devices [bbs::devtable::read [file join $cases devtable_small.tsv]]
    set ports {vdd inout vss inout in in bias in out out}
    bbs::schematic::write_sch [file join $scratch small.sch] small $devices $ports test
    bbs::schematic::write_sym [file join $scratch small.sym] small $ports test
    file mkdir [file join $scratch home .xschem]
    set env(HOME) [file join $scratch home]
    exec xschem -n -s -q -x --tcl {set undo_type memory; set top_is_subckt 1} \
        --rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        -o $scratch -N small.spice [file join $scratch small.sch] 2>@1
    set fh [open [file join $scratch small.spice] r]
    set text [string map {"\n+" ""} [read $fh]]
    close $fh
    set found {}
    regexp -line {^\.subckt (.*)$} $text -> header
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) L=(\S+) W=(\S+) .* m=(\d+)} $line -> name d g s b model l w m]} {
            lappend found [list $name $d $g $s $b $model $w $l $m]
        }
    }
    list $header [lsort $found]
} -result {{small vdd vss in bias out} {{MA out in vss vss nfet_01v8_lvt 2 0.5 2} {MB out bias vdd vdd pfet_01v8_lvt 1 0.35 1} {MC vdd out x vss nfet_03v3_nvt 0.42 0.9 1}}}

cleanupTests

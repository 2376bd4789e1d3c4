# Table build and corner reader tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweep.tcl]
set scratch [makeDirectory sweep_scratch]

proc spill {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# A scratch project with the locked limits and a device table of its own
proc project {name {sizes ""}} {
    global root scratch
    set home [file join $scratch $name]
    file mkdir [file join $home signoff] [file join $home spec]
    file copy -force [file join $root signoff chanfilt.limits.toml] [file join $home signoff]
    if {$sizes eq ""} {
        file copy -force [file join $root spec ota_hand.tsv] [file join $home spec]
    } else {
        spill [file join $home spec ota_hand.tsv] "name\tmodel\td\tg\ts\tb\tw\tl\tm\tgroup\n$sizes\n"
    }
    return $home
}

set corner_text {
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {iptat_ua = 25.0, iconst_ua = 50.0}

[[spec]]
name = "atten_615"
}

# Corner reader
test corners-locked {the locked limits give five corners in order} -body {
    set corners [bbs::corners::read [file join $root signoff chanfilt.limits.toml]]
    list [bbs::corners::names $corners] [dict get [bbs::corners::get $corners ss_cold] vdd] \
        [dict get [bbs::corners::get $corners ff_hot] temp] [dict get [lindex $corners 0] params iconst_ua]
} -result {{tt ss_cold ss_hot ff_cold ff_hot} 1.14 85 50.0}

test corners-small {a corner table ends at the next table} -body {
    set corners [bbs::corners::read [spill [file join $scratch one.toml] $corner_text]]
    list [llength $corners] [dict exists [lindex $corners 0] figure]
} -result {1 0}

test corners-missing {a missing limits file fails} -body {
    bbs::corners::read [file join $scratch nothere.toml]
} -returnCodes error -match glob -result {*cannot read}

test corners-no-process {a corner without its process fails} -body {
    bbs::corners::read [spill [file join $scratch noprocess.toml] [string map {{process = "tt"} {}} $corner_text]]
} -returnCodes error -match glob -result {*corner without 'process'}

test corners-garbled {a temperature that is no number fails} -body {
    bbs::corners::read [spill [file join $scratch garbled.toml] [string map {{temp = 27} {temp = 27C}} $corner_text]]
} -returnCodes error -match glob -result {*cannot read value '27C' of temp}

test corners-line {a line that is no key and value fails} -body {
    bbs::corners::read [spill [file join $scratch line.toml] [string map {{vdd = 1.2} {vdd 1.2}} $corner_text]]
} -returnCodes error -match glob -result {*cannot read 'vdd 1.2'}

test corners-process {an unknown process fails} -body {
    bbs::corners::read [spill [file join $scratch process.toml] [string map {{process = "tt"} {process = "nokit"}} $corner_text]]
} -returnCodes error -match glob -result {*unknown process 'nokit'}

test corners-none {a file without corners fails} -body {
    bbs::corners::read [spill [file join $scratch none.toml] "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {*no \[\[corner\]\] tables}

test corners-unknown {an unknown corner name fails with the list} -body {
    bbs::corners::get [bbs::corners::read [file join $root signoff chanfilt.limits.toml]] tt_hot
} -returnCodes error -result {no corner 'tt_hot' in the specification (corners: tt, ss_cold, ss_hot, ff_cold, ff_hot)}

# Grid and deck
test sweep-widths {the finger widths are 5 um and the device table's} -body {
    list [bbs::sweep::widths $root nfet_01v8_lvt] [bbs::sweep::widths $root pfet_01v8_lvt] \
        [bbs::sweep::widths $root nfet_03v3_nvt]
} -result {{1.25 2 4 5} {0.965 1 2 5} {0.6 2 5}}

test sweep-rows {the header counts every grid point} -body {
    set corner [bbs::corners::get [bbs::corners::read [file join $root signoff chanfilt.limits.toml]] ss_cold]
    set header [bbs::sweep::header $root $corner nfet_03v3_nvt ngspice-45]
    list [dict get $header rows] [lindex [dict get $header vgs] 0] [lindex [dict get $header vgs] end] \
        [dict get $header process] [dict get $header temp]
} -result {139725 -0.4 1.3 ss -30}

test sweep-deck-pfet {a pfet is swept with its drain and gate below its source} -body {
    set home [project pdeck "MA\tpfet_01v8_lvt\tout\tin\tvdd\tvdd\t1\t2\t1\tload"]
    set corner [bbs::corners::get [bbs::corners::read [file join $root signoff chanfilt.limits.toml]] tt]
    set folder [file join $home run]
    file mkdir $folder
    set count [bbs::sweep::deck $home $folder $corner pfet_01v8_lvt ngspice-45]
    set fh [open [file join $folder sweep.sp] r]
    set text [read $fh]
    close $fh
    list $count [regexp -line {^dc vg 0 -1.3 -0.025$} $text] [regexp -line {^alter vb dc = 0.5$} $text] \
        [regexp -line {^alter vd dc = -0.025$} $text] [regexp -line {sky130\.lib\.spice tt$} $text]
} -result {24 1 1 1 1}

test sweep-deck-bin {a finger width with no model bin stops the deck} -body {
    set home [project nobin "MA\tnfet_03v3_nvt\tout\tin\tx\tvss\t5\t0.9\t1\tnative"]
    set corner [bbs::corners::get [bbs::corners::read [file join $root signoff chanfilt.limits.toml]] tt]
    set folder [file join $home run]
    file mkdir $folder
    set bbs::sweep::finger 0.3
    catch {bbs::sweep::deck $home $folder $corner nfet_03v3_nvt ngspice-45} message
    set bbs::sweep::finger 5
    set message
} -match glob -result {*W = 0.3 um has no model bin}

# Resume: only a complete table with this build's header is kept
set corner_tt [bbs::corners::get [bbs::corners::read [file join $root signoff chanfilt.limits.toml]] tt]
proc fake_table {home {version ngspice-45} {end 1}} {
    global corner_tt
    set header [bbs::sweep::header $home $corner_tt nfet_03v3_nvt ngspice-45]
    dict set header ngspice $version
    set text "# bbs device table, written by bbs tables\n"
    dict for {key value} $header {
        append text "# $key\t$value\n"
    }
    append text "l\tw\tvsb\tvds\tvgs\tid\tgm\tgds\tgmb\tcgg\tcgs\tcgd\tcdd\tvth\n"
    if {$end} {
        append text "# end\t[dict get $header rows]\n"
    }
    spill [file join $home build tables tt nfet_03v3_nvt.tsv] $text
}

test sweep-finished {a table with this build's header and end line is kept} -body {
    set home [project finished]
    fake_table $home
    bbs::sweep::finished $home $corner_tt nfet_03v3_nvt ngspice-45
} -result 1

test sweep-finished-version {a table from another ngspice is built again} -body {
    set home [project version]
    fake_table $home ngspice-44
    bbs::sweep::finished $home $corner_tt nfet_03v3_nvt ngspice-45
} -result 0

test sweep-finished-cut {a table without its end line is built again} -body {
    set home [project cut]
    fake_table $home ngspice-45 0
    bbs::sweep::finished $home $corner_tt nfet_03v3_nvt ngspice-45
} -result 0

test sweep-finished-grid {a table of other finger widths is built again} -body {
    set home [project grid]
    fake_table $home
    spill [file join $home spec ota_hand.tsv] "name\tmodel\td\tg\ts\tb\tw\tl\tm\tgroup\nMA\tnfet_03v3_nvt\tout\tin\tx\tvss\t3\t0.9\t1\tnative\n"
    bbs::sweep::finished $home $corner_tt nfet_03v3_nvt ngspice-45
} -result 0

test sweep-finished-none {a missing table is built} -body {
    bbs::sweep::finished [project none] $corner_tt nfet_03v3_nvt ngspice-45
} -result 0

# Options
foreach {name arguments message} {
    jobs {--jobs 0} {--jobs needs a whole number of at least 1}
    option {--corners tt} {usage: bbs tables*}
    corner {--corner tt_hot} {no corner 'tt_hot' in the specification*}
    empty {--corner} {usage: bbs tables*}
} {
    test sweep-option-$name "bbs tables $arguments fails" -body {
        bbs::sweep::main [project options] $arguments
    } -returnCodes error -match glob -result $message
}

test sweep-pdk {a missing PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nopdk]
    catch {bbs::sweep::main [project pdk] {--corner tt}} message
    set ::env(PDK_ROOT) $saved
    set message
} -result {PDK_ROOT must point at the folder that holds sky130A}

test sweep-cores {the core count ignores the one-thread setting of the flow} -body {
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
    set limited [bbs::sweep::cores]
    unset ::env(OMP_NUM_THREADS)
    set free [bbs::sweep::cores]
    if {$saved ne ""} {
        set ::env(OMP_NUM_THREADS) $saved
    }
    list [expr {$limited == $free}] [expr {$free >= 2}]
} -result {1 1}

test sweep-cpu {the processor time reads as a number} -body {
    expr {[bbs::sweep::cpu_seconds] >= 0}
} -result 1

# The built tables: every table of the specification's corners is there
test sweep-built {make tables left every device at every corner} -body {
    set missing {}
    foreach name [bbs::corners::names [bbs::corners::read [file join $root signoff chanfilt.limits.toml]]] {
        foreach device [dict keys $bbs::sweep::grids] {
            if {![bbs::sweep::finished $root [bbs::corners::get [bbs::corners::read [file join $root signoff chanfilt.limits.toml]] $name] $device [bbs::sweep::ngspice_version]]} {
                lappend missing "$name $device"
            }
        }
    }
    set missing
} -result {}

cleanupTests

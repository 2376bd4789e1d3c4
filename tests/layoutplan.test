# Layout planning tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib layoutplan.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory layoutplan_scratch]
set ports {vdd vss inp inn outp outn vcm ibias vrefn vrefp}
set serial 0

# Write a table of the given device lines
proc table_of {args} {
    global scratch
    set path [file join $scratch layout_[incr ::serial].tsv]
    set fh [open $path w]
    puts $fh "name\tmodel\td\tg\ts\tb\tw\tl\tm\tgroup"
    foreach line $args {
        puts $fh $line
    }
    close $fh
    return $path
}

# Make one device dict
proc device {name model d g s b w l m group} {
    return [dict create name $name model $model d $d g $g s $s b $b w $w l $l m $m group $group]
}

# Plan the small table with its own ports
proc small_plan {} {
    return [bbs::layoutplan::plan_table [file join $::cases layout_small.tsv] {vss inp inn ibias}]
}

# Row by name from a plan
proc row_named {plan name} {
    foreach row [dict get $plan rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# Ring height of a one-row plan
proc ring_height {devices} {
    lassign [dict get [lindex [dict get [bbs::layoutplan::plan $devices vss] rows] 0] ring] x0 y0 x1 y1
    return [format %.3f [expr {$y1 - $y0}]]
}

# Check inputs
test layoutplan-missing {a missing table fails} -body {
    bbs::layoutplan::plan_table [file join $scratch nothere.tsv] $ports
} -returnCodes error -match glob -result {*cannot read}

test layoutplan-garbled {a line with too few fields fails} -body {
    bbs::layoutplan::plan_table [table_of "MA\tnfet_01v8_lvt\tout\tin"] vss
} -returnCodes error -match glob -result {*4 fields, 10 expected}

test layoutplan-garbled-number {a finger count that is no integer fails} -body {
    bbs::layoutplan::plan [list [device MA nfet_01v8_lvt out in vss vss 1 0.5 two pair]] vss
} -returnCodes error -match glob -result {*bad finger count 'two'}

test layoutplan-no-fingers {a device of no fingers fails} -body {
    bbs::layoutplan::plan [list [device MA nfet_01v8_lvt out in vss vss 1 0.5 0 pair]] vss
} -returnCodes error -result {MA: bad finger count '0'}

test layoutplan-empty {no devices fails} -body {
    bbs::layoutplan::plan {} vss
} -returnCodes error -result {no devices to place}

test layoutplan-no-key {a device without a group fails} -body {
    bbs::layoutplan::plan [list [dict remove [device MA nfet_01v8_lvt out in vss vss 1 0.5 1 pair] group]] vss
} -returnCodes error -result {device MA: no group}

test layoutplan-model {a model with no layout unit fails} -body {
    bbs::layoutplan::plan [list [device MA nfet_01v8 out in vss vss 1 0.5 1 pair]] vss
} -returnCodes error -result {no layout unit for model 'nfet_01v8'}

test layoutplan-nvt-long {a native nfet at L = 1.0 fails} -body {
    bbs::layoutplan::plan_table [table_of "MN\tnfet_03v3_nvt\tvdd\tx\ty\tvss\t1\t1.0\t1\tnative"] vss
} -returnCodes error -match glob -result {*L = 1.0 um has no model bin}

test layoutplan-nvt-short {a native nfet at L = 0.45 fails} -body {
    bbs::layoutplan::plan [list [device MN nfet_03v3_nvt vdd x y vss 1 0.45 1 native]] vss
} -returnCodes error -match glob -result {*L = 0.45 um has no model bin}

test layoutplan-nvt-limits {a native nfet at L = 0.9 and at L = 0.5 is placed} -body {
    set plan [bbs::layoutplan::plan [list [device MN nfet_03v3_nvt vdd x y vss 0.42 0.9 1 native] \
        [device MM nfet_03v3_nvt vdd x y vss 0.42 0.5 1 native]] vss]
    dict get [lindex [dict get $plan rows] 0] kind
} -result nvt

test layoutplan-narrow {an nfet 0.41 um wide fails} -body {
    bbs::layoutplan::plan_table [table_of "MA\tnfet_01v8_lvt\tout\tin\tvss\tvss\t0.41\t0.5\t1\tpair"] vss
} -returnCodes error -match glob -result {*W = 0.41 um has no model bin}

test layoutplan-pfet-short {a pfet at L = 0.34 fails} -body {
    bbs::layoutplan::plan [list [device MP pfet_01v8_lvt out in vdd vdd 1 0.34 1 load]] vdd
} -returnCodes error -match glob -result {*L = 0.34 um has no model bin}

test layoutplan-off-grid {a width off the 5 nm grid fails} -body {
    bbs::layoutplan::plan [list [device MA nfet_01v8_lvt out in vss vss 1.002 0.5 1 pair]] vss
} -returnCodes error -result {MA: 1.002 um is off the 5 nm grid}

test layoutplan-port {a port with no net in the table fails} -body {
    bbs::layoutplan::plan [list [device MA nfet_01v8_lvt out in vss vss 1 0.5 1 pair]] {vss vcm}
} -returnCodes error -result {port vcm has no net in the device table}

# Check unit order
test layoutplan-centroid-4 {the pair of four fingers has equal centroids} -body {
    set sequence [bbs::layoutplan::centroid_pattern A B 4]
    list $sequence [bbs::layoutplan::centroid $sequence A] [bbs::layoutplan::centroid $sequence B]
} -result {{A B B A B A A B} 3.5 3.5}

test layoutplan-centroid-even {every even finger count up to 12 gives equal centroids} -body {
    set unequal {}
    foreach m {2 4 6 8 10 12} {
        set sequence [bbs::layoutplan::centroid_pattern A B $m]
        if {[bbs::layoutplan::centroid $sequence A] != [bbs::layoutplan::centroid $sequence B]
            || [llength [lsearch -all $sequence A]] != $m} {
            lappend unequal $m
        }
    }
    set unequal
} -result {}

test layoutplan-centroid-odd {an odd finger count keeps the centroids within one finger} -body {
    set sequence [bbs::layoutplan::centroid_pattern A B 3]
    list $sequence [expr {abs([bbs::layoutplan::centroid $sequence A] - [bbs::layoutplan::centroid $sequence B]) < 1}]
} -result {{A B A B B A} 1}

test layoutplan-centroid-absent {the centroid of a device not in the row fails} -body {
    bbs::layoutplan::centroid {A B B A} C
} -returnCodes error -result {C is not in the sequence}

test layoutplan-interdigitate {units spread along the row, and a tie goes to the device listed first} -body {
    list [bbs::layoutplan::interdigitate {MT MK} {3 1}] [bbs::layoutplan::interdigitate {MK MT} {1 3}]
} -result {{MT MT MK MT} {MT MK MT MT}}

test layoutplan-pattern-choice {two devices of equal m take the centroid pattern, unequal ones interleave} -body {
    list [bbs::layoutplan::pattern [list [device A nfet_01v8_lvt d g s vss 1 1 2 x] [device B nfet_01v8_lvt d g s vss 1 1 2 x]]] \
        [bbs::layoutplan::pattern [list [device A nfet_01v8_lvt d g s vss 1 1 2 x] [device B nfet_01v8_lvt d g s vss 1 1 1 x]]]
} -result {{A B B A} {A B A}}

test layoutplan-dummies {each row ends in a dummy tied to its bulk} -body {
    set row [row_named [small_plan] pcas.pfet_01v8_lvt.ya]
    set units [dict get $row units]
    set first [lindex $units 0]
    set last [lindex $units end]
    list [llength $units] [dict get $first dummy] [dict get $first s] [dict get $first g] [dict get $last d] \
        [lmap unit [lrange $units 1 end-1] {dict get $unit dummy}]
} -result {4 1 ya ya ya {0 0}}

# Check rows
test layoutplan-rows {rows stack native, nfet then pfet, and a group with two bulks splits} -body {
    lmap row [dict get [small_plan] rows] {list [dict get $row name] [dict get $row bulk]}
} -result {{native vss} {pair vss} {mirror vss} {pcas.pfet_01v8_lvt.ya ya} {pcas.pfet_01v8_lvt.yb yb}}

test layoutplan-wells {only pfet rows get a well, and it covers the ring} -body {
    set result {}
    foreach row [dict get [small_plan] rows] {
        set well [dict get $row well]
        if {![llength $well]} {
            lappend result none
            continue
        }
        lassign $well wx0 wy0 wx1 wy1
        lassign [dict get $row ring] rx0 ry0 rx1 ry1
        lappend result [expr {$wx0 <= $rx0 - 0.18 && $wy0 <= $ry0 - 0.18 && $wx1 >= $rx1 + 0.18 && $wy1 >= $ry1 + 0.18}]
    }
    set result
} -result {none none none 1 1}

test layoutplan-height {a row is as tall as its widest unit in either order} -body {
    set narrow [device MA nfet_01v8_lvt d g s vss 1 1 1 x]
    set wide [device MB nfet_01v8_lvt d g s vss 4 1 1 x]
    list [ring_height [list $narrow $wide]] [ring_height [list $wide $narrow]] [ring_height [list $narrow]]
} -result {7.515 7.515 4.515}

test layoutplan-spines-right {the spines start beside the widest row in either order} -body {
    set short [device MA nfet_01v8_lvt d g vss vss 1 1 1 a]
    set long [device MB nfet_01v8_lvt d g vss vss 1 1 6 b]
    set first [lindex [dict get [bbs::layoutplan::plan [list $short $long] vss] spines] 0 1]
    set second [lindex [dict get [bbs::layoutplan::plan [list $long $short] vss] spines] 0 1]
    set widest [::tcl::mathfunc::max {*}[lmap row [dict get [bbs::layoutplan::plan [list $short $long] vss] rows] {lindex [dict get $row box] 2}]]
    list [expr {$first == $second}] [expr {$first > $widest + 2}]
} -result {1 1}

test layoutplan-right-aligned {rows of unequal length end at the same x in either order} -body {
    set short [device MA nfet_01v8_lvt d g vss vss 1 1 1 a]
    set long [device MB nfet_01v8_lvt d g vss vss 1 1 6 b]
    set ends {}
    foreach devices [list [list $short $long] [list $long $short]] {
        lappend ends [lsort -unique [lmap row [dict get [bbs::layoutplan::plan $devices vss] rows] {lindex [dict get $row box] 2}]]
    }
    list [llength [lindex $ends 0]] [expr {[lindex $ends 0] == [lindex $ends 1]}]
} -result {1 1}

# Check geometry
test layoutplan-unit-short {a 0.15 um gate keeps its stub 0.46 um from the source and drain stubs} -body {
    set shape [bbs::layoutplan::unit_geometry 0.42 0.15]
    list [format %.3f [expr {[dict get $shape gate] - [dict get $shape source]}]] \
        [format %.3f [expr {[dict get $shape drain] - [dict get $shape gate]}]]
} -result {0.465 0.465}

test layoutplan-unit-long {a 2 um gate keeps the shortest source and drain} -body {
    set shape [bbs::layoutplan::unit_geometry 1 2]
    list [dict get $shape sd] [dict get $shape length] [dict get $shape gate]
} -result {0.56 3.12 1.56}

test layoutplan-unit-threshold {source and drain grow only for gates under 0.36 um} -body {
    list [dict get [bbs::layoutplan::unit_geometry 1 0.36] sd] [dict get [bbs::layoutplan::unit_geometry 1 0.35] sd]
} -result {0.56 0.57}

test layoutplan-stubs {no two stubs of the ota table come closer than 0.46 um} -body {
    set plan [bbs::layoutplan::plan_table [file join $root spec ota_hand.tsv] $ports]
    set close {}
    foreach row [dict get $plan rows] {
        set feet {}
        foreach stub [dict get $plan stubs] {
            lassign $stub net x y0 y1
            lassign [dict get $row box] - by0 - by1
            if {$y0 > $by0 && $y0 < $by1} {
                lappend feet $x
            }
        }
        set feet [lsort -real $feet]
        foreach a [lrange $feet 0 end-1] b [lrange $feet 1 end] {
            if {$b - $a < 0.46 - 1e-9} {
                lappend close [list [dict get $row name] $a $b]
            }
        }
    }
    set close
} -result {}

test layoutplan-tracks {every via2 lies on its own net's track and stub} -body {
    set plan [small_plan]
    set tracks {}
    foreach track [dict get $plan tracks] {
        dict set tracks [format %.3f [lindex $track 3]] [lindex $track 0]
    }
    set wrong 0
    foreach stub [dict get $plan stubs] {
        lassign $stub net x y0 y1
        set ty [format %.3f [expr {$y1 - $::bbs::layoutplan::rule(stubtop)}]]
        if {![dict exists $tracks $ty] || [dict get $tracks $ty] ne $net} {
            incr wrong
        }
    }
    list [llength [dict get $plan stubs]] $wrong
} -result {54 0}

test layoutplan-channel {a channel has one track per net of its row, in spine order} -body {
    dict get [row_named [small_plan] pair] channel
} -result {vss 17.16 inp 18.16 inn 19.16 tail 20.16 xa 21.16 xb 22.16}

test layoutplan-facing {every second unit is turned, so neighbouring units face the same net} -body {
    set units [lrange [dict get [row_named [small_plan] pcas.pfet_01v8_lvt.ya] units] 1 end-1]
    lmap unit $units {list [dict get $unit s] [dict get $unit d]}
} -result {{ya xa} {xa ya}}

test layoutplan-dummy-foot {a dummy brings up only its gate} -body {
    set plan [bbs::layoutplan::plan [list [device MA nfet_01v8_lvt out in vss vss 1 1 1 x]] vss]
    llength [dict get $plan stubs]
} -result 6

# Check twins
test layoutplan-twin-missing {a twin with no net in the table fails} -body {
    bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {{xa xc}}
} -returnCodes error -result {twin xc has no net in the device table}

test layoutplan-twin-garbled {a twin pair of one net fails} -body {
    bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {{xa xa}}
} -returnCodes error -result {twin pair 'xa xa' is not two nets}

test layoutplan-twin-twice {a net in two twin pairs fails} -body {
    bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {{xa xb} {ya xa}}
} -returnCodes error -result {twin xa is in two pairs}

test layoutplan-twin-order {a twin's spine follows its pair's} -body {
    set nets [dict get [bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {{xb ya}}] nets]
    expr {[lsearch -exact $nets ya] - [lsearch -exact $nets xb]}
} -result 1

test layoutplan-stack-limit {twins keep their order at an even balance and swap just past it} -body {
    set weights {a 4.0 b 6.0}
    list [bbs::layoutplan::stack_twins {x a b} {{a b}} {a 0.0} $weights] \
        [bbs::layoutplan::stack_twins {x a b} {{a b}} {a -0.005} $weights]
} -result {{{x a b} {a -6.0}} {{x b a} {a 5.995}}}

test layoutplan-stack-weight {the longer twin's track sets the weight in either order} -body {
    list [bbs::layoutplan::stack_twins {a b} {{a b}} {} {a 4.0 b 6.0}] \
        [bbs::layoutplan::stack_twins {a b} {{a b}} {} {a 6.0 b 4.0}]
} -result {{{a b} {a -6.0}} {{a b} {a -6.0}}}

test layoutplan-stack-apart {twins on tracks that are not neighbours fail} -body {
    bbs::layoutplan::stack_twins {a x b} {{a b}} {} {a 1.0 b 1.0 x 1.0}
} -returnCodes error -result {twins a and b are not on neighbouring tracks}

# Sum each net's track and spine lengths in a plan
proc wiring_lengths {plan} {
    set lengths [dict create]
    foreach track [dict get $plan tracks] {
        lassign $track net x0 x1
        dict set lengths $net track [format %.3f [expr {([dict exists $lengths $net track] ? [dict get $lengths $net track] : 0) + $x1 - $x0}]]
    }
    foreach spine [dict get $plan spines] {
        lassign $spine net x y0 y1
        dict set lengths $net spine [format %.3f [expr {$y1 - $y0}]]
    }
    return $lengths
}

test layoutplan-twin-lengths {twins have equal track and spine lengths with the pair in either order} -body {
    set result {}
    foreach twins {{{xa xb} {ya yb}} {{xb xa} {yb ya}}} {
        set lengths [wiring_lengths [bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} $twins]]
        lappend result [expr {[dict get $lengths xa] eq [dict get $lengths xb]}] [expr {[dict get $lengths ya] eq [dict get $lengths yb]}]
    }
    set result
} -result {1 1 1 1}

test layoutplan-twin-ota {every twin pair of the ota table has equal track and spine lengths} -body {
    set twins {{xa xb} {ya yb} {gna gnb} {gpa gpb} {outp outn} {nsa nsb} {psa psb} {boa bob} {nda ndb} {pda pdb} {cs1 cs2}}
    set lengths [wiring_lengths [bbs::layoutplan::plan_table [file join $root spec ota_hand.tsv] $ports $twins]]
    set unequal {}
    foreach pair $twins {
        lassign $pair a b
        if {[dict get $lengths $a] ne [dict get $lengths $b]} {
            lappend unequal [list $a [dict get $lengths $a] $b [dict get $lengths $b]]
        }
    }
    set unequal
} -result {}

test layoutplan-twin-unbalanced {without twins the small table's pairs differ in length} -body {
    set lengths [wiring_lengths [small_plan]]
    expr {[dict get $lengths xa] eq [dict get $lengths xb]}
} -result 0

cleanupTests

# Layout planning tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib layoutplan.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory layoutplan_scratch]
source [file join $root layout ota_plan.tcl]
set ports $::otaplan::ports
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
} -result {6.715 6.715 3.715}

test layoutplan-centred {rows of unequal length share one centre in either order} -body {
    set short [device MA nfet_01v8_lvt d g vss vss 1 1 1 a]
    set long [device MB nfet_01v8_lvt d g vss vss 1 1 6 b]
    set centres {}
    foreach devices [list [list $short $long] [list $long $short]] {
        lappend centres [lsort -unique [lmap row [dict get [bbs::layoutplan::plan $devices vss] rows] {
            lassign [dict get $row box] x0 - x1
            format %.2f [expr {($x0 + $x1) / 2.0}]
        }]]
    }
    list [llength [lindex $centres 0]] [expr {[lindex $centres 0] == [lindex $centres 1]}]
} -result {1 1}

test layoutplan-stack {rows follow the stack, and unlisted groups follow as nvt, nfet, pfet} -body {
    set plan [bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {} {stack {pcas mirror}}]
    lmap row [dict get $plan rows] {dict get $row name}
} -result {pcas.pfet_01v8_lvt.ya pcas.pfet_01v8_lvt.yb mirror native pair}

test layoutplan-stack-absent {a stack group with no device fails} -body {
    bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {} {stack {pair lead}}
} -returnCodes error -result {stack group lead has no device in the table}

test layoutplan-option {an unknown plan option fails} -body {
    bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {} {order {pair}}
} -returnCodes error -result {unknown plan option 'order'}

test layoutplan-first-absent {a first net with no net in the table fails} -body {
    bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {} {first {xq}}
} -returnCodes error -result {first net xq has no net in the device table}

test layoutplan-first-near {a first net takes the track nearest its row} -body {
    set plan [bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {} {first {xb}}]
    lindex [dict keys [dict get [row_named $plan pair] channel]] 0
} -result xb

# Check folding
proc folded {limit} {
    set row [dict create name x bulk vss devices [list [device M nfet_01v8_lvt d g vss vss 1 1 10 x]]]
    lmap part [bbs::layoutplan::fold $row {} $limit] {llength [dict get $part units]}
}

test layoutplan-fold-limit {a row exactly at the limit stays whole and one just past it folds} -body {
    list [folded 25.82] [folded 25.81]
} -result {12 {7 7}}

test layoutplan-fold-wide {a unit longer than the limit fails} -body {
    folded 5.0
} -returnCodes error -result {row x does not fit in 5.0 um}

test layoutplan-fold-twins {a cut never falls between twin units} -body {
    set a [dict create device A w 1 l 1 s vss g b d ca dummy 0]
    set b [dict create device B w 1 l 1 s vss g b d cb dummy 0]
    set c [dict create device C w 1 l 1 s vss g b d z dummy 0]
    list [lmap piece [bbs::layoutplan::cut [list $c $a $b $c] 2 {{ca cb}}] {llength $piece}] \
        [lmap piece [bbs::layoutplan::cut [list $c $a $b $c] 2] {llength $piece}]
} -result {{3 1} {2 2}}

# Check shared diffusion
test layoutplan-merge-pair {the input pair merges into two four-finger cells sharing the tail} -body {
    set pair [list [device A nfet_01v8_lvt xa inp tail vss 4 0.5 4 pair] [device B nfet_01v8_lvt xb inn tail vss 4 0.5 4 pair]]
    set cells [bbs::layoutplan::merge [bbs::layoutplan::row_units [dict create name pair bulk vss devices $pair]]]
    lmap cell $cells {list [dict get $cell columns] [dict get $cell gates]}
} -result {{{vss vss} vss} {{xa tail xb tail xa} {inp inn inn inp}} {{xb tail xa tail xb} {inn inp inp inn}} {{vss vss} vss}}

test layoutplan-merge-limit {four fingers share one cell and a fifth starts the next} -body {
    set units {}
    foreach index {1 2 3 4 5} {
        lappend units [dict create device M w 1 l 1 s a g g d b dummy 0]
    }
    lmap cell [bbs::layoutplan::merge [bbs::layoutplan::orient $units]] {llength [dict get $cell gates]}
} -result {4 1}

test layoutplan-merge-size {units of unequal length never share a cell in either order} -body {
    set short [dict create device M w 1 l 1 s a g g d b dummy 0]
    set long [dict create device N w 1 l 2 s b g g d a dummy 0]
    list [llength [bbs::layoutplan::merge [list $short $long]]] [llength [bbs::layoutplan::merge [list $long $short]]]
} -result {2 2}

test layoutplan-cell-stubs {a four-finger cell keeps every gate 0.46 um or more from its columns} -body {
    set shape [bbs::layoutplan::cell_geometry 4 0.15 4]
    set xs [lsort -real [concat [dict get $shape columns] [dict get $shape gates]]]
    set least 99
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set least [expr {min($least, $b - $a)}]
    }
    list [llength [dict get $shape columns]] [llength [dict get $shape gates]] [expr {$least >= 0.46 - 1e-9}]
} -result {5 4 1}

test layoutplan-gates-down {gate stubs run below their row and source and drain stubs above it} -body {
    set plan [small_plan]
    set wrong 0
    foreach row [dict get $plan rows] {
        lassign [dict get $row box] - y0 - y1
        set diffy [dict get [lindex [dict get $row cells] 0] y]
        foreach stub [dict get $plan stubs] {
            lassign $stub net x ylow yhigh
            if {$ylow < $y0 && $yhigh > $y0 && $yhigh > $diffy} {
                incr wrong
            }
            if {$yhigh > $y1 && $ylow < $y1 && $ylow < $diffy} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

# Check spines
test layoutplan-column-apart {spines over the same channels stand one pitch apart in either order, a tie going left} -body {
    set first [bbs::layoutplan::free_column 10.0 1 0 5 {{10.0 1 6}}]
    set second [bbs::layoutplan::free_column 10.0 1 1 6 {{10.0 0 5}}]
    set pair [bbs::layoutplan::free_column 10.0 2 0 5 {{10.0 1 6}}]
    list $first $second $pair
} -result {8.6 8.6 11.4}

test layoutplan-column-clear {a spine over other channels keeps its wanted x, and one just inside the gap moves} -body {
    list [bbs::layoutplan::free_column 10.0 1 0 5 {{10.0 5.4 9}}] [bbs::layoutplan::free_column 10.0 1 0 5 {{10.0 5.395 9}}]
} -result {10.0 8.6}

test layoutplan-spine-median {a first net's spine stands at the median of its feet} -body {
    set plan [bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} {} {first {xa}}]
    foreach spine [dict get $plan spines] {
        if {[lindex $spine 0] eq "xa"} {
            set x [lindex $spine 1]
        }
    }
    set feet {}
    foreach stub [dict get $plan stubs] {
        if {[lindex $stub 0] eq "xa"} {
            lappend feet [lindex $stub 1]
        }
    }
    expr {abs($x - [bbs::layoutplan::median $feet]) < 0.005}
} -result 1

test layoutplan-median-empty {a median of no values fails} -body {
    bbs::layoutplan::median {}
} -returnCodes error -result {no values for a median}

# Check geometry# Check geometry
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

test layoutplan-tracks {every stub ends on its own net's track} -body {
    set plan [small_plan]
    set wrong 0
    foreach stub [dict get $plan stubs] {
        lassign $stub net x ylow yhigh
        set found 0
        foreach track [dict get $plan tracks] {
            lassign $track other x0 x1 ty
            set ends [list [format %.3f [expr {$yhigh - $::bbs::layoutplan::rule(stubtop)}]] [format %.3f [expr {$ylow + $::bbs::layoutplan::rule(stubtop)}]]]
            if {[format %.3f $ty] in $ends && $x >= $x0 && $x <= $x1} {
                set found [expr {$other eq $net ? 1 : -1}]
                break
            }
        }
        if {$found != 1} {
            incr wrong
        }
    }
    list [llength [dict get $plan stubs]] $wrong
} -result {48 0}

test layoutplan-channel {a row has gate tracks below and source and drain tracks above, the first nets nearest} -body {
    set row [row_named [small_plan] pair]
    list [dict get $row gates] [dict get $row channel]
} -result {{inn 8.705 inp 9.705} {vss 16.16 tail 17.16 xa 18.16 xb 19.16}}

test layoutplan-facing {every second unit is turned, so neighbouring units face the same net} -body {
    set units [lrange [dict get [row_named [small_plan] pcas.pfet_01v8_lvt.ya] units] 1 end-1]
    lmap unit $units {list [dict get $unit s] [dict get $unit d]}
} -result {{ya xa} {xa ya}}

test layoutplan-dummy-foot {a dummy brings up only its source} -body {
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

test layoutplan-twin-lengths {the order of a twin pair leaves every length unchanged} -body {
    set result {}
    foreach twins {{{xa xb} {ya yb}} {{xb xa} {yb ya}}} {
        lappend result [wiring_lengths [bbs::layoutplan::plan_table [file join $cases layout_small.tsv] {vss inp inn ibias} $twins]]
    }
    set same 1
    foreach net {xa xb ya yb} {
        if {[dict get [lindex $result 0] $net] ne [dict get [lindex $result 1] $net]} {
            set same 0
        }
    }
    set same
} -result 1

test layoutplan-twin-ota {every twin pair of the ota table has equal track and spine lengths} -body {
    set options [dict create stack $::otaplan::stack first $::otaplan::first]
    set lengths [wiring_lengths [bbs::layoutplan::plan_table [file join $root spec ota_hand.tsv] $ports $::otaplan::twins $options]]
    set unequal {}
    foreach pair $::otaplan::twins {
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

# OTA sizing step tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib size.tcl]
set scratch [makeDirectory size_scratch]
set models {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}

proc say {text} {
    puts "size.test: $text"
    flush stdout
}

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Write the real targets with one line changed or dropped
proc targets_with {key replacement} {
    global root scratch
    set lines {}
    foreach line [split [slurp [file join $root spec ota_size.tsv]] \n] {
        if {[lindex [split $line \t] 0] eq $key} {
            if {$replacement eq ""} {
                continue
            }
            set line "$key\t$replacement"
        }
        lappend lines $line
    }
    return [spill [file join $scratch targets_[incr ::serial].tsv] [join $lines \n]]
}
set serial 0

# Corners of the specification, and whether every table is built
set corners [::bbs::corners::read [file join $root signoff chanfilt.limits.toml]]
set have_tables 1
foreach corner [::bbs::corners::names $corners] {
    foreach model $models {
        if {![file exists [file join $root build tables $corner $model.tsv]]} {
            set have_tables 0
        }
    }
}
say [expr {$have_tables ? "device tables found under build/tables" : "device tables missing under build/tables, the cases that need them will fail"}]

# Run the step once on the real tables, into the scratch folder
proc sized {} {
    global root scratch have_tables result
    if {!$have_tables} {
        error "the device tables are missing under build/tables: build them first with 'tclsh bin/bbs tables'"
    }
    if {![info exists result]} {
        say "running bbs size --cell ota on the tables"
        set result [::bbs::size::main $root [list --cell ota --out [file join $scratch out ota.tsv]]]
    }
    return $result
}

# Predicted figures of the table or the hand sizes at one corner
proc predicted {which corner} {
    set predictions [dict get [sized] predictions]
    return [dict get [lindex $predictions [expr {$which eq "hand" ? 3 : 1}]] $corner]
}

# Worst-corner picker
test size-worst-least-1 {the least value is picked when it comes first} -body {
    ::bbs::size::worst {tt 1.5 ss_cold 2.5} least
} -result {tt 1.5}

test size-worst-least-2 {the least value is picked when it comes last} -body {
    ::bbs::size::worst {tt 2.5 ss_cold 1.5} least
} -result {ss_cold 1.5}

test size-worst-greatest-1 {the greatest value is picked when it comes first} -body {
    ::bbs::size::worst {tt 2.5 ss_cold 1.5} greatest
} -result {tt 2.5}

test size-worst-greatest-2 {the greatest value is picked when it comes last} -body {
    ::bbs::size::worst {tt 1.5 ss_cold 2.5} greatest
} -result {ss_cold 2.5}

test size-worst-negative {a negative headroom is less than a positive one} -body {
    ::bbs::size::worst {tt 0.02 ss_cold -0.031 ff_hot 0.1} least
} -result {ss_cold -0.031}

test size-worst-tie {a tie keeps the first corner} -body {
    list [::bbs::size::worst {tt 1.5 ss_cold 1.5 ff_hot 2} least] [::bbs::size::worst {tt 2 ss_cold 2 ff_hot 1} greatest]
} -result {{tt 1.5} {tt 2}}

test size-worst-garbled {a value that is not a number fails} -body {
    ::bbs::size::worst {tt 1.5 ss_cold 1,5} least
} -returnCodes error -match glob -result {*at ss_cold is '1,5', not a number}

# Fewest fingers
test size-fewest {the search finds the first passing count, or 0} -body {
    proc at_least {count m} {expr {$m >= $count}}
    list [::bbs::size::fewest 100 {at_least 1}] [::bbs::size::fewest 100 {at_least 37}] \
        [::bbs::size::fewest 100 {at_least 100}] [::bbs::size::fewest 100 {at_least 101}]
} -result {1 37 100 0}

# Root finder
test size-crossing {a falling function is solved to the tolerance from a guess on either side} -body {
    proc falling {root x} {expr {($root - $x) * (1.0 + $x * $x)}}
    list [format %.5f [::bbs::size::crossing {falling 0.3217} 0.0 0.05 1e-6]] \
        [format %.5f [::bbs::size::crossing {falling 0.3217} 0.9 0.05 1e-6]]
} -result {0.32170 0.32170}

test size-crossing-none {a function that never changes sign fails} -body {
    ::bbs::size::crossing {expr 1.0 +} 0.0 0.01 1e-6
} -returnCodes error -match glob -result {no crossing within * V of 0 V}

# Booster pair gain
test size-pair-gain {a symmetric pair on an exact mirror gains gm over the two output conductances} -body {
    # gm 10 uS, gds 0.1 uS at each output: 10 / 0.2 = 50
    set balance [dict create first {gm_t 1e-5 gmb_t 0.0} second {gm_t 1e-5 gmb_t 0.0 gds_t 1e-7} \
        diode {gm_t 1e-5 gds_t 0.0} load {gm_t 1e-5 gds_t 1e-7} tail {gds_t 0.0}]
    format %.4f [::bbs::size::pair_gain $balance]
} -result 50.0000

# Booster balance on a stub device
# Every finger carries 0.1 uA at 0.4 V with n Ut = 37.5 mV, whatever its VDS and VSB, so the balance can be
# worked out by hand: a mirror of ratio k puts the sensing gate 37.5 mV ln k above the reference.
proc with_stub {script} {
    rename ::bbs::size::look ::bbs::size::real_look
    rename ::bbs::size::table ::bbs::size::real_table
    proc ::bbs::size::look {model corner l w vds vsb by value} {
        set slope 0.0375
        switch -- $by {
            vgs {
                set vgs $value
                set id [expr {1e-7 * exp(($value - 0.4) / $slope)}]
            }
            id_w {
                set id [expr {$value * $w}]
                set vgs [expr {0.4 + $slope * log($id / 1e-7)}]
            }
            default {
                error "the stub answers vgs and id_w, not $by"
            }
        }
        return [dict create vgs $vgs id $id id_w [expr {$id / $w}] gm [expr {$id / $slope}] gds [expr {$id / 100.0}] \
            gmb 0.0 gm_id [expr {1.0 / $slope}] gm_gds [expr {100.0 / $slope}] cgg 1e-15 cgs 1e-15 cgd 1e-15 cdd 1e-15]
    }
    proc ::bbs::size::table {model corner} {
        return {grid {vgs {-1 2} vds {0 2} vsb {0 2}}}
    }
    set ::bbs::size::vrefn 0.44
    set ::bbs::size::vrefp_drop 0.30
    try {
        uplevel 1 $script
    } finally {
        rename ::bbs::size::look {}
        rename ::bbs::size::table {}
        rename ::bbs::size::real_look ::bbs::size::look
        rename ::bbs::size::real_table ::bbs::size::table
    }
}

proc stub_sizes {args} {
    set sizes {}
    foreach name {MNTA MNA1 MNA2 M2A MNLA1 MNLA2 MPTA MPA1 MPA2 M3A MPKA MPFA MPLA1 MPLA2} {
        dict set sizes $name [::bbs::size::unit nfet_01v8_lvt 1 1 1]
    }
    foreach name {MNTA MPTA MPKA} {
        dict set sizes $name m 2
    }
    dict set sizes M2A m 4
    foreach {name m} $args {
        dict set sizes $name m $m
    }
    return $sizes
}

test size-balance-symmetric {a symmetric nfet booster holds xa at vrefn, with gna one M2A VGS above} -body {
    with_stub {
        set point [::bbs::size::nfet_balance [stub_sizes] tt 0.4 1.2 0.7 1e-6]
    }
    # M2A carries 1 uA over 4 fingers: VGS = 0.4 + 37.5 mV ln 2.5
    list [format %.4f [dict get $point xa]] [format %.4f [dict get $point nsa]] \
        [format %.4f [expr {[dict get $point gna] - [dict get $point xa]}]] [format %.4f [expr {0.4 + 0.0375 * log(2.5)}]]
} -result {0.4400 0.0400 0.4344 0.4344}

test size-balance-mirror {a 2:1 nfet mirror load holds xa 37.5 mV ln 2 above vrefn and splits the tail 2:1} -body {
    with_stub {
        set point [::bbs::size::nfet_balance [stub_sizes MNLA2 2] tt 0.4 1.2 0.7 1e-6]
    }
    set offset [expr {[dict get $point xa] - 0.44}]
    say [format "stub nfet offset %.4f mV against %.4f mV by hand" [expr {$offset * 1e3}] [expr {37.5 * log(2)}]]
    list [expr {abs($offset - 0.0375 * log(2)) < 5e-5}] \
        [format %.3f [expr {[dict get $point second id_t] / [dict get $point first id_t]}]]
} -result {1 2.000}

test size-balance-pfet {a symmetric pfet booster holds ya at vrefp, a 2:1 mirror 37.5 mV ln 2 above it} -body {
    with_stub {
        set even [::bbs::size::pfet_balance [stub_sizes] tt 0.4 1.2 0.7 1e-6]
        set uneven [::bbs::size::pfet_balance [stub_sizes MPLA2 2] tt 0.4 1.2 0.7 1e-6]
    }
    list [format %.4f [dict get $even ya]] [expr {abs([dict get $uneven ya] - 0.9 - 0.0375 * log(2)) < 5e-5}]
} -result {0.9000 1}

test size-lag-parts {the lag parts match a hand calculation with the booster pole far above the band} -body {
    # gm 2 pi 600 kHz x 10 pF on both sides, so each part is its capacitance over 10 pF in radians:
    # cascode 10 fF, pair 2 fF + 0.4 x 5 fF, lead -2 fF (the stub's MXA), hold 2 fF over 1 + A with A = 9
    set gm [expr {2 * 3.14159265358979 * 600e3 * 1e-11}]
    set sizes [stub_sizes M2A 1 M1A 1 MXA 1]
    dict set sizes M1A [::bbs::size::unit nfet_01v8_lvt 1 1 1]
    dict set sizes MXA [::bbs::size::unit nfet_03v3_nvt 1 1 1]
    set point [dict create vcm 0.7 xa 0.44 \
        ncas [dict create gm_t $gm gmb_t 0.0 gds_t 0.0 cgs 7e-15 cgd 3e-15 cdd 3e-15 cgg 0.0] \
        pair [dict create gm_t $gm gds_t 1e-6 cgs 7e-15 cgd 2e-15 cdd 2e-15] \
        nfet [dict create first {gm_t 1e-5 gmb_t 0.0} second {gm_t 1e-5 gmb_t 0.0 gds_t 5e-7 cdd 0.0 cgg 0.0} \
            diode {gm_t 1e-5 gds_t 0.0} load [dict create gm_t 1e-5 gds_t [expr {1e-5 / 9 - 5e-7}] cdd 0.0] tail {gds_t 0.0}]]
    with_stub {
        set lag [::bbs::size::lag {edge_khz 600} $sizes tt $point]
    }
    set degree [expr {180 / 3.14159265358979}]
    set expected [list [expr {1e-3 * $degree}] [expr {4e-4 * $degree}] [expr {2e-5 * $degree}] [expr {-2e-4 * $degree}]]
    set found [lmap part {cascode pair hold lead} {dict get $lag $part}]
    say "lag parts [lmap value $found {format %.6f $value}] deg, by hand [lmap value $expected {format %.6f $value}] deg"
    set close 1
    foreach value $found reference $expected {
        if {abs($value - $reference) > 1e-6} {
            set close 0
        }
    }
    list $close [format %.6f [dict get $lag total]]
} -result {1 0.069901}

# CMFB followers
test size-unit-step {the tail moves in steps that keep the CMFB tails whole, the pfet source in steps that keep MCD and MCE whole} -body {
    set hand [::bbs::size::hand_sizes [file join $root spec ota_hand.tsv]]
    list [::bbs::size::unit_step $hand MB0] [::bbs::size::unit_step $hand M4A]
} -result {15 8}

test size-follow {the CMFB tails take the MT unit at the hand ratio, the diodes keep their unit} -body {
    set hand [::bbs::size::hand_sizes [file join $root spec ota_hand.tsv]]
    set sizes $hand
    foreach name {MB0 MT} {
        dict set sizes $name [::bbs::size::unit nfet_01v8_lvt 5 14 30]
    }
    dict set sizes M4A m 16
    lassign [::bbs::size::follow $sizes $hand] sizes notes
    list [lmap name {MCT1 MCT2 MCT3} {::bbs::size::size_text [dict get $sizes $name]}] \
        [lmap name {MCD MCE} {::bbs::size::size_text [dict get $sizes $name]}] [llength [dict keys $notes]]
} -result {{{5 / 14 x 6} {5 / 14 x 6} {5 / 14 x 8}} {{1 / 2 x 12} {1 / 2 x 6}} 5}

# Output conductance of one half
test size-half {a regulated cascode half matches the hand figure} -body {
    # ro 1 MOhm over 0.5 MOhm, gm 100 uS, booster gain 10: 1.5 MOhm + 0.5e12 * 1.1e-3 S
    set cascode {gm_t 1e-4 gds_t 1e-6 gmb_t 2e-5}
    set below {gds_t 2e-6}
    set plain [::bbs::size::half $cascode $below 10.0 0]
    set body [::bbs::size::half $cascode $below 10.0 1]
    list [format %.4g [expr {1.0 / $plain}]] [format %.4g [expr {1.0 / $body}]]
} -result {5.515e+08 5.615e+08}

# Command line and targets
test size-cell {a cell other than ota fails} -body {
    ::bbs::size::options {--cell filter}
} -returnCodes error -match glob -result {only --cell ota can be sized, not 'filter'}

test size-option {an unknown option fails} -body {
    ::bbs::size::options {--cell ota --corner tt}
} -returnCodes error -match glob -result {unknown option '--corner'*}

test size-targets {the project's targets read with every key} -body {
    set targets [::bbs::size::read_targets [file join $root spec ota_size.tsv]]
    list [dict get $targets gm_corner] [dict get $targets split_corner] [expr {[dict get $targets sigma_gm_pct] < 0.5}]
} -result {tt ss_cold 1}

test size-targets-missing {a missing targets file fails} -body {
    ::bbs::size::read_targets [file join $scratch nothere.tsv]
} -returnCodes error -match glob -result {targets *nothere.tsv: cannot read}

test size-targets-key {a targets file without vrefn_v fails} -body {
    ::bbs::size::read_targets [targets_with vrefn_v ""]
} -returnCodes error -match glob -result {targets *: key 'vrefn_v' is missing}

test size-targets-number {a garbled number fails} -body {
    ::bbs::size::read_targets [targets_with vtail_v 0,15]
} -returnCodes error -match glob -result {targets *: vtail_v is '0,15', not a positive number}

test size-targets-fields {a line without its value fails} -body {
    ::bbs::size::read_targets [targets_with swing_v "0.06\textra"]
} -returnCodes error -match glob -result {targets *: 'KEY<tab>VALUE' expected*}

test size-targets-main {the step fails on a missing targets file} -body {
    ::bbs::size::main $root [list --cell ota --targets [file join $scratch nothere.tsv] --out [file join $scratch unused.tsv]]
} -returnCodes error -match glob -result {targets *nothere.tsv: cannot read}

# Missing tables
proc bare_root {name tables} {
    global root scratch
    set folder [file join $scratch $name]
    foreach path {spec/ota_size.tsv spec/ota_hand.tsv signoff/chanfilt.limits.toml} {
        file mkdir [file dirname [file join $folder $path]]
        file copy -force [file join $root $path] [file join $folder $path]
    }
    foreach corner $tables {
        file mkdir [file join $folder build tables]
        file link -symbolic [file join $folder build tables $corner] [file join $root build tables $corner]
    }
    return $folder
}

test size-tables-none {a root without tables fails} -body {
    ::bbs::size::main [bare_root bare {}] {--cell ota}
} -returnCodes error -match glob -result {no table for nfet_01v8_lvt at corner tt *bbs tables*}

test size-tables-corner {a corner without its tables fails} -body {
    ::bbs::size::main [bare_root onlytt tt] {--cell ota}
} -returnCodes error -match glob -result {no table for * at corner *}

test size-write-stub {the written table keeps the hand order and marks the kept devices} -body {
    set hand_path [file join $root spec ota_hand.tsv]
    set sizes [::bbs::size::hand_sizes $hand_path]
    dict set sizes M2A m 6
    dict set sizes M2B m 6
    set notes [dict create M2A "M2A, M2B: stub figures" M2B "M2A, M2B: stub figures"]
    set devices [::bbs::size::write_table [file join $scratch stub ota.tsv] $hand_path $sizes $notes]
    set text [slurp [file join $scratch stub ota.tsv]]
    list [lmap device $devices {dict get $device name}] [dict get [lindex $devices 4] m] \
        [string match "# OTA sizes, written by bbs size --cell ota*" $text] \
        [regexp -line {^# MB0, MT: hand size kept$} $text] [regexp -line {^# M1A, M1B: hand size kept$} $text] \
        [regexp -all -line {^# M2A, M2B: stub figures$} $text]
} -result [list [lmap device [::bbs::devtable::read [file join $root spec ota_hand.tsv]] {dict get $device name}] 6 1 1 1 1]

# Hand calculations against the tables
# Read gm_tt_us as the ota_gm bench does
proc otabench_gm {path} {
    source [file join $::root benches ota_measure.tcl]
    return [otabench::predicted_gm $path]
}

test size-sigma-hand {sigma(gm)/gm of the hand mirror matches 16.3 x 5.456 mV x sqrt(2/900)} -body {
    set hand [expr {16.3 * 5.456e-3 * sqrt(2.0 / 900) * 100}]
    set figure [dict get [predicted hand tt] sigma_pct]
    say [format "hand mirror sigma(gm)/gm %.4f%% from the tables, %.4f%% by hand" $figure $hand]
    expr {abs($figure / $hand - 1) < 0.03}
} -result 1

test size-gm-hand {the predicted gm of the hand sizes at tt is within 1% of gm_tt_us} -body {
    set expected [otabench_gm [file join $root spec ota_predict.tsv]]
    set figure [dict get [predicted hand tt] gm_us]
    say [format "hand gm at tt %.3f uS from the tables, gm_tt_us %.2f uS" $figure $expected]
    expr {abs($figure / $expected - 1) < 0.01}
} -result 1

test size-gm-table {the predicted gm of the sized pair at tt is within 3% of gm_u} -body {
    set targets [::bbs::size::read_targets [file join $root spec ota_size.tsv]]
    set figure [dict get [predicted table tt] gm_us]
    say [format "sized gm at tt %.3f uS, gm_u %.2f uS" $figure [dict get $targets gm_u_us]]
    expr {abs($figure / [dict get $targets gm_u_us] - 1) < 0.03}
} -result 1

test size-gm-file {the written prediction holds the tt gm} -body {
    sized
    set text [slurp [file join $scratch out ota_predict.tsv]]
    regexp -line {^gm_tt_us\t([0-9.]+)$} $text -> value
    expr {abs($value - [dict get [predicted table tt] gm_us]) < 0.006}
} -result 1

test size-readback {the written table reads back with the hand device list, and every size has a model bin} -body {
    sized
    set written [::bbs::devtable::read [file join $scratch out ota.tsv]]
    set hand [::bbs::devtable::read [file join $root spec ota_hand.tsv]]
    set same 1
    foreach a $written b $hand {
        foreach key {name model d g s b group} {
            if {[dict get $a $key] ne [dict get $b $key]} {
                set same 0
            }
        }
        ::bbs::devtable::check_size [dict get $a model] [dict get $a w] [dict get $a l]
    }
    say "read back [llength $written] devices"
    list [llength $written] $same
} -result [list [llength [::bbs::devtable::read [file join $root spec ota_hand.tsv]]] 1]

test size-comments {every sized group has its table figures above it} -body {
    sized
    set text [slurp [file join $scratch out ota.tsv]]
    set found {}
    foreach group {{MB0, MT} {M1A, M1B} {M2A, M2B} {M3A, M3B} {M4A, M4B}} {
        lappend found [regexp -line "^# $group: \[a-z_\]+.*gm/ID \[0-9.\]+, id/W .*gm/gds .*V(GS|SG) " $text]
    }
    set found
} -result {1 1 1 1 1}

test size-clamped {no point of either prediction is held at a table edge} -body {
    set clamped [dict get [sized] clamped]
    dict for {key found} $clamped {
        say "held at the edge: $key at [dict get $found corners]"
    }
    dict size $clamped
} -result 0

# Operating point of the hand OTA at ss_cold and 1.22 times the bias in run sim-hand (OTA sizing from the
# device tables, Runs): xa 0.4052 V, ya 0.8389 V, gna 1.0181 V
test size-balance-bench {the balanced xa, ya and gna of the hand sizes are within 2 mV of the bench} -body {
    sized
    set targets [::bbs::size::read_targets [file join $root spec ota_size.tsv]]
    set high [dict get [predicted hand ss_cold] high]
    set found {}
    foreach {node bench} {xa 0.4052 ya 0.8389 gna 1.0181} {
        set value [dict get $high $node]
        say [format "hand %s at ss_cold %.4f V from the tables, %.4f V on the bench" $node $value $bench]
        lappend found [expr {abs($value - $bench) < 0.002}]
    }
    set found
} -result {1 1 1}

# Lag of the hand OTA in run sim-hand (deg), lowest then highest bias
set bench_lag {
    tt {0.0851 0.0599} ss_cold {0.0828 0.0608} ss_hot {0.1108 0.0773} ff_cold {0.0698 0.0503} ff_hot {0.1160 0.0753}
}

test size-lag-bench {the predicted lag of the hand sizes is within 10% of the bench at every corner and bias} -body {
    set worst 0.0
    dict for {corner pair} $bench_lag {
        foreach bias {low high} bench $pair {
            set value [dict get [predicted hand $corner] $bias lag_deg]
            set worst [expr {max($worst, abs($value / $bench - 1))}]
        }
    }
    say [format "hand lag within %.1f%% of the bench" [expr {$worst * 100}]]
    expr {$worst < 0.10}
} -result 1

test size-ncas-rule {four M2 fingers meet the room and gain at ss_cold and the highest bias, three do not} -body {
    sized
    set targets [::bbs::size::read_targets [file join $root spec ota_size.tsv]]
    set hand [::bbs::size::hand_sizes [file join $root spec ota_hand.tsv]]
    set high [expr {[dict get $targets ibias_ua] * 1e-6 * [dict get $targets bias_high]}]
    lmap m {3 4} {
        ::bbs::size::ncas_meets $corners $hand ss_cold 4 0.5 $high [dict get $targets boost_room_v] \
            [dict get $targets nboost_min_db] $m
    }
} -result {0 1}

test size-lag-limit {a lag limit below the lag of the fewest M2 fingers stops the step} -body {
    sized
    set targets [::bbs::size::read_targets [targets_with lag_max_deg 0.05]]
    set hand [::bbs::size::hand_sizes [file join $root spec ota_hand.tsv]]
    ::bbs::size::size_ncas $targets $corners $hand
} -returnCodes error -match glob -result {M2A at 4 fingers, the fewest that leave the booster its room and gain, lags 0.1* deg at ff_hot and the lowest bias, more than 0.05 deg}

cleanupTests

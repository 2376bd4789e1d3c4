# Drift bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib tune.tcl]
source [file join $root lib drift.tcl]
source [file join $root tests filter_standin.tcl]
set scratch [makeDirectory drift_bench_scratch]
set post [file join $root benches drift_post.tcl]
set env(OMP_NUM_THREADS) 1
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# Sweep through a 3 dB point: 0.2 dB at 10 kHz, -0.8 dB at f3 - 20 kHz and -5.8 dB at f3 + 30 kHz,
# so the level of -2.8 dB lies two fifths of the way between them, at f3
proc sweep_at {f3_khz} {
    set f3 [expr {$f3_khz * 1e3}]
    list [list 10e3 [expr {$f3 - 20e3}] [expr {$f3 + 30e3}] 900e3] {0.2 -0.8 -5.8 -70.0}
}

# Write a sweep as ngspice wrdata writes it with wr_vecnames and wr_singlescale
proc write_sweep {path sweep} {
    lassign $sweep frequencies gains
    set lines [list " frequency                gdb"]
    foreach frequency $frequencies gain $gains {
        lappend lines [format " %.12e %.12e" $frequency $gain]
    }
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# Tune records of a falling curve, code 18 found, as the deck writes them
proc write_tune {path} {
    set lines {}
    set visit 0
    foreach code {0 31 15 23 19 17 18} {
        incr visit
        set figure [expr {(31 - $code) * 0.35}]
        foreach {key value} [list visit $visit k $code f10 1e4 f615 6.15e5 f640 6.4e5 f900 9e5 \
            gain10 0.0 gain615 -0.1 gain640 [expr {-$figure}] gain900 -80.0] {
            lappend lines [format "%s = %.12e" $key $value]
        }
    }
    foreach {key value} {result_code 18 result_full 0 visits 7 vcm_v 0.6 idd_ua 368} {
        lappend lines [format "%s = %.12e" $key $value]
    }
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# A run folder with the 3 dB frequency (kHz) at -30 C, 27 C and 85 C
proc write_run {name cold reference hot} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_tune [file join $folder tune.txt]
    foreach temp {-30 27 85} f3 [list $cold $reference $hot] {
        write_sweep [file join $folder drift_$temp.txt] [sweep_at $f3]
    }
    file copy -force [file join $::root tests cases runlog_clean.txt] [file join $folder run.log]
    return $folder
}

proc near {figures expected {tolerance 1e-9}} {
    foreach {name value} $expected {
        if {![dict exists $figures $name]} {
            return "$name missing"
        }
        if {abs([dict get $figures $name] - $value) > $tolerance} {
            return "$name = [dict get $figures $name], $value expected"
        }
    }
    return ok
}

# 3 dB point
test drift-three-db-hand {the 3 dB point lies where the hand interpolation puts it} -body {
    lassign [sweep_at 620] frequencies gains
    bbs::drift::three_db $frequencies $gains
} -result 620000.0

test drift-three-db-first {the first fall through the level is taken, not a later one} -body {
    bbs::drift::three_db {10e3 600e3 610e3 620e3 630e3} {0.0 -4.0 -1.0 -3.5 -6.0}
} -result 452500.0

test drift-three-db-exact {a point exactly 3 dB down is the 3 dB point} -body {
    bbs::drift::three_db {10e3 600e3 610e3} {0.0 -3.0 -5.0}
} -result 600000.0

test drift-three-db-none {a sweep that never falls 3 dB fails} -body {
    bbs::drift::three_db {10e3 600e3 900e3} {0.0 -1.0 -2.99}
} -returnCodes error -match glob -result {the gain stays within 3.0 dB*up to 900e3 Hz}

# Largest move
test drift-move-cold {a larger move at the cold end is the drift, whichever order the points come in} -body {
    list [bbs::drift::largest_move {-30 626.0 27 634.0 85 637.0}] [bbs::drift::largest_move {85 637.0 27 634.0 -30 626.0}]
} -result {{drift 8.0 temp -30} {drift 8.0 temp -30}}

test drift-move-hot {a larger move at the hot end is the drift, whichever order the points come in} -body {
    list [bbs::drift::largest_move {-30 637.0 27 634.0 85 626.0}] [bbs::drift::largest_move {85 626.0 27 634.0 -30 637.0}]
} -result {{drift 8.0 temp 85} {drift 8.0 temp 85}}

test drift-move-no-reference {points without 27 C fail} -body {
    bbs::drift::largest_move {-30 626.0 85 637.0}
} -returnCodes error -match glob -result {no 3 dB frequency at the reference temperature*}

test drift-move-alone {the reference alone fails} -body {
    bbs::drift::largest_move {27 634.0}
} -returnCodes error -match glob -result {no temperature besides the reference*}

# Hand-checked run: the filter at tt, copied from run d1
# At -30 C the level is -0.006432 - 3 dB, between -2.974465 dB at 627 kHz and -3.263039 dB at 628 kHz, so
# f3 = 627 + 0.031967 / 0.288574 kHz. At 27 C: 637 + 0.253130 / 0.277393 kHz (-2.754387 and -3.031780 dB,
# level -3.007517 dB), at 85 C: 640 + 0.111633 / 0.282727 kHz (-2.898162 and -3.180889 dB, level -3.009795 dB).
test drift-run-d1 {the filter's tt run gives its hand-checked figures} -body {
    near [bbs::drift::figures [file join $root tests cases drift_tt]] {drift_khz 10.80175 f3_m30_khz 627.11078
        f3_27_khz 637.91253 f3_85_khz 640.39484 cal_code 14} 1e-5
} -result ok

# Figures of written runs
test drift-run-hand {a run's figures are the 3 dB points, their largest move and the code} -body {
    near [bbs::drift::figures [write_run hand 626.5 634.0 637.0]] {drift_khz 7.5 f3_m30_khz 626.5 f3_27_khz 634.0
        f3_85_khz 637.0 cal_code 18} 1e-9
} -result ok

test drift-run-past {a drift just past 5 kHz is printed as it is} -body {
    near [bbs::drift::figures [write_run past 629.0 634.0 639.01]] {drift_khz 5.01} 1e-6
} -result ok

test drift-run-inside {a drift just inside 5 kHz is printed as it is} -body {
    near [bbs::drift::figures [write_run inside 629.01 634.0 638.99]] {drift_khz 4.99} 1e-6
} -result ok

# Runs that must fail
proc broken {name file text} {
    set folder [write_run $name 630.0 634.0 638.0]
    set path [file join $folder $file]
    if {$text eq "drop"} {
        file delete $path
    } else {
        set fh [open $path w]
        puts $fh $text
        close $fh
    }
    bbs::drift::figures $folder
}

test drift-missing-sweep {a run without its 85 C sweep fails} -body {
    broken missing drift_85.txt drop
} -returnCodes error -match glob -result {cannot read *drift_85.txt}

test drift-missing-tune {a run without its calibration records fails} -body {
    broken notune tune.txt drop
} -returnCodes error -match glob -result {tune run * is missing}

test drift-garbled {a gain that is not a number fails} -body {
    broken garbled drift_-30.txt " frequency gdb\n 1e4 0.0\n 6e5 -1.2.3\n 9e5 -70"
} -returnCodes error -match glob -result {*not a number*}

test drift-short {a line without its gain fails} -body {
    broken short drift_27.txt " frequency gdb\n 1e4 0.0\n 6e5\n 9e5 -70"
} -returnCodes error -match glob -result {*1 fields, 2 expected}

test drift-one-point {a sweep of one point fails} -body {
    broken single drift_27.txt " frequency gdb\n 1e4 0.0"
} -returnCodes error -match glob -result {*holds 1 point, a sweep expected}

test drift-start {a sweep that does not start at 10 kHz fails} -body {
    broken start drift_27.txt " frequency gdb\n 2e4 0.0\n 6e5 -5.0"
} -returnCodes error -match glob -result {*starts at 2e4 Hz, not 10e3 Hz}

test drift-order {a sweep whose frequency does not rise fails} -body {
    broken order drift_27.txt " frequency gdb\n 1e4 0.0\n 6e5 -1.0\n 5e5 -5.0"
} -returnCodes error -match glob -result {*frequency 5e5 Hz does not rise from 6e5 Hz}

test drift-complex {a complex gain fails} -body {
    broken complex drift_27.txt " frequency gdb gdb\n 1e4 0.0 0.0\n 6e5 -5.0 0.0"
} -returnCodes error -match glob -result {*gdb is not a real vector}

test drift-flat {a sweep that never falls 3 dB fails} -body {
    broken flat drift_85.txt " frequency gdb\n 1e4 0.0\n 9e5 -2.0"
} -returnCodes error -match glob -result {the gain stays within*}

# Measurement script as signoff runs it
test drift-post-figures {the post script prints the figures of a run folder} -body {
    exec tclsh $post [write_run postgood 626.5 634.0 637.0]
} -result "drift_khz = 7.5\nf3_m30_khz = 626.5\nf3_27_khz = 634\nf3_85_khz = 637\ncal_code = 18"

test drift-post-fails {the post script exits non-zero on a garbled run} -body {
    set folder [write_run postbad 630.0 634.0 638.0]
    set fh [open [file join $folder drift_27.txt] w]
    puts $fh " frequency gdb\n 1e4 zero"
    close $fh
    catch {exec tclsh $post $folder} message options
    list [lindex [dict get $options -errorcode] 0] [string match "*drift_post: *" $message]
} -result {CHILDSTATUS 1}

test drift-post-fallback {the post script exits non-zero when an operating point came from a transient} -body {
    set folder [write_run postfallback 630.0 634.0 638.0]
    file copy -force [file join $::root tests cases runlog_fallback.txt] [file join $folder run.log]
    catch {exec tclsh $post $folder} message options
    list [lindex [dict get $options -errorcode] 0] [string match "*drift_post: *transient fallback*" $message]
} -result {CHILDSTATUS 1}

# Deck on the stand-in filter whose pole follows the PTAT current: calibrated at 27 C on a curve that
# falls 0.35 dB a code (code 18 at 4.55 dB), then swept at each temperature. For one pole p, the gain
# is 3 dB under its 10 kHz value at p sqrt(10^0.3 (1 + (10 kHz / p)^2) - 1).
test drift-deck-standin {the deck holds the code calibrated at 27 C and finds the 3 dB point of each temperature} -constraints ngspice -body {
    puts "drift bench: stand-in deck at ss_cold's corner temperature"
    set curve {}
    for {set code 0} {$code < 32} {incr code} {
        lappend curve [expr {(31 - $code) * 0.35}]
    }
    set folder [standin_deck drift.sp [file join $scratch deck] $curve 1 {".temp -30"}]
    set pole [lindex [standin_poles $curve] 18]
    set expected {}
    foreach temp {-30 27 85} {
        set p [expr {$pole * ($temp + 273.15) / 300.15}]
        dict set expected $temp [expr {$p * sqrt(pow(10, 0.3) * (1 + pow(10e3 / $p, 2)) - 1) / 1e3}]
    }
    set move [bbs::drift::largest_move $expected]
    near [bbs::drift::figures $folder] [list cal_code 18 f3_m30_khz [dict get $expected -30] f3_27_khz [dict get $expected 27] \
        f3_85_khz [dict get $expected 85] drift_khz [dict get $move drift]] 0.01
} -result ok

cleanupTests

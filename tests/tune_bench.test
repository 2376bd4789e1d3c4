# Tune bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib tune.tcl]
source [file join $root tests filter_standin.tcl]
set scratch [makeDirectory tune_bench_scratch]
set post [file join $root benches tune_post.tcl]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# Curve of the calibration figure falling by a fixed step per code, 0 dB at code 31
proc falling_curve {step} {
    set curve {}
    for {set code 0} {$code < 32} {incr code} {
        lappend curve [expr {(31 - $code) * $step}]
    }
    return $curve
}

# Curve falling through 4.5 dB at a code and on to 0 dB at code 31
proc curve_at {chosen} {
    set curve {}
    for {set code 0} {$code < 32} {incr code} {
        if {$code <= $chosen} {
            lappend curve [expr {4.5 + ($chosen - $code) * 0.35}]
        } else {
            lappend curve [expr {4.5 * (31 - $code) / (31.0 - $chosen)}]
        }
    }
    return $curve
}

proc edited {curve changes} {
    dict for {code value} $changes {
        lset curve $code $value
    }
    return $curve
}

# Gains of every code from a calibration curve: 10 kHz at 0 dB, 615 kHz at -0.01 dB per code,
# 640 kHz at minus the curve, 900 kHz at -(60 + code) dB
proc gains {curve {changes {}}} {
    set table [dict create]
    set code 0
    foreach figure $curve {
        dict set table $code [list 0.0 [expr {-0.01 * $code}] [expr {-$figure}] [expr {-60.0 - $code}]]
        incr code
    }
    dict for {code values} $changes {
        dict set table $code $values
    }
    return $table
}

# Codes in the order the search visits them, and its result
proc visit_order {table} {
    set found [bbs::tune::search [list ::bbs::tune::recorded $table]]
    list [dict keys [dict get $found seen]] [dict get $found code] [dict get $found full_search]
}

# Write a run as the deck prints it; edits replace or drop lines by their number from 1
proc write_run {name table order code full {edits {}}} {
    set lines {}
    set visit 0
    foreach each $order {
        incr visit
        lassign [dict get $table $each] g10 g615 g640 g900
        foreach {key value} [list visit $visit k $each f10 1e4 f615 6.15e5 f640 6.4e5 f900 9e5 \
            gain10 $g10 gain615 $g615 gain640 $g640 gain900 $g900] {
            lappend lines [format "%s = %.12e" $key $value]
        }
    }
    foreach {key value} [list result_code $code result_full $full visits [llength $order] vcm_v 0.62 idd_ua 368] {
        lappend lines [format "%s = %.12e" $key $value]
    }
    foreach number [lsort -integer -decreasing [dict keys $edits]] {
        set index [expr {$number - 1}]
        if {[dict get $edits $number] eq "drop"} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index [dict get $edits $number]
        }
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    set fh [open [file join $folder tune.txt] w]
    puts $fh [join $lines \n]
    close $fh
    file copy -force [file join $::root tests cases runlog_clean.txt] [file join $folder run.log]
    return $folder
}

# Figures of a run written from a curve as the deck would, the deck agreeing with the search
proc figures_of {name table} {
    lassign [visit_order $table] order code full
    bbs::tune::replay [bbs::tune::read_visits [file join [write_run $name $table $order $code $full] tune.txt]]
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

# Hand-checked run: the filter at tt, copied from run c1
# Bisection visits 0, 31, 15 (1.632 dB), 7, 11, 13 (6.208 dB) and 14 (3.690 dB); 14 is 0.810 dB from 4.5 dB
# and 13 is 1.708 dB away, and both neighbours were read. cal_atten = 0.0788756 + 3.6109902,
# atten_615 = -0.0075174 - 0.2423760 and atten_900 = -0.0075174 + 96.2358659.
test tune-bench-hand {the filter's tt run gives its hand-checked figures} -body {
    set figures [bbs::tune::replay [bbs::tune::read_visits [file join $root tests cases tune_tt.txt]]]
    near $figures {cal_code 14 cal_atten_db 3.6898658 atten_615_db -0.2498934 atten_900_db 96.2283485
        ref_headroom_codes 17 ref_floor_codes 14 cal_full_search 0 codes_run 7 window_codes 1 vcm_v 0.6001553
        idd_ua 368.28635} 1e-6
} -result ok

# Rows and neighbours from written runs
test tune-bench-rows {the rows are read at the chosen code relative to 10 kHz} -body {
    near [figures_of rows [gains [falling_curve 0.35]]] {cal_code 18 cal_atten_db 4.55 atten_615_db 0.18
        atten_900_db 78 ref_headroom_codes 13 cal_full_search 0}
} -result ok

test tune-bench-615-past {an attenuation just past 0.5 dB at 615 kHz is printed as it is} -body {
    set table [gains [falling_curve 0.35] {18 {0.2 -0.301 -4.55 -78}}]
    near [figures_of past615 $table] {atten_615_db 0.501}
} -result ok

test tune-bench-window-inside {neighbours at exactly 6 dB and 3 dB are inside the window} -body {
    set figures [figures_of inside [gains [edited [falling_curve 0.35] {17 6.0 18 4.55 19 3.0}]]]
    near $figures {below_code 17 below_cal_atten_db 6.0 above_code 19 above_cal_atten_db 3.0 window_codes 3}
} -result ok

test tune-bench-window-outside {neighbours at 6.01 dB and 2.99 dB are outside the window} -body {
    set figures [figures_of outside [gains [edited [falling_curve 0.35] {17 6.01 18 4.55 19 2.99}]]]
    list [dict exists $figures below_code] [dict exists $figures above_code] [dict get $figures window_codes]
} -result {0 0 1}

test tune-bench-window-none {a code found outside the window leaves no code in it} -body {
    # Code 18 reads 6.5 dB and code 19 2.4 dB, so the window holds no code
    set curve [falling_curve 0.35]
    for {set code 0} {$code < 32} {incr code} {
        lset curve $code [expr {$code <= 18 ? 6.5 + (18 - $code) * 0.35 : (31 - $code) * 2.4 / 12}]
    }
    set figures [figures_of none [gains $curve]]
    list [dict get $figures cal_code] [dict get $figures window_codes]
} -result {18 0}

test tune-bench-window-worst-below {the worst of the window is the lower neighbour when it is worse} -body {
    set table [gains [falling_curve 0.35] {17 {0 -0.45 -4.9 -66} 19 {0 -0.2 -4.2 -70}}]
    near [figures_of worst_below $table] {window_atten_615_db 0.45 window_atten_900_db 66}
} -result ok

test tune-bench-window-worst-above {the worst of the window is the upper neighbour when it is worse} -body {
    set table [gains [falling_curve 0.35] {17 {0 -0.2 -4.9 -70} 19 {0 -0.45 -4.2 -66}}]
    near [figures_of worst_above $table] {window_atten_615_db 0.45 window_atten_900_db 66}
} -result ok

test tune-bench-nearer-lower {the nearer code of the bracket is taken when it is the lower one} -body {
    dict get [figures_of lower [gains [edited [falling_curve 0.35] {17 4.85 18 4.6 19 4.3 20 3.9}]]] cal_code
} -result 18

test tune-bench-nearer-upper {the nearer code of the bracket is taken when it is the upper one} -body {
    dict get [figures_of upper [gains [edited [falling_curve 0.35] {17 4.85 18 4.7 19 4.4 20 3.9}]]] cal_code
} -result 19

test tune-bench-headroom-edge {code 28 leaves 3 codes of headroom and code 29 leaves 2} -body {
    set at28 [figures_of head28 [gains [curve_at 28]]]
    set at29 [figures_of head29 [gains [curve_at 29]]]
    list [dict get $at28 cal_code] [dict get $at28 ref_headroom_codes] [dict get $at29 cal_code] \
        [dict get $at29 ref_headroom_codes]
} -result {28 3 29 2}

test tune-bench-floor-edge {code 2 leaves 2 codes below it and code 1 leaves 1} -body {
    set at2 [figures_of floor2 [gains [curve_at 2]]]
    set at1 [figures_of floor1 [gains [curve_at 1]]]
    list [dict get $at2 cal_code] [dict get $at2 ref_floor_codes] [dict get $at1 cal_code] [dict get $at1 ref_floor_codes]
} -result {2 2 1 1}

test tune-bench-passed {vcm and the supply current are printed as the deck wrote them} -body {
    near [figures_of passed [gains [falling_curve 0.35]]] {vcm_v 0.62 idd_ua 368}
} -result ok

test tune-bench-full {a rise among the visited codes makes a full search of 32 codes} -body {
    set figures [figures_of full [gains [edited [falling_curve 0.35] {23 5.0}]]]
    near $figures {cal_code 18 cal_full_search 1 codes_run 32}
} -result ok

# Runs that must fail
proc broken {name edits {curve ""}} {
    if {$curve eq ""} {
        set curve [falling_curve 0.35]
    }
    set table [gains $curve]
    lassign [visit_order $table] order code full
    bbs::tune::replay [bbs::tune::read_visits [file join [write_run $name $table $order $code $full $edits] tune.txt]]
}

test tune-bench-missing {a run without its tune.txt fails} -body {
    bbs::tune::read_visits [file join $scratch nowhere tune.txt]
} -returnCodes error -match glob -result {tune run * is missing}

test tune-bench-garbled {a line that is not 'name = number' fails} -body {
    broken garbled {9 "gain640 = -0.2.3"}
} -returnCodes error -match glob -result {*line 9: 'gain640 = -0.2.3' is not 'name = number'}

test tune-bench-nan {a gain that is not a number fails} -body {
    broken nan {10 "gain900 = nan"}
} -returnCodes error -match glob -result {*line 10: *}

test tune-bench-short {a record without its 900 kHz gain fails} -body {
    broken short {10 drop}
} -returnCodes error -match glob -result {*not whole visit records*}

test tune-bench-empty {a run with no visit fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    set fh [open [file join $folder tune.txt] w]
    puts $fh "result_code = 1\nresult_full = 0\nvisits = 0\nvcm_v = 0.6\nidd_ua = 368"
    close $fh
    bbs::tune::read_visits [file join $folder tune.txt]
} -returnCodes error -match glob -result {*not whole visit records*}

test tune-bench-frequency {a gain read at the wrong frequency fails} -body {
    broken frequency {4 "f615 = 6.2e5"}
} -returnCodes error -match glob -result {visit 1: f615 is 6.2e5 Hz, not 615e3 Hz}

test tune-bench-numbering {visits out of order fail} -body {
    broken numbering {11 "visit = 3"}
} -returnCodes error -match glob -result {visit 2 is numbered 3*}

test tune-bench-repeat {a code run twice fails} -body {
    broken repeat {12 "k = 0"}
} -returnCodes error -match glob -result {visit 2: code 0 was already run}

test tune-bench-fraction {a code that is not whole fails} -body {
    broken fraction {2 "k = 0.5"}
} -returnCodes error -match glob -result {visit 1: code 0.5 is not a whole number*}

test tune-bench-count {a visit count that differs from the records fails} -body {
    set table [gains [falling_curve 0.35]]
    lassign [visit_order $table] order code full
    set lines [expr {10 * [llength $order] + 3}]
    broken count [list $lines "visits = [expr {[llength $order] + 1}]"]
} -returnCodes error -match glob -result {the deck counts * visits and printed *}

test tune-bench-other-code {a deck that chose another code than the search fails} -body {
    set table [gains [falling_curve 0.35]]
    lassign [visit_order $table] order code full
    broken other [list [expr {10 * [llength $order] + 1}] "result_code = [expr {$code + 1}]"]
} -returnCodes error -match glob -result {the deck chose code 19 *, the search code 18 *}

test tune-bench-other-full {a deck that claims a full search the search did not make fails} -body {
    set table [gains [falling_curve 0.35]]
    lassign [visit_order $table] order code full
    broken otherfull [list [expr {10 * [llength $order] + 2}] "result_full = 1"]
} -returnCodes error -match glob -result {the deck chose code 18 (full search 1)*}

test tune-bench-skipped {a deck that skipped a code the search needs fails} -body {
    set table [gains [falling_curve 0.35]]
    lassign [visit_order $table] order code full
    set order [lrange $order 0 end-1]
    bbs::tune::replay [bbs::tune::read_visits [file join [write_run skipped $table $order $code $full] tune.txt]]
} -returnCodes error -match glob -result {the search needs code *, which the deck did not run}

test tune-bench-extra {a deck that ran a code the search does not visit fails} -body {
    set table [gains [falling_curve 0.35]]
    lassign [visit_order $table] order code full
    lappend order 2
    bbs::tune::replay [bbs::tune::read_visits [file join [write_run extra $table $order $code $full] tune.txt]]
} -returnCodes error -match glob -result {the deck ran codes {*2*} and the search visits *}

test tune-bench-no-reference {a run without code 31 fails} -body {
    set table [gains [falling_curve 0.35]]
    lassign [visit_order $table] order code full
    set order [lsearch -all -inline -not -exact $order 31]
    bbs::tune::replay [bbs::tune::read_visits [file join [write_run noref $table $order $code $full] tune.txt]]
} -returnCodes error -match glob -result {the search needs code 31, which the deck did not run}

# Measurement script as signoff runs it
test tune-bench-post-figures {the post script prints the figures of a run folder} -body {
    set folder [file join $scratch postgood]
    file mkdir $folder
    file copy -force [file join $root tests cases tune_tt.txt] [file join $folder tune.txt]
    file copy -force [file join $root tests cases runlog_clean.txt] [file join $folder run.log]
    set lines [split [string trim [exec tclsh $post $folder]] \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^[a-z0-9_]+ = [-0-9.e+]+$}]] [llength $lines]
} -result {{cal_code = 14} 13 13}

test tune-bench-post-fails {the post script exits non-zero on a garbled run} -body {
    set folder [write_run postbad [gains [falling_curve 0.35]] {0 31} 18 0 {3 "f10 = ten"}]
    catch {exec tclsh $post $folder} message options
    list [lindex [dict get $options -errorcode] 0] [string match "*tune_post: *'f10 = ten' is not*" $message]
} -result {CHILDSTATUS 1}

test tune-bench-post-fallback {the post script exits non-zero when an operating point came from a transient} -body {
    set folder [file join $scratch postfallback]
    file mkdir $folder
    file copy -force [file join $root tests cases tune_tt.txt] [file join $folder tune.txt]
    file copy -force [file join $root tests cases runlog_fallback.txt] [file join $folder run.log]
    catch {exec tclsh $post $folder} message options
    list [lindex [dict get $options -errorcode] 0] [string match "*tune_post: *transient fallback*" $message]
} -result {CHILDSTATUS 1}

# Deck's own search on the stand-in filter of tests/filter_standin.tcl; the control loop is the deck's own
proc deck_figures {name curve {settings {}}} {
    puts "tune bench: stand-in deck $name"
    set folder [standin_deck tune.sp [file join $::scratch deck_$name] $curve 0 $settings]
    bbs::tune::replay [bbs::tune::read_visits [file join $folder tune.txt]]
}

test tune-bench-deck-bisects {the deck bisects a falling curve to the code the search takes} -constraints ngspice -body {
    near [deck_figures falling [falling_curve 0.35]] {cal_code 18 cal_atten_db 4.55 cal_full_search 0 codes_run 7} 1e-4
} -result ok

test tune-bench-deck-lower {the deck takes the lower code of its bracket when it is nearer} -constraints ngspice -body {
    dict get [deck_figures lower [edited [falling_curve 0.35] {17 4.85 18 4.6 19 4.3 20 3.9}]] cal_code
} -result 18

test tune-bench-deck-upper {the deck takes the upper code of its bracket when it is nearer} -constraints ngspice -body {
    dict get [deck_figures upper [edited [falling_curve 0.35] {17 4.85 18 4.7 19 4.4 20 3.9}]] cal_code
} -result 19

# Every code is read in a full search, so each code's figure checks the five pins at that code
test tune-bench-deck-full {the deck searches all 32 codes when a visited code rises, and each reads its own curve value} -constraints ngspice -body {
    set curve [edited [falling_curve 0.35] {23 5.0}]
    set figures [deck_figures full $curve]
    set table [bbs::tune::by_code [bbs::tune::read_visits [file join $scratch deck_full tune.txt]]]
    set wrong {}
    for {set code 0} {$code < 32} {incr code} {
        if {abs([bbs::tune::recorded $table $code] - [lindex $curve $code]) > 1e-4} {
            lappend wrong $code
        }
    }
    list [near $figures {cal_code 18 cal_full_search 1 codes_run 32} 1e-4] $wrong
} -result {ok {}}

# At ss_cold the pins follow the 1.14 V supply, vcm shows both reference currents with the PTAT one
# at 24.25 uA x 243.15 / 300.15, and the supply draws 114 uA
test tune-bench-deck-corner {at ss_cold's supply, temperature and references the deck takes the same code and reads the references} -constraints ngspice -body {
    set figures [deck_figures corner [falling_curve 0.35] {".param vdd=1.14 iptat_ua=24.25 iconst_ua=49.0" ".temp -30"}]
    set vcm [expr {24.25e-3 * 243.15 / 300.15 + 10 * 49e-3}]
    near $figures [list cal_code 18 cal_atten_db 4.55 codes_run 7 vcm_v $vcm idd_ua 114] 1e-4
} -result ok

# Curve chosen at code 2: the bisection visits 0, 31, 15, 7, 3, 1 and 2, and codes 7 and 15 read under 1 dB
proc wide_curve {at15} {
    set curve {5.2 4.9 4.55 4.0 3.0 2.0 1.0 0.5 0.48 0.46 0.44 0.42 0.40 0.38 0.36}
    lappend curve $at15
    for {set code 16} {$code < 31} {incr code} {
        lappend curve [expr {0.02 * (31 - $code)}]
    }
    lappend curve 0.0
}

test tune-bench-deck-floor {a rise that ends just under the 1 dB floor is ripple and makes no full search} -constraints ngspice -body {
    near [deck_figures floor_under [wide_curve 0.99]] {cal_code 2 cal_full_search 0 codes_run 7} 1e-4
} -result ok

test tune-bench-deck-floor-past {a rise that ends just past the 1 dB floor makes a full search} -constraints ngspice -body {
    near [deck_figures floor_past [wide_curve 1.01]] {cal_code 2 cal_full_search 1 codes_run 32} 1e-4
} -result ok

# Curve chosen at code 27 whose code 0 reads near 40 dB and code 15, visited next, 41 dB
proc narrow_curve {at0} {
    set curve [list $at0]
    for {set code 1} {$code < 15} {incr code} {
        lappend curve [expr {45.0 - 0.1 * $code}]
    }
    lappend curve 41.0
    for {set code 16} {$code < 28} {incr code} {
        lappend curve [expr {4.5 + (27 - $code) * 2.0}]
    }
    lappend curve 2.5 1.5 0.7 0.0
}

test tune-bench-deck-ceiling {a rise that starts just past the 40 dB ceiling is stopband and makes no full search} -constraints ngspice -body {
    near [deck_figures ceiling_past [narrow_curve 40.01]] {cal_code 27 cal_full_search 0} 1e-4
} -result ok

test tune-bench-deck-ceiling-under {a rise that starts just under the 40 dB ceiling makes a full search} -constraints ngspice -body {
    near [deck_figures ceiling_under [narrow_curve 39.99]] {cal_code 27 cal_full_search 1 codes_run 32} 1e-4
} -result ok

# The filter is fed as the receiver feeds it, with no bench-only bias left
test tune-bench-no-bench-bias {the deck instantiates chanfilt and drives no ibias, vrefn or vrefp net} -body {
    set fh [open [file join $root benches tune.sp]]
    set deck [read $fh]
    close $fh
    list [regexp -line {^xdut .* chanfilt$} $deck] [regexp -nocase {ibias|vref|ota_refs|ota_bias} $deck]
} -result {1 0}

cleanupTests

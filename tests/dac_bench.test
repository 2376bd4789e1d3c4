# DAC bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_helpers.tcl]
source [file join $root benches dac_measure.tcl]
set dac_post [file join $root benches dac_post.tcl]
set spec [::bbs::dac::read_spec [file join $root spec dac.tsv]]
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

# Corners as signoff passes them to a post script
set corners {
    tt {SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_IPTAT_UA 25.0 SIGNOFF_ICONST_UA 50.0}
    ss_cold {SIGNOFF_CORNER ss_cold SIGNOFF_TEMP -30 SIGNOFF_IPTAT_UA 24.25 SIGNOFF_ICONST_UA 49.0}
    ss_hot {SIGNOFF_CORNER ss_hot SIGNOFF_TEMP 85 SIGNOFF_IPTAT_UA 24.25 SIGNOFF_ICONST_UA 49.0}
}

# Run a script with a corner's variables set, or with some of them changed or dropped
proc at_corner {name body {changes {}}} {
    set saved [array get ::env SIGNOFF_*]
    foreach variable [array names ::env SIGNOFF_*] {
        unset ::env($variable)
    }
    dict for {variable value} [dict merge [dict get $::corners $name] $changes] {
        if {$value ne "drop"} {
            set ::env($variable) $value
        }
    }
    try {
        uplevel 1 $body
    } finally {
        foreach variable [array names ::env SIGNOFF_*] {
            unset ::env($variable)
        }
        array set ::env $saved
    }
}

# Limit of a row in signoff/filter.toml
proc row_limit {row key} {
    set name ""
    foreach line [split [slurp [file join $::root signoff filter.toml]] \n] {
        if {[string trim $line] eq {[[spec]]}} {
            set name ""
        } elseif {[regexp {^name = "(\w+)"} $line -> value]} {
            set name $value
        } elseif {$name eq $row && [regexp "^$key = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "signoff/filter.toml gives row $row no $key"
}

# gm curve from 40 uS with the step of every code in percent, and unit currents on the ideal DAC at tt
proc curve {steps} {
    set gms [list 40.0]
    foreach step $steps {
        lappend gms [expr {[lindex $gms end] * (1.0 + $step / 100.0)}]
    }
    return $gms
}

proc even {step} {
    lrepeat 31 $step
}

proc ideal_tt {} {
    lmap ratio [::bbs::dac::ratios 1.5 0.8] {expr {6.8 * $ratio}}
}

# Write a run as the deck prints it; edits replace or drop lines by their number from 1
proc write_run {name gms {units {}} {edits {}}} {
    if {![llength $units]} {
        set units [ideal_tt]
    }
    set lines {}
    for {set code 0} {$code < [llength $gms]} {incr code} {
        foreach {key value} [list code $code unit_ua [lindex $units $code] gm_us [lindex $gms $code]] {
            lappend lines [format "%s = %.12e" $key $value]
        }
    }
    foreach number [lsort -integer -decreasing [dict keys $edits]] {
        set index [expr {$number - 1}]
        if {[dict get $edits $number] eq "drop"} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index [dict get $edits $number]
        }
    }
    set path [folder $name]
    spill [file join $path dac.txt] [join $lines \n]\n
    file copy [file join $::root tests cases runlog_clean.txt] [file join $path run.log]
    return $path
}

# Figures of a run folder at a corner
proc measure {path {corner tt}} {
    at_corner $corner {
        set result [dacbench::figures [dacbench::read_codes [file join $path dac.txt]] $::spec [dacbench::corner]]
    }
    return $result
}

proc checks {figures expected {tolerance 1e-9}} {
    foreach {name value} $expected {
        set verdict [near $figures $name $value $tolerance]
        if {$verdict ne "ok"} {
            return $verdict
        }
    }
    return ok
}

# Hand-checked run, tests/cases/dac_tt.txt: gm is 40 uS + 0.5 uS per code but 48.1 uS at code 16.
# Steps: 0.5/40 = 1.25% at code 0, 0.6/47.5 = 1.263158% at code 15, 0.4/48.1 = 0.83% at code 16, the rest
# smaller, so the largest is at 15. Range 55.5/40 = 1.3875. At tt the mix is 0.814 + 0.186 = 1, so the ideal
# unit is 6.8 x 0.8 = 5.44 uA at code 0 and 8.16 uA at code 31; the run's 5.4672 uA is 0.5% above and
# 8.0784 uA is 1% below.
test dac-bench-hand {the hand-checked run gives its figures} -body {
    set path [folder hand]
    file copy [file join $root tests cases dac_tt.txt] [file join $path dac.txt]
    checks [measure $path] {gm_step_max_pct 1.2631578947368 gm_step_at 15 gm_range 1.3875 monotonic 1
        gm_code0_us 40 gm_code31_us 55.5 unit_code0_ua 5.4672 unit_code31_ua 8.0784
        unit_err_code0_pct 0.5 unit_err_code31_pct -1.0}
} -result ok

# At ss_cold the mix is 0.814 x 24.25/25 x 243.15/300.15 + 0.186 x 49/50 = 0.639635 + 0.18228 = 0.821915,
# so the ideal unit at code 0 is 5.44 x 0.821915 = 4.471216 uA, and 5.4672 uA is 22.2755% above it.
test dac-bench-ideal-cold {the ideal unit current takes the corner's temperature and references} -body {
    set path [folder hand_cold]
    file copy [file join $root tests cases dac_tt.txt] [file join $path dac.txt]
    checks [measure $path ss_cold] {unit_err_code0_pct 22.2755} 1e-3
} -result ok

# Limits
test dac-bench-step-past {a step of 1.3001% is printed as it is and lies past the step rows} -body {
    set figures [measure [write_run step_past [curve [lreplace [even 1.2] 9 9 1.3001]]]]
    set step [dict get $figures gm_step_max_pct]
    list [format %.4f $step] [dict get $figures gm_step_at] [expr {$step > [row_limit dac_gm_step max]}] \
        [expr {$step > [row_limit dac_gm_step_corners max]}]
} -result {1.3001 9 1 1}

test dac-bench-step-inside {a step of 1.2999% lies inside the step rows} -body {
    set figures [measure [write_run step_inside [curve [lreplace [even 1.2] 9 9 1.2999]]]]
    set step [dict get $figures gm_step_max_pct]
    list [format %.4f $step] [expr {$step <= [row_limit dac_gm_step max]}] \
        [expr {$step <= [row_limit dac_gm_step_corners max]}]
} -result {1.2999 1 1}

test dac-bench-range-past {a range of 1.4499 lies past the range row} -body {
    set step [expr {100.0 * (pow(1.4499, 1.0 / 31) - 1.0)}]
    set range [dict get [measure [write_run range_past [curve [even $step]]]] gm_range]
    list [format %.4f $range] [expr {$range < [row_limit dac_gm_range min]}]
} -result {1.4499 1}

test dac-bench-range-inside {a range of 1.4501 lies inside the range row} -body {
    set step [expr {100.0 * (pow(1.4501, 1.0 / 31) - 1.0)}]
    set range [dict get [measure [write_run range_inside [curve [even $step]]]] gm_range]
    list [format %.4f $range] [expr {$range >= [row_limit dac_gm_range min]}]
} -result {1.4501 1}

# Largest step among unequal ones, at a low code and at a high code
test dac-bench-largest-low {the largest step is found at a low code before a smaller high one} -body {
    set figures [measure [write_run largest_low [curve [lreplace [lreplace [even 1.2] 2 2 1.28] 28 28 1.25]]]]
    list [format %.4f [dict get $figures gm_step_max_pct]] [dict get $figures gm_step_at]
} -result {1.2800 2}

test dac-bench-largest-high {the largest step is found at a high code after a smaller low one} -body {
    set figures [measure [write_run largest_high [curve [lreplace [lreplace [even 1.2] 2 2 1.25] 28 28 1.28]]]]
    list [format %.4f [dict get $figures gm_step_max_pct]] [dict get $figures gm_step_at]
} -result {1.2800 28}

# Monotonicity
test dac-bench-falling {a falling step gives monotonic 0} -body {
    set figures [measure [write_run falling [curve [lreplace [even 1.2] 10 10 -0.1]]]]
    list [dict get $figures monotonic] [format %.4f [dict get $figures gm_step_max_pct]]
} -result {0 1.2000}

test dac-bench-flat {a step of exactly zero gives monotonic 0} -body {
    dict get [measure [write_run flat [curve [lreplace [even 1.2] 20 20 0]]]] monotonic
} -result 0

test dac-bench-rising {a curve rising at every step gives monotonic 1} -body {
    dict get [measure [write_run rising [curve [even 0.01]]]] monotonic
} -result 1

# Runs that must fail
test dac-bench-missing {a run without its dac.txt fails} -body {
    measure [folder missing]
} -returnCodes error -match glob -result {DAC run * is missing}

test dac-bench-empty {an empty dac.txt fails} -body {
    set path [folder empty]
    spill [file join $path dac.txt] ""
    measure $path
} -returnCodes error -match glob -result {*holds 0 values, 32 codes of 3 expected}

test dac-bench-short {a run that stops at code 30 fails} -body {
    measure [write_run short [lrange [curve [even 1.2]] 0 30]]
} -returnCodes error -match glob -result {*holds 93 values, 32 codes of 3 expected}

test dac-bench-long {a run with a code 32 fails} -body {
    measure [write_run long [concat [curve [even 1.2]] 60.0] [concat [ideal_tt] 8.2]]
} -returnCodes error -match glob -result {*holds 99 values, 32 codes of 3 expected}

test dac-bench-record {a record without its gm fails} -body {
    measure [write_run record [curve [even 1.2]] {} {6 drop}]
} -returnCodes error -match glob -result {*holds 95 values, 32 codes of 3 expected}

test dac-bench-swapped {a gm where the unit current belongs fails} -body {
    measure [write_run swapped [curve [even 1.2]] {} {5 "gm_us = 40.5"}]
} -returnCodes error -match glob -result {*line 5: gm_us found where unit_ua of code 1 was expected}

test dac-bench-order {codes out of order fail} -body {
    measure [write_run order [curve [even 1.2]] {} {7 "code = 3.000000000000e+00"}]
} -returnCodes error -match glob -result {*line 7: code 3.000000000000e+00 found where code 2 was expected}

test dac-bench-garbled {a line that is not 'name = number' fails} -body {
    measure [write_run garbled [curve [even 1.2]] {} {9 "gm_us = 4.1.2"}]
} -returnCodes error -match glob -result {*line 9: 'gm_us = 4.1.2' is not 'name = number'}

test dac-bench-nan {a gm that is not a number fails} -body {
    measure [write_run nan [curve [even 1.2]] {} {12 "gm_us = nan"}]
} -returnCodes error -match glob -result {*line 12: 'gm_us = nan' is not 'name = number'}

test dac-bench-zero-gm {a gm of zero fails} -body {
    measure [write_run zero_gm [curve [even 1.2]] {} {3 "gm_us = 0"}]
} -returnCodes error -match glob -result {*line 3: gm_us of code 0 is 0, not positive}

test dac-bench-negative-unit {a negative unit current fails} -body {
    measure [write_run negative_unit [curve [even 1.2]] {} {95 "unit_ua = -8.16"}]
} -returnCodes error -match glob -result {*line 95: unit_ua of code 31 is -8.16, not positive}

test dac-bench-no-corner {every corner variable that is missing fails} -body {
    set path [write_run no_corner [curve [even 1.2]]]
    set messages {}
    foreach variable {SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_IPTAT_UA SIGNOFF_ICONST_UA} {
        at_corner tt {
            catch {dacbench::corner} message
        } [list $variable drop]
        lappend messages [string match "$variable is not set*" $message]
    }
    return $messages
} -result {1 1 1 1}

test dac-bench-garbled-corner {a reference current that is not a number fails} -body {
    at_corner tt {dacbench::corner} {SIGNOFF_IPTAT_UA 25uA}
} -returnCodes error -result {SIGNOFF_IPTAT_UA is '25uA', not a number}

# Post script as signoff runs it
proc run_post {path corner {changes {}}} {
    puts "  dac_post.tcl in [file tail $path]"
    flush stdout
    at_corner $corner {
        set status [catch {exec [info nameofexecutable] $::dac_post $path 2>@1} output]
    } $changes
    list $status $output
}

test dac-bench-post-figures {the post script prints the ten figures of a run folder} -body {
    set path [folder post]
    file copy [file join $root tests cases dac_tt.txt] [file join $path dac.txt]
    file copy [file join $root tests cases runlog_clean.txt] [file join $path run.log]
    lassign [run_post $path tt] status output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = [-0-9.e+]+$} $line -> name]} {
            lappend names $name
        }
    }
    list $status $names
} -result {0 {gm_step_max_pct gm_step_at gm_range monotonic gm_code0_us unit_code0_ua unit_err_code0_pct gm_code31_us unit_code31_ua unit_err_code31_pct}}

test dac-bench-post-falls {the post script names the codes where gm does not rise} -body {
    lassign [run_post [write_run post_falls [curve [lreplace [lreplace [even 1.2] 10 10 -0.1] 20 20 0]]] tt] status output
    list $status [lsearch -inline [split $output \n] "dac: gm does not rise*"] [string match "*monotonic = 0*" $output]
} -result {0 {dac: gm does not rise from codes 10, 20 to the next} 1}

test dac-bench-post-garbled {the post script exits non-zero on a garbled run} -body {
    lassign [run_post [write_run post_garbled [curve [even 1.2]] {} {9 "gm_us = ten"}] tt] status output
    list $status [string match "*dac_post: *line 9*" $output]
} -result {1 1}

test dac-bench-post-fallback {the post script exits non-zero when an operating point came from a transient} -body {
    set path [write_run post_fallback [curve [even 1.2]]]
    file copy -force [file join $root tests cases runlog_fallback.txt] [file join $path run.log]
    lassign [run_post $path tt] status output
    list $status [string match "*dac_post: *not solved at DC: ngspice notes its transient fallback (*) 1 time(s)*" $output]
} -result {1 1}

test dac-bench-post-no-log {the post script exits non-zero without the run log} -body {
    set path [write_run post_no_log [curve [even 1.2]]]
    file delete [file join $path run.log]
    lassign [run_post $path tt] status output
    list $status [string match "*dac_post: no run log*" $output]
} -result {1 1}

test dac-bench-post-no-corner {the post script exits non-zero without the corner's references} -body {
    lassign [run_post [write_run post_no_corner [curve [even 1.2]]] tt {SIGNOFF_ICONST_UA drop}] status output
    list $status [string match "*dac_post: SIGNOFF_ICONST_UA is not set*" $output]
} -result {1 1}

# The deck's own loop on stand-in cells: the bias cell is an ideal DAC and reference mix decoded from the
# code pins, and the OTA's gm is 6 S per A of its ibias current. The loop must read all 32 codes in order.
proc standin_deck {path} {
    set pins {}
    for {set index 1} {$index <= 16} {incr index} {
        lappend pins o$index
    }
    set lines [list "* Stand-in bias cell: ideal DAC and reference mix" \
        ".subckt bias vdd vss iptat iconst c4 c3 c2 c1 c0 vcm vrefn vrefp $pins" \
        "rptat iptat vss 10k" "rconst iconst vss 10k" \
        "bcode code vss v = (16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)) / v(vdd)" \
        [format "bmix mix vss v = %s * v(iptat) / 10k / %su + (1 - %s) * v(iconst) / 10k / %su" \
            [dict get $::spec phi] [dict get $::spec iptat_nom_ua] [dict get $::spec phi] [dict get $::spec iconst_nom_ua]]]
    foreach pin $pins {
        lappend lines [format "b%s vdd %s i = %su * %s * pow(%s, v(code) / 31) * v(mix)" $pin $pin \
            [dict get $::spec nominal_ua] [dict get $::spec low] [dict get $::spec span]]
    }
    lappend lines "vcmset vcm vss dc 0.6" "vrn vrefn vss dc 0.44" "vrp vdd vrefp dc 0.3" ".ends" "" \
        "* Stand-in OTA: gm of 6 S per A of bias" \
        ".subckt ota vdd vss inp inn outp outn vcm ibias vrefn vrefp" "rib ibias vss 10k" \
        "bop vss outp i = 6 * v(ibias) / 10k * (v(inp) - v(inn))" \
        "bon vss outn i = -6 * v(ibias) / 10k * (v(inp) - v(inn))" ".ends"
    spill [file join $path standin.sp] [join $lines \n]\n

    # Take the deck whole but for its cells, at ss_hot as signoff would set it
    set deck [slurp [file join $::root benches dac.sp]]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    foreach {from to} [list {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt} ".lib $library tt" \
            ".include ../build/netlist/bias.spice" ".include standin.sp" ".include ../build/netlist/ota.spice" "" \
            ".include code_bits.sp" ".include [file join $::root benches code_bits.sp]" \
            "\n.end\n" "\n.param vdd=1.14 iptat_ua=24.25 iconst_ua=49.0\n.temp 85\n.end\n"] {
        if {[string first $from $deck] < 0} {
            error "benches/dac.sp has no '[string trim $from]'"
        }
        set deck [string map [list $from $to] $deck]
    }
    spill [file join $path dac.sp] $deck
}

# Run the stand-in deck once for both cases
proc deck_run {} {
    if {![info exists ::deck_folder]} {
        set path [folder deck]
        simulate [standin_deck $path] $path
        set ::deck_folder $path
    }
    return $::deck_folder
}

test dac-bench-deck-loop {the deck's loop reads all 32 codes in order, each at the ideal DAC's current} -constraints ngspice -body {
    set path [deck_run]
    set codes [dacbench::read_codes [file join $path dac.txt]]
    at_corner ss_hot {
        set ideal [dacbench::ideal_units $spec [dacbench::corner]]
    }
    set worst 0.0
    foreach unit [dict get $codes units] gm [dict get $codes gms] expected $ideal {
        set worst [expr {max($worst, abs($unit / $expected - 1.0), abs($gm / (6.0 * $unit) - 1.0))}]
    }
    list [llength [dict get $codes units]] [expr {$worst < 1e-6}]
} -result {32 1}

test dac-bench-deck-figures {the stand-in's figures are those of the ideal DAC} -constraints ngspice -body {
    set path [deck_run]
    # Steps of 1.5^(1/31) - 1 = 1.3164%, range 1.5, no error against the ideal at ss_hot
    checks [measure $path ss_hot] [list gm_step_max_pct [expr {100.0 * (pow(1.5, 1.0 / 31) - 1.0)}] gm_range 1.5 \
        monotonic 1 unit_err_code0_pct 0 unit_err_code31_pct 0] 1e-4
} -result ok

file delete -force $scratch
cleanupTests

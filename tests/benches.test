# OTA bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ota_measure.tcl]
set cases [file join $root tests cases]
set post [file join $root benches ota_post.tcl]
set netlist [file join $root build netlist ota.spice]
set env(OMP_NUM_THREADS) 1

# Listed misses: cases that fail today, kept in and reported, with the reason
set misses {}

# Make a scratch folder beside the system's temporary files
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] benches_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set serial 0

set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * 600e3}]
set node 10e-12

# Read and write whole files
proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc spill {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Make a fresh folder under the scratch folder
proc folder {name} {
    set path [file join $::scratch [incr ::serial]_$name]
    file mkdir $path
    return $path
}

# Read the limits of the rows in signoff/ota.toml
proc row_limits {} {
    set limits {}
    set name {}
    foreach line [split [slurp [file join $::root signoff ota.toml]] \n] {
        if {[string trim $line] eq {[[spec]]}} {
            set name {}
        } elseif {[regexp {^name = "(\w+)"} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^(figure|min|max) = "?([^"]+)"?$} $line -> key value]} {
            dict set limits $name $key $value
        }
    }
    return $limits
}

# Tell whether a value lies outside a row's limits
proc outside {row value} {
    set limits [dict get [row_limits] $row]
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return 1
    }
    if {[dict exists $limits max] && $value > [dict get $limits max]} {
        return 1
    }
    return 0
}

# Run ngspice on a deck in a folder and fail on any error line
proc simulate {deck folder} {
    puts "  ngspice [file tail $deck] in [file tail $folder]"
    flush stdout
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "ngspice failed: $message (see $log)"
    }
    return $text
}

# Run a bench's post in a folder and return its figures as a dict
proc figures {bench folder {home {}}} {
    if {$home eq ""} {
        set home $::root
    }
    set here [pwd]
    cd $home
    set status [catch {exec [info nameofexecutable] $::post $bench $folder 2>@1} output]
    cd $here
    if {$status} {
        error "post failed: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Parameters of the behavioural stand-in
set standin {
    gm0 20e-6 pole_tau 0 zero_tau 0 cubic 0 gout 2e-9 cm_offset 3e-3
    detector_gm 10e-6 cmfb_r 100e3 cmfb_c 1e-12 drive_gm 10e-6
    pair_vds_a 0.27 pair_vds_b 0.28 source_drop_a 0.31 source_drop_b 0.33
    gate_tau 1e-15 nboost_a 15 nboost_b 20 pboost_a 12 pboost_b 30
}

# Write a copy of a bench deck with its includes made whole and the OTA replaced
proc bench_deck {bench folder dut} {
    set text [slurp [file join $::root benches ota_$bench.sp]]
    foreach {from to} [list \
        ".include ota_bias.sp\n" ".include [file join $::root benches ota_bias.sp]\n" \
        ".include ../build/netlist/ota.spice\n" $dut] {
        if {[string first $from $text] < 0} {
            error "ota_$bench.sp has no line [string trim $from]"
        }
        set text [string map [list $from $to] $text]
    }
    return [spill [file join $folder deck.sp] $text]
}

# Write a bench deck that holds the stand-in
proc standin_deck {bench folder changes} {
    set params ".param"
    dict for {name value} [dict merge $::standin $changes] {
        append params [format " %s=%.12g" $name $value]
    }
    return [bench_deck $bench $folder ".include [file join $::cases bench_standin.sp]\n$params\n"]
}

# Run a bench on the stand-in and return its figures
proc standin_run {bench name changes} {
    set folder [folder $name]
    simulate [standin_deck $bench $folder $changes] $folder
    return [figures $bench $folder]
}

# Stand-in pole or zero for a gm phase in degrees
proc time_constant {degrees} {
    return [expr {tan(abs($degrees) * $::pi / 180.0) / $::omega}]
}

# Lead in degrees from an output conductance on the node
proc conductance_lead {gout} {
    return [expr {$gout / ($::omega * $::node) * 180.0 / $::pi}]
}

# Loop parameters for a margin at a crossing frequency
# T(s) = K / (s (1 + s tau)) with K = detector_gm drive_gm cmfb_r / 1 pF and tau = cmfb_r cmfb_c.
proc loop_for {margin crossing} {
    set w [expr {2.0 * $::pi * $crossing}]
    set tau [expr {tan((90.0 - $margin) * $::pi / 180.0) / $w}]
    set gain [expr {$w * sqrt(1.0 + pow($w * $tau, 2))}]
    set resistance 100e3
    return [list cmfb_r $resistance cmfb_c [expr {$tau / $resistance}] detector_gm 10e-6 \
        drive_gm [expr {$gain * 1e-12 / (10e-6 * $resistance)}]]
}

# Cubic coefficient for a compression amplitude
proc cubic_for {amplitude} {
    return [expr {(1.0 - pow(10.0, -1.0 / 20.0)) / (0.75 * $amplitude * $amplitude)}]
}

# Check a figure against its hand value
proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name not printed"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, hand value $expected"
    }
    return ok
}

# Run a case, or report it as a listed miss
proc check {name description body} {
    if {![dict exists $::misses $name]} {
        uplevel 1 [list test $name $description -body $body -result ok]
        return
    }
    set status [catch {uplevel #0 $body} result]
    if {$status in {0 2} && $result eq "ok"} {
        uplevel 1 [list test $name "$description (listed miss now passes: take it off the list)" -body {return passes} -result ok]
    } else {
        puts "listed miss $name: [dict get $::misses $name] (got: $result)"
    }
}

# Table reading
test benches-table-complex {a complex table reads as pairs} -body {
    set path [spill [file join [folder table] t.txt] " frequency i(vop) i(vop) v(a)\n 6e5 1e-5 -2e-8 0.4\n"]
    set table [otabench::read_table $path]
    list [dict get $table scale] [dict get $table i(vop)] [dict get $table v(a)]
} -result {6e5 {{1e-5 -2e-8}} 0.4}

test benches-table-missing {a missing table fails} -body {
    otabench::read_table [file join $scratch nothere.txt]
} -returnCodes error -match glob -result {cannot read*}

test benches-table-garbled {a garbled number fails} -body {
    otabench::read_table [spill [file join [folder table] t.txt] " frequency v(a)\n 6e5 0.4x\n"]
} -returnCodes error -match glob -result {*not a number*}

test benches-table-nan {a nan fails} -body {
    otabench::read_table [spill [file join [folder table] t.txt] " frequency v(a)\n 6e5 nan\n"]
} -returnCodes error -match glob -result {*not a number*}

test benches-table-short {a short line fails} -body {
    otabench::read_table [spill [file join [folder table] t.txt] " frequency v(a) v(b)\n 6e5 0.4\n"]
} -returnCodes error -match glob -result {*2 fields, 3 expected}

test benches-table-empty {a table with no data fails} -body {
    otabench::read_table [spill [file join [folder table] t.txt] " frequency v(a)\n"]
} -returnCodes error -match glob -result {*holds no data}

# Worst picks
test benches-least-orders {the least is found in both orders} -body {
    list [otabench::least {0.26 0.249} x] [otabench::least {0.249 0.26} x]
} -result {0.249 0.249}

test benches-greatest-orders {the greatest is found in both orders} -body {
    list [otabench::greatest {2.19 0.5} x] [otabench::greatest {0.5 2.19} x]
} -result {2.19 2.19}

test benches-least-empty {no values fail} -body {
    otabench::least {} x
} -returnCodes error -match glob -result {no values*}

test benches-least-garbled {a garbled value fails} -body {
    otabench::least {0.3 abc} x
} -returnCodes error -match glob -result {*not a number*}

test benches-excursion-orders {the largest distance is found in both orders} -body {
    list [format %.3f [otabench::excursion {0 1 2 3} {9 0.5 0.65 0.6} 0.6 1]] [format %.3f [otabench::excursion {0 1 2 3} {9 0.65 0.5 0.6} 0.6 1]]
} -result {0.100 0.100}

test benches-excursion-empty {a window with no samples fails} -body {
    otabench::excursion {0 1} {0.6 0.6} 0.6 2
} -returnCodes error -match glob -result {no samples*}

# Phase lag and gain
test benches-lag-sign {a gm lag prints positive and a gm lead negative} -body {
    set gm [list [expr {cos(-0.3 * $pi / 180)}] [expr {sin(-0.3 * $pi / 180)}]]
    set swapped [list [lindex $gm 0] [expr {-[lindex $gm 1]}]]
    list [format %.4f [otabench::lag $gm {0 0} 600e3 $node]] [format %.4f [otabench::lag $swapped {0 0} 600e3 $node]]
} -result {0.3000 -0.3000}

test benches-lag-conductance {an output conductance gives a lead of G/(wC)} -body {
    format %.5f [otabench::lag {20e-6 0} {3.7699e-9 0} 600e3 $node]
} -result -0.00573

test benches-gain {gain is gm over Yout in dB} -body {
    format %.3f [otabench::gain {20e-6 -1e-9} {2e-9 0}]
} -result 80.000

# Phase margin on synthetic loops
proc synthetic_loop {gain poles} {
    set frequencies {}
    set loop {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 20.0)}]
        set value [list $gain 0.0]
        foreach pole $poles {
            set value [otabench::div $value [list 1.0 [expr {$f / $pole}]]]
        }
        lappend frequencies $f
        lappend loop $value
    }
    return [list $frequencies $loop]
}

test benches-margin-two-poles {two poles give the hand margin} -body {
    # T = 1000 / ((1 + jf/1 kHz)(1 + jf/2 MHz)) crosses near 0.78 MHz
    lassign [synthetic_loop 1000.0 {1e3 2e6}] frequencies loop
    set hand {}
    set low 1e5
    set high 1e8
    for {set k 0} {$k < 100} {incr k} {
        set f [expr {sqrt($low * $high)}]
        if {1000.0 / (hypot(1, $f / 1e3) * hypot(1, $f / 2e6)) > 1.0} {
            set low $f
        } else {
            set high $f
        }
    }
    set hand [expr {180.0 - (atan($f / 1e3) + atan($f / 2e6)) * 180.0 / $pi}]
    set margin [otabench::phase_margin $frequencies $loop]
    expr {abs($margin - $hand) < 0.05 ? "ok" : "$margin against $hand"}
} -result ok

proc polar {magnitude degrees} {
    set angle [expr {$degrees * $::pi / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

test benches-margin-orders {the least margin of three crossings is kept in both orders} -body {
    set frequencies {1e3 2e3 3e3 4e3}
    set last [list [polar 2 -20] [polar 0.5 -40] [polar 2 -100] [polar 0.5 -140]]
    set first [list [polar 2 -100] [polar 0.5 -140] [polar 2 -40] [polar 0.5 -20]]
    list [format %.1f [otabench::phase_margin $frequencies $last]] [format %.1f [otabench::phase_margin $frequencies $first]]
} -result {60.0 60.0}

test benches-margin-positive {positive feedback at the low end fails} -body {
    otabench::phase_margin {1e3 1e4 1e5} {{-100 0} {-10 -1} {-0.1 -0.1}}
} -returnCodes error -match glob -result {*not negative*}

test benches-margin-never {a loop that stays above 1 fails} -body {
    otabench::phase_margin {1e3 1e4} {{100 0} {10 -1}}
} -returnCodes error -match glob -result {*never falls to 1*}

test benches-margin-weak {a loop below 1 at the low end fails} -body {
    otabench::phase_margin {1e3 1e4} {{0.5 0} {0.1 -1}}
} -returnCodes error -match glob -result {*below 1*}

# Compression on a synthetic cubic
proc cubic_sweep {cubic {reach 0.3}} {
    set xs {}
    set ys {}
    for {set k -75} {$k <= 75} {incr k} {
        set x [expr {$k * $reach / 75.0}]
        lappend xs $x
        lappend ys [expr {20e-6 * ($x - $cubic * $x * $x * $x)}]
    }
    return [list $xs $ys]
}

test benches-compression-cubic {a cubic compresses at the hand amplitude} -body {
    lassign [cubic_sweep [cubic_for 0.042]] xs ys
    format %.2f [expr {[otabench::compression $xs $ys] * 1e3}]
} -result 42.00

test benches-compression-beyond {a sweep too short to compress fails} -body {
    lassign [cubic_sweep [cubic_for 0.042] 0.03] xs ys
    otabench::compression $xs $ys
} -returnCodes error -match glob -result {no 1 dB compression*}

test benches-compression-unsorted {a sweep that does not rise fails} -body {
    lassign [cubic_sweep [cubic_for 0.042]] xs ys
    otabench::compression [lreverse $xs] $ys
} -returnCodes error -match glob -result {*does not rise*}

# Prediction file
proc predict_home {text} {
    set home [folder predict]
    file mkdir [file join $home spec]
    if {$text ne ""} {
        spill [file join $home spec ota_predict.tsv] $text
    }
    return $home
}

test benches-predict-read {the prediction is read past comments} -body {
    otabench::predicted_gm [file join [predict_home "# note\ngm_tt_us\t19.5\n"] spec ota_predict.tsv]
} -result 19.5

test benches-predict-missing {a missing prediction fails} -body {
    otabench::predicted_gm [file join [predict_home ""] spec ota_predict.tsv]
} -returnCodes error -match glob -result {cannot read*}

test benches-predict-garbled {a garbled prediction fails} -body {
    otabench::predicted_gm [file join [predict_home "gm_tt_us\tabout 20\n"] spec ota_predict.tsv]
} -returnCodes error -match glob -result {*not a number*}

test benches-predict-empty-value {a prediction with no value fails} -body {
    otabench::predicted_gm [file join [predict_home "gm_tt_us\t\n"] spec ota_predict.tsv]
} -returnCodes error -match glob -result {*not a number*}

test benches-predict-no-key {a file without gm_tt_us fails} -body {
    otabench::predicted_gm [file join [predict_home "gm_ss_us\t20\n"] spec ota_predict.tsv]
} -returnCodes error -match glob -result {*no gm_tt_us line}

test benches-predict-twice {a file with two predictions fails} -body {
    otabench::predicted_gm [file join [predict_home "gm_tt_us\t20\ngm_tt_us\t21\n"] spec ota_predict.tsv]
} -returnCodes error -match glob -result {*twice}

test benches-error-sign {the gm error is printed without its sign} -body {
    list [format %.3f [otabench::error_percent 19.8 20.0]] [format %.3f [otabench::error_percent 20.2 20.0]]
} -result {1.000 1.000}

# Small-signal bench on stand-ins
# The lead case is the inside case with its pole turned into a zero, placed just past the lead limit.
set gout_inside [expr {20e-6 / pow(10.0, 80.0 / 20.0)}]
set gm_degrees [expr {0.031 - [conductance_lead $gout_inside]}]
set inside_lag [expr {$gm_degrees - [conductance_lead $gout_inside]}]
set lead_lag [expr {-$gm_degrees - [conductance_lead $gout_inside]}]
set gout_past [expr {20e-6 / pow(10.0, 69.9 / 20.0)}]
set past_lag 0.26

set ac_inside [dict merge [list pole_tau [time_constant $gm_degrees] gout $gout_inside] [loop_for 65.0 2e6]]
set ac_past [dict merge [list pole_tau [time_constant [expr {$past_lag + [conductance_lead $gout_past]}]] gout $gout_past \
    pair_vds_a 0.26 pair_vds_b 0.249 source_drop_a 0.31 source_drop_b 0.299 \
    nboost_a 12 nboost_b [expr {pow(10.0, 19.9 / 20.0)}] pboost_a 12 pboost_b [expr {pow(10.0, 19.9 / 20.0)}]] [loop_for 59.0 2e6]]
set ac_lead [dict merge $ac_inside [list pole_tau 0 zero_tau [time_constant $gm_degrees]]]

check benches-ac-inside {the inside stand-in prints its hand figures} {
    set ::ac_inside_figures [standin_run ac ac_inside $::ac_inside]
    set f $::ac_inside_figures
    foreach {name expected tolerance} [list \
        lag_low_deg $::inside_lag 2e-4 lag_high_deg $::inside_lag 2e-4 gm_low_us 20 1e-3 \
        gain_low_db 80 0.01 gain_high_db 80 0.01 cm_pm_low_deg 65 0.1 cm_pm_high_deg 65 0.1 \
        pair_vds_v 0.27 1e-6 psrc_vsd_v 0.31 1e-6 nboost_db [expr {20 * log10(15)}] 0.01 pboost_db [expr {20 * log10(12)}] 0.01] {
        set result [near $f $name $expected $tolerance]
        if {$result ne "ok"} {
            return $result
        }
    }
    return ok
}

check benches-ac-past {the stand-in just past each limit prints figures that cross it} {
    set f [standin_run ac ac_past $::ac_past]
    foreach {row name expected tolerance} [list \
        ota_lag_low lag_low_deg $::past_lag 2e-4 ota_lag_high lag_high_deg $::past_lag 2e-4 \
        ota_gain_low gain_low_db 69.9 0.01 ota_gain_high gain_high_db 69.9 0.01 \
        ota_cm_pm_low cm_pm_low_deg 59 0.1 ota_cm_pm_high cm_pm_high_deg 59 0.1 \
        ota_pair_vds pair_vds_v 0.249 1e-6 ota_psrc_vsd psrc_vsd_v 0.299 1e-6 \
        ota_nboost nboost_db 19.9 0.01 ota_pboost pboost_db 19.9 0.01] {
        set result [near $f $name $expected $tolerance]
        if {$result ne "ok"} {
            return $result
        }
        if {![outside $row [dict get $f $name]]} {
            return "$name = [dict get $f $name] is inside the limits of $row"
        }
    }
    return ok
}

check benches-ac-lead {the stand-in with a zero for a pole prints a lead past its limit} {
    set f [standin_run ac ac_lead $::ac_lead]
    set result [near $f lag_low_deg $::lead_lag 2e-4]
    if {$result ne "ok"} {
        return $result
    }
    set inside [dict get $::ac_inside_figures lag_low_deg]
    set lead [dict get $f lag_low_deg]
    if {$inside * $lead >= 0} {
        return "the lag keeps its sign: $inside and $lead"
    }
    if {![outside ota_lag_low $lead]} {
        return "lag $lead is inside the limits"
    }
    return ok
}

# Transconductance bench on the stand-in
check benches-gm-standin {the stand-in gm and its distance from the prediction} {
    set ::gm_folder [folder gm]
    simulate [standin_deck gm $::gm_folder {pole_tau 1e-9}] $::gm_folder
    set inside [figures gm $::gm_folder [predict_home "gm_tt_us\t20.2\n"]]
    set past [figures gm $::gm_folder [predict_home "gm_tt_us\t19.8\n"]]
    foreach {figures name expected tolerance} [list $inside gm_us 20 1e-4 $inside gm_err_pct 0.990099 1e-4 $past gm_err_pct 1.010101 1e-4] {
        set result [near $figures $name $expected $tolerance]
        if {$result ne "ok"} {
            return $result
        }
    }
    if {[outside ota_gm_predict [dict get $inside gm_err_pct]] || ![outside ota_gm_predict [dict get $past gm_err_pct]]} {
        return "the gm error does not cross the limit between the two predictions"
    }
    return ok
}

test benches-gm-no-prediction {the gm bench fails without a prediction} -body {
    figures gm $gm_folder [predict_home ""]
} -returnCodes error -match glob -result {*cannot read the gm prediction*}

test benches-gm-garbled-prediction {the gm bench fails on a garbled prediction} -body {
    figures gm $gm_folder [predict_home "gm_tt_us\t2O.0\n"]
} -returnCodes error -match glob -result {*not a number*}

test benches-post-missing-file {a post fails when a run file is missing} -body {
    set copy [folder gm_missing]
    figures gm $copy
} -returnCodes error -match glob -result {*cannot read*gm.txt*}

test benches-post-garbled-file {a post fails on a garbled run file} -body {
    set copy [folder gm_garbled]
    set text [slurp [file join $gm_folder gm.txt]]
    spill [file join $copy gm.txt] [regsub {e-0(\d)} $text {x-0\1}]
    figures gm $copy [predict_home "gm_tt_us\t20\n"]
} -returnCodes error -match glob -result {*not a number*}

test benches-post-unknown {a post fails on an unknown bench} -body {
    figures noise $scratch
} -returnCodes error -match glob -result {*usage*}

# Compression bench on stand-ins
check benches-comp-inside {the cubic stand-in compresses at 42 mV} {
    set f [standin_run comp comp_inside [list cubic [cubic_for 0.042]]]
    near $f comp_mv 42.0 0.1
}

check benches-comp-past {the cubic stand-in just past the limit compresses at 38 mV} {
    set f [standin_run comp comp_past [list cubic [cubic_for 0.038]]]
    set result [near $f comp_mv 38.0 0.1]
    if {$result eq "ok" && ![outside ota_compression [dict get $f comp_mv]]} {
        return "38 mV is inside the limit"
    }
    return $result
}

# Start-up bench on stand-ins
# The slow case holds the nfet cascode gates at 0.75 vdd through tau = 3.1 us, so after the
# 10 us ramp they trail by 0.75 vdd tau/T (1 - exp(-T/tau)) and then decay until the window opens at 25 us.
proc trailing_mv {tau} {
    set ramp 10e-6
    set lag [expr {0.75 * 1.2 * $tau / $ramp * (1.0 - exp(-$ramp / $tau))}]
    return [expr {$lag * exp(-(25e-6 - $ramp) / $tau) * 1e3}]
}

check benches-start-inside {the settled stand-in prints its offset and no movement} {
    set f [standin_run start start_inside {cm_offset 3e-3}]
    set result [near $f cm_error_mv 3.0 1e-3]
    if {$result eq "ok"} {
        set result [near $f settle_mv 0.0 1e-3]
    }
    return $result
}

check benches-start-past {the slow stand-in prints figures past both limits} {
    set f [standin_run start start_past {cm_offset 5.1e-3 gate_tau 3.1e-6}]
    set hand [trailing_mv 3.1e-6]
    foreach {row name expected tolerance} [list ota_start_cm cm_error_mv 5.1 1e-3 ota_start_settle settle_mv $hand [expr {0.02 * $hand}]] {
        set result [near $f $name $expected $tolerance]
        if {$result ne "ok"} {
            return $result
        }
        if {![outside $row [dict get $f $name]]} {
            return "$name = [dict get $f $name] is inside the limit"
        }
    }
    return ok
}

# Second calculations on the OTA at tt
test benches-ota-netlist {the OTA netlist is built} -body {
    file exists $netlist
} -result 1

# Find the input pair in the netlist, leaving out MOS capacitors on the inputs
proc pair_devices {} {
    set devices {}
    foreach line [split [slurp $::netlist] \n] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(inp|inn)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet\w+)} $line -> name drain gate source body model]
            && $drain ne $source} {
            lappend devices [string tolower $name] [string tolower $model]
        }
    }
    if {[llength $devices] != 4} {
        error "expected two nfets on inp and inn in $::netlist, found: $devices"
    }
    return $devices
}

check benches-ota-gm-hand {gm agrees with half the input device gm from the operating point} {
    if {![file exists $::netlist]} {
        return "no netlist $::netlist"
    }
    set folder [folder ota_gm]
    set prints {}
    foreach {name model} [pair_devices] {
        append prints "print @m.xdut.$name.m$model\[gm\]\n"
    }
    set deck [bench_deck gm $folder ".include $::netlist\n"]
    spill $deck [string map [list "wrdata gm.txt" "${prints}wrdata gm.txt"] [slurp $deck]]
    if {[catch {simulate $deck $folder} log]} {
        return $log
    }
    set device {}
    foreach {- value} [regexp -all -inline -line {^@m\.xdut\.\S+\[gm\] = (\S+)} $log] {
        lappend device $value
    }
    if {[llength $device] != 2} {
        return "device gm not printed: $device"
    }
    # The current out of one side is gm1 times half the differential input.
    set hand [expr {([lindex $device 0] + [lindex $device 1]) / 2.0 / 2.0 * 1e6}]
    set bench [dict get [figures gm $folder [predict_home "gm_tt_us\t20\n"]] gm_us]
    puts "  OTA gm: bench $bench uS, hand $hand uS"
    expr {abs($bench / $hand - 1.0) < 0.05 ? "ok" : "bench $bench uS, hand $hand uS"}
}

# The integrator sees the output capacitance and its own common mode, which the bench leaves out,
# so the two agree within 0.005 deg and 2% rather than exactly.
check benches-ota-lag-integrator {the lag agrees with the phase of an integrator run} {
    if {![file exists $::netlist]} {
        return "no netlist $::netlist"
    }
    set folder [folder ota_ac]
    simulate [file join $::root benches ota_ac.sp] $folder
    set bench [figures ac $folder]
    simulate [file join $::cases bench_integrator.sp] $folder
    foreach bias {low high} {
        set table [otabench::read_table [file join $folder ${bias}_integrator.txt]]
        set input [otabench::sub [lindex [dict get $table v(inp)] 0] [lindex [dict get $table v(inn)] 0]]
        set output [otabench::sub [lindex [dict get $table v(outp)] 0] [lindex [dict get $table v(outn)] 0]]
        set excess [expr {[otabench::degrees [otabench::div $output $input]] + 90.0}]
        set lag [dict get $bench lag_${bias}_deg]
        puts "  OTA lag at the $bias bias: bench $lag deg, integrator [expr {-$excess}] deg"
        if {$lag * -$excess <= 0 || abs($lag + $excess) > 0.005 + 0.02 * abs($lag)} {
            return "$bias bias: bench lag $lag deg, integrator excess phase $excess deg"
        }
    }
    return ok
}

# Report the listed misses and clean up
puts "listed misses: [expr {[dict size $misses] ? [join [dict keys $misses] {, }] : {none}}]"
file delete -force $scratch
cleanupTests

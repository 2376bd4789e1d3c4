# Filter study tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib study.tcl]
set scratch [makeDirectory study_scratch]
set pi 3.14159265358979
set measured_file [file join $root tests cases ota_measured_small.tsv]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Write a file in the scratch folder
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# A study on made-up corners: gm in equal steps of 1.28%, tt at unit gm by code 17, slow with 20% more capacitance
proc synthetic {{measured ""}} {
    set measured [expr {$measured eq "" ? $::measured_file : $measured}]
    set setup [dict create root $::root measured [bbs::study::read_measured $measured] gm_ref 1.0 step_ratio 1.0128]
    dict set setup corners [list [dict create name tt] [dict create name slow]]
    set curve {}
    set current {}
    for {set code 0} {$code < 32} {incr code} {
        lappend curve [expr {pow(1.0128, $code - 17)}]
        lappend current [expr {0.8 * pow(1.0128, $code)}]
    }
    foreach corner {tt slow} {
        dict set setup gm $corner $curve
        dict set setup current $corner $current
    }
    dict set setup cap tt 1.0
    dict set setup cap slow 1.2
    set spec [dict create order 7 ap 0.45 ws 1.42 shift {1 1.01 1.01867} arrangement {2 1 3}]
    bbs::study::with_prototype $setup $spec 700e3
}
set setup [synthetic]

# OTA figures
test study-measured-read {the OTA figures are read by corner and bias, by corner, and by key} -body {
    list [bbs::study::measured $setup slow high gm_arg_deg] [bbs::study::measured_corner $setup tt comp_mv] \
        [bbs::study::measured_value $setup sigma_gm_pct]
} -result {-0.219392 61.1433 0.396109}

test study-measured-missing {a missing file of OTA figures fails} -body {
    bbs::study::read_measured [file join $scratch none.tsv]
} -returnCodes error -match glob -result {OTA figures * cannot read}

test study-measured-garbled {a word where a figure belongs fails} -body {
    set text [string map {-0.156686 lag} [::bbs::files::slurp $measured_file x]]
    bbs::study::read_measured [scratch_file garbled.tsv $text]
} -returnCodes error -match glob -result {*:3: 'lag' of gm_arg_deg is not a number}

test study-measured-short {a row with a field missing fails} -body {
    set text [string map {"\t0.117555" ""} [::bbs::files::slurp $measured_file x]]
    bbs::study::read_measured [scratch_file short.tsv $text]
} -returnCodes error -match glob -result {*:4: cannot read*}

test study-measured-empty {a file without corner and bias rows fails} -body {
    bbs::study::read_measured [scratch_file empty.tsv "# nothing\nsigma_gm_pct\t0.4\n"]
} -returnCodes error -result "OTA figures [file join $scratch empty.tsv]: no corner and bias rows"

test study-measured-absent {a figure the file does not hold fails} -body {
    bbs::study::measured $setup ff low gm_arg_deg
} -returnCodes error -result {OTA figures: no gm_arg_deg at ff, low bias}

# OTA model
test study-model-edge {at 600 kHz and a bench bias the model gives the measured phase and conductance} -body {
    set model [bbs::study::ota_model $setup tt 0.8 600e3]
    lassign [dict get $model gm] re im
    lassign [dict get $model yout] g
    list [near [expr {atan2($im, $re) * 180 / $pi}] -0.156686 1e-9] [near $g [expr {-0.00908679 / 31.8586}] 1e-9] \
        [near [expr {hypot($re, $im)}] [expr {31.8981 / 31.8586}] 1e-9]
} -result {1 1 1}

test study-model-low {at low frequency the model gives the DC conductance and no phase} -body {
    set model [bbs::study::ota_model $setup tt 1.22 1.0]
    lassign [dict get $model yout] g
    list [near $g [expr {0.00230868 / 47.4824}] 1e-6] [expr {abs([lindex [dict get $model gm] 1]) < 1e-8}]
} -result {1 1}

test study-model-between {between the bench biases the figures follow log current, and beyond them they are held} -body {
    set middle [expr {sqrt(0.8 * 1.22)}]
    set phase {}
    foreach current [list $middle 0.5 2.0] {
        lassign [dict get [bbs::study::ota_model $setup tt $current 600e3] gm] re im
        lappend phase [format %.6f [expr {atan2($im, $re) * 180 / $pi}]]
    }
    return $phase
} -result {-0.133191 -0.156686 -0.109696}

test study-model-cout {the output capacitance enters as its move from tt at the nominal bias} -body {
    # At 0.8 times nominal, 94.6384 fF against 95.4547 fF interpolated at the nominal bias
    set position [expr {log(1 / 0.8) / log(1.22 / 0.8)}]
    set nominal [expr {94.6384 + $position * (96.1769 - 94.6384)}]
    set expected [expr {2 * $pi * 600e3 * (94.6384 - $nominal) * 1e-15 / 31.8586e-6}]
    lassign [dict get [bbs::study::ota_model $setup tt 0.8 600e3] yout] - low
    lassign [dict get [bbs::study::ota_model $setup tt 1.0 600e3] yout] - nominal_b
    list [near $low $expected 1e-9] [expr {abs($nominal_b) < 1e-12}]
} -result {1 1}

test study-lag-identity {the lag of the model at 600 kHz on 10 pF equals the bench's lag figure} -body {
    # The bench's node is 10 pF across the outputs with gm of 31.8586 uS
    set model [bbs::study::ota_model $setup tt 0.8 600e3]
    lassign [dict get $model gm] re im
    lassign [dict get $model yout] g
    set gm_siemens [expr {31.8586e-6 * hypot($re, $im)}]
    set lag [expr {-(atan2($im, $re) + $g * 31.8586e-6 / (2 * $pi * 600e3 * 10e-12)) * 180 / $pi}]
    near $lag 0.170497 1e-4
} -result 1

# Calibration on the ladder
test study-calibrate-ideal {with ideal OTAs the calibration lands in the window and 31 keeps the tone in its passband} -body {
    set rows [bbs::study::calibrate $setup tt ideal 1]
    list [dict get $rows in_window] [dict get $rows full_search] [expr {[dict get $rows reference_atten] < 0.5}] \
        [expr {[dict get $rows atten_615] < 0.5}] [expr {[dict get $rows atten_900] > 65}]
} -result {1 0 1 1 1}

test study-calibrate-slow {more capacitance calls for a higher code, in proportion to the spread} -body {
    set fast [dict get [bbs::study::calibrate $setup tt ideal 1] code]
    set slow [dict get [bbs::study::calibrate $setup slow ideal 1] code]
    # 20% more capacitance is ln(1.2)/ln(1.0128) = 14.3 codes
    expr {abs(($slow - $fast) - 14.3) <= 1}
} -result 1

test study-cal-curve {the ideal calibration curve falls between 1 dB and 40 dB} -body {
    lassign [bbs::study::cal_curve $setup tt ideal 1] curve falling
    list [llength $curve] $falling [format %.3f [lindex $curve 31]]
} -result {32 1 0.000}

test study-margins {margins are negative just past each limit} -body {
    set rows [dict create atten_615 0.5001 atten_900 64.999 cal_db 6.001 headroom 2]
    set margins [bbs::study::margins $rows]
    lmap key {atten_615 atten_900 cal_tone ref_headroom} {expr {[dict get $margins $key] < 0}}
} -result {1 1 1 1}

test study-margins-inside {margins are positive just inside each limit, at both ends of the tone window} -body {
    set low [bbs::study::margins [dict create atten_615 0.4999 atten_900 65.001 cal_db 3.001 headroom 3]]
    set high [bbs::study::margins [dict create atten_615 0.4999 atten_900 65.001 cal_db 5.999 headroom 3]]
    list {*}[lmap key {atten_615 atten_900 cal_tone ref_headroom} {expr {[dict get $low $key] >= 0}}] \
        [expr {[dict get $high cal_tone] > 0}]
} -result {1 1 1 1 1}

# Planted fault
test study-fault-notch {halving g4a doubles L4, so its notch moves down by 1/sqrt(2)} -body {
    set zero [lindex [dict get $setup design zeros] 0]
    set circuit [dict get $setup circuit]
    set moved [expr {$zero / sqrt(2)}]
    list [expr {[bbs::ladder::gain_db $circuit $moved errors {g4a -0.5}] < -100}] \
        [expr {[bbs::ladder::gain_db $circuit $zero errors {g4a -0.5}] > -100}]
} -result {1 1}

# Mismatch draws
test study-samples-seed {a seed gives the same draw, and another seed another} -body {
    set a [bbs::study::sample_errors $setup 3 0.004]
    set b [bbs::study::sample_errors $setup 3 0.004]
    set c [bbs::study::sample_errors $setup 4 0.004]
    list [expr {$a eq $b}] [expr {$a ne $c}] [dict size $a]
} -result {1 1 25}

test study-samples-sigma {the draws of one OTA over 2000 seeds have the sigma asked for} -body {
    set sum 0.0
    set squares 0.0
    for {set seed 1} {$seed <= 2000} {incr seed} {
        set x [dict get [bbs::study::sample_errors $setup $seed 0.004] g4a]
        set sum [expr {$sum + $x}]
        set squares [expr {$squares + $x * $x}]
    }
    set mean [expr {$sum / 2000}]
    set sigma [expr {sqrt($squares / 2000 - $mean * $mean)}]
    list [expr {abs($mean) < 0.0003}] [near $sigma 0.004 0.05]
} -result {1 1}

# Per-corner sigma from the tables
set real [dict create root $root dac [bbs::dac::read_spec [file join $root spec dac.tsv]]]

test study-sigma-hand {the table sigma at tt and the nominal bias matches a hand calculation from one lookup} -body {
    set own [bbs::study::ota_sigma $real tt 1.0]
    set table [bbs::tables::load $root nfet_01v8_lvt tt]

    # MB0 as a diode at the gate voltage found carries 6.8 uA over 15 fingers of 5 um
    set diode [bbs::lookup::point $table -l 12 -w 5 -vsb 0 -vds [dict get $own vgs] -vgs [dict get $own vgs]]
    set tail [bbs::lookup::point $table -l 12 -w 5 -vsb 0 -vds 0.15 -vgs [dict get $own vgs]]
    set hand [expr {[dict get $tail gm_id] * 5.456e-3 * sqrt(2.0 / (15 * 5 * 12))}]
    list [near [dict get $diode id_w] [expr {6.8e-6 / 75}] 1e-3] [near [dict get $own sigma] $hand 1e-9] \
        [expr {[dict get $own sigma] > 0.0035 && [dict get $own sigma] < 0.0050}]
} -result {1 1 1}

test study-sigma-cold {MT runs deeper in weak inversion at ss_cold and code 0, so its sigma is higher than at tt} -body {
    set cold [bbs::study::ota_sigma $real ss_cold 0.66]
    set nominal [bbs::study::ota_sigma $real tt 1.0]
    list [expr {[dict get $cold gm_id] > [dict get $nominal gm_id] + 3}] [expr {[dict get $cold sigma] > [dict get $nominal sigma]}]
} -result {1 1}

test study-exponent {the exponent equals the log ratio of two gm lookups 2% either side of the bias} -body {
    set dac [dict get $real dac]
    set table [bbs::tables::load $root nfet_01v8_lvt ss_cold]
    set gms {}
    foreach factor [list [expr {exp(0.02)}] [expr {exp(-0.02)}]] {
        set bias [expr {0.8 * 6.8e-6 * $factor}]
        set tail [expr {$bias * [bbs::dac::tail_ratio $table $dac $bias]}]
        set pair [bbs::lookup::point $table -l 0.5 -w 4 -vds 0.27 -vsb 0.15 -id_w [expr {$tail / 2 / (8 * 4)}]]
        lappend gms [expr {8 * [dict get $pair gm] / 2}]
    }
    set hand [expr {log([lindex $gms 0] / [lindex $gms 1]) / 0.04}]
    set exponent [bbs::study::gm_exponent $real ss_cold 0.8]
    list [near $exponent $hand 1e-6] [expr {$exponent > 0.85 && $exponent < 1.0}]
} -result {1 1}

test study-unit-sigma {the distribution term adds in quadrature after the exponent} -body {
    format %.6f [bbs::study::unit_sigma 0.003 0.8 0.005]
} -result 0.005000

test study-sigma-no-table {a corner without a table fails} -body {
    bbs::study::ota_sigma $real slow 1.0
} -returnCodes error -match glob -result {no table for nfet_01v8_lvt at corner slow*}

test study-sigma-no-avt {a targets file without the threshold mismatch fails} -body {
    set home [file join $scratch no_avt]
    file mkdir [file join $home spec]
    close [open [file join $home spec ota_size.tsv] w]
    bbs::study::tail_avt [dict replace $real root $home]
} -returnCodes error -match glob -result {OTA sizing targets *: no avt_nfet_01v8_lvt_mv_um}

test study-bench-no-sigma {OTA figures without the bench sigma fail the comparison} -body {
    set text [string map {sigma_gm_pct sigma_missing} [::bbs::files::slurp $measured_file x]]
    set figures [bbs::study::read_measured [scratch_file no_sigma.tsv $text]]
    bbs::study::bench_check [dict replace $real measured $figures]
} -returnCodes error -result {OTA figures: no sigma_gm_pct}

# Distribution budget
test study-least-margins {the least margin of each row is taken whatever the sample order} -body {
    set first [dict create atten_615 0.30 atten_900 10.0 cal_tone 0.20]
    set second [dict create atten_615 0.10 atten_900 12.0 cal_tone 0.25]
    list [bbs::study::least_margins [list $first $second]] [bbs::study::least_margins [list $second $first]]
} -result {{atten_615 0.10 atten_900 10.0 cal_tone 0.20} {atten_615 0.10 atten_900 10.0 cal_tone 0.20}}

test study-least-margins-empty {no samples fail} -body {
    bbs::study::least_margins {}
} -returnCodes error -result {no samples to take the least margins of}

test study-keeps-half {just past half of the present margin fails and just inside passes, cal_tone only inside its window} -body {
    set shares {atten_900 0.5 cal_tone 0.0}
    set present {atten_900 10.0 cal_tone 0.3}
    list [bbs::study::keeps_share $present {atten_900 4.999 cal_tone 0.3} $shares] \
        [bbs::study::keeps_share $present {atten_900 5.001 cal_tone 0.3} $shares] \
        [bbs::study::keeps_share $present {atten_900 9.0 cal_tone -0.001} $shares] \
        [bbs::study::keeps_share $present {atten_900 9.0 cal_tone 0.001} $shares] \
        [bbs::study::keeps_share {atten_900 -1.0 cal_tone 0.3} {atten_900 9.0 cal_tone 0.3} $shares]
} -result {0 1 0 1 0}

# A made-up margin 1 - 4 s^2 keeps half of its present margin up to s = sqrt(1/8)
proc made_up_holds {s} {
    bbs::study::keeps_share {atten_900 1.0} [dict create atten_900 [expr {1.0 - 4.0 * $s * $s}]] {atten_900 0.5}
}

test study-largest-passing {the search finds the largest value that keeps half the margin} -body {
    lassign [bbs::pick::largest_passing made_up_holds 0.0 1.0 0.1 1e-6] passing failing
    set answer [expr {sqrt(0.125)}]
    list [expr {$passing <= $answer && $answer - $passing <= 1e-6}] [expr {$failing > $answer && $failing - $answer <= 1e-6}] \
        [made_up_holds [expr {$answer - 1e-6}]] [made_up_holds [expr {$answer + 1e-6}]]
} -result {1 1 1 0}

proc jagged_holds {s} {
    expr {!(($s > 0.32 && $s < 0.45) || $s > 0.8)}
}

test study-largest-passing-first {an early failure is found although larger values pass again} -body {
    lassign [bbs::pick::largest_passing jagged_holds 0.0 1.0 0.1 1e-6] passing failing
    list [expr {abs($passing - 0.32) <= 1e-6}] [expr {$failing > 0.32}]
} -result {1 1}

test study-largest-passing-all {a test that passes up to the high end returns it with no failure} -body {
    bbs::pick::largest_passing {expr 1 ||} 0.0 0.05 0.01 1e-4
} -result {0.05 {}}

test study-largest-passing-low {a test that fails at the low end fails} -body {
    bbs::pick::largest_passing {expr 0 &&} 0.0 0.05 0.01 1e-4
} -returnCodes error -result {the test fails already at the low end (0.0)}

# Noise against ngspice
test study-noise-ngspice {the output noise of the ladder agrees with an ngspice .noise run} -body {
    # Each OTA's noise is a 1 ohm per unit resistor whose conductance a noiseless VCCS takes back,
    # so the current noise is 4kT per unit and the OTA's input noise is sqrt(4kT) at unit gm.
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set unit [dict get $setup f_unit]
    set ideal [synthetic [scratch_file ideal.tsv [string map {-0.156686 0 -0.109696 0 -0.00908679 0 -0.00517117 0 0.00136762 0 0.00230868 0 31.8981 31.8586 47.5101 47.4824 96.1769 94.6384} [::bbs::files::slurp $measured_file x]]]]
    lassign [bbs::study::noise_and_swing $ideal tt 17 [list bbs::study::density [expr {sqrt($kt4)}] 0.0]] noise

    set circuit [dict get $ideal circuit]
    set lines [list "* gm-C ladder noise" "vin in 0 dc 0 ac 1"]
    foreach capacitor [dict get $circuit capacitors] {
        lassign $capacitor name from to value
        lappend lines "c_$name n$from [expr {$from == $to ? 0 : "n$to"}] $value"
    }
    foreach ota [dict get $circuit otas] {
        lassign $ota name input output sign units
        set control [expr {$input == 0 ? "in" : "n$input"}]
        lappend lines "g_$name n$output 0 $control 0 [expr {-$sign * $units}]"
        lappend lines "r_$name n$output 0 [expr {1.0 / $units}]" "gx_$name n$output 0 n$output 0 [expr {-$units}]"
    }
    set start [expr {1e3 / (2 * $pi * $unit)}]
    set stop [expr {615e3 / (2 * $pi * $unit)}]
    lappend lines ".options temp=27 tnom=27" .control "noise v(n7) vin dec 400 $start $stop" "setplot noise2" \
        "echo total \$&onoise_total" .endc .end
    set deck [scratch_file noise.sp [join $lines \n]]
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^total (\S+)$} $output -> total]} {
        error "ngspice printed no total noise"
    }
    # ngspice integrates over its own frequency, which is the physical one over 2 pi f_unit
    near $noise [expr {$total * sqrt(2 * $pi * $unit)}] 0.005
} -result 1

cleanupTests

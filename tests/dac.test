# Tuning DAC, reference mix and MIM spread tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib dac.tcl]
source [file join $root tests cases table_small.tcl]
set scratch [makeDirectory dac_scratch]
set cases [file join $root tests cases]
set spec [bbs::dac::read_spec [file join $root spec dac.tsv]]
set limits [bbs::corners::read [file join $root signoff chanfilt.limits.toml]]
testConstraint pdk [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]

proc spill {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Equal-ratio curve of 32 codes, with the steps of some codes replaced
proc curve {ratio {changes {}}} {
    set values {1.0}
    for {set code 0} {$code < 31} {incr code} {
        set factor [expr {[dict exists $changes $code] ? [dict get $changes $code] : $ratio}]
        lappend values [expr {[lindex $values end] * $factor}]
    }
    return $values
}

# A project of synthetic tables: table_small.tsv under each corner name
proc synthetic {name corners} {
    global scratch cases
    set home [file join $scratch $name]
    set fh [open [file join $cases table_small.tsv] r]
    set text [read $fh]
    close $fh
    foreach corner $corners {
        spill [file join $home build tables $corner nfet_01v8_lvt.tsv] \
            [string map [list "# corner\ttt\n" "# corner\t$corner\n"] $text]
    }
    return $home
}
proc corner {name temp {cap ""} {iptat 25.0} {iconst 50.0}} {
    set corner [dict create name $name process tt vdd 1.2 temp $temp params [dict create iptat_ua $iptat iconst_ua $iconst]]
    if {$cap ne ""} {
        dict set corner cap $cap
    }
    return $corner
}

# The pair on the synthetic table: one 2 um finger at L 0.5, VDS 0.3, VSB 0, ideal tail,
# with the nominal bias putting each device on the grid point vgs 0.5 at code 0
set small_id [dict get [::table_small::model 0.5 2 0 0.3 0.5] id]
set small $spec
foreach {key value} [list pair_w_um 2 pair_l_um 0.5 pair_m 1 pair_vds_v 0.3 pair_vsb_v 0 tail ideal \
    low 1.0 nominal_ua [expr {2 * $small_id * 1e6}] tail_w_um 5 tail_l_um 2 tail_m 1 tail_vds_v 0.1 cap_w_um 10 cap_l_um 10] {
    dict set small $key $value
}

# Made-up gm table: gm as current to a power, from half to twice the nominal
proc power_table {power} {
    set logs [list [expr {log(0.5)}] 0.0 [expr {log(2.0)}]]
    list $logs [lmap value $logs {expr {$power * $value}}]
}

# Draws of one sample: every cell at zero but those given
proc draw {{changes {}}} {
    set values {}
    for {set index 0} {$index < 32} {incr index} {
        lappend values [expr {[dict exists $changes $index] ? [dict get $changes $index] : 0.0}]
    }
    return $values
}

# Spec file
test dac-spec {the committed spec reads with its span, low code and sample count} -body {
    list [dict get $spec span] [dict get $spec low] [dict get $spec samples] [dict get $spec gm_range_min] \
        [dict get $spec gm_step_max_pct] [expr {[dict get $spec phi] > 0 && [dict get $spec phi] < 1}]
} -result {1.50 0.8 30 1.45 1.3 1}

set spec_text "# DAC\nspan\t1.5\nlow\t0.8\nsamples\t30\n"
foreach key {nominal_ua iptat_nom_ua iconst_nom_ua phi pair_w_um pair_l_um pair_m pair_vds_v pair_vsb_v
             tail_w_um tail_l_um tail_m tail_vds_v f3_khz cap_w_um cap_l_um gm_range_min gm_step_max_pct} {
    append spec_text "$key\t1\n"
}
append spec_text "pair_model\tnfet_01v8_lvt\ntail\tmirror\n"

test dac-spec-small {a spec of every key reads} -body {
    dict get [bbs::dac::read_spec [spill [file join $scratch good.tsv] $spec_text]] span
} -result 1.5

foreach {name from to message} {
    word "span\t1.5" "span\twide" {*span is 'wide', not a number of at least 0}
    span "span\t1.5" "span\t1" {*span is 1, more than 1 expected}
    low "low\t0.8" "low\t0" {*low is 0, more than 0 expected}
    count "samples\t30" "samples\t30.5" {*samples is '30.5', not a whole number of at least 1}
    phi "phi\t1" "phi\t1.5" {*phi is 1.5, a fraction from 0 to 1 expected}
    tail "tail\tmirror" "tail\tcascode" {*tail is 'cascode', ideal or mirror expected}
    key "span\t1.5" "span\t1.5\nn0\t74" {*unknown key 'n0'}
    missing "span\t1.5\n" "" {*key 'span' is missing}
    limit "gm_range_min\t1\n" "" {*key 'gm_range_min' is missing}
    step "gm_step_max_pct\t1\n" "" {*key 'gm_step_max_pct' is missing}
    samples "samples\t30\n" "" {*key 'samples' is missing}
    twice "span\t1.5" "span\t1.5\nspan\t1.6" {*span is given twice}
    fields "span\t1.5" "span 1.5" {*'KEY<tab>VALUE' expected, found 'span 1.5'}
} {
    test dac-spec-$name "a garbled spec fails ($name)" -body {
        bbs::dac::read_spec [spill [file join $scratch $name.tsv] [string map [list $from $to] $spec_text]]
    } -returnCodes error -match glob -result $message
}

test dac-spec-none {a missing spec fails} -body {
    bbs::dac::read_spec [file join $scratch nothere.tsv]
} -returnCodes error -match glob -result {DAC spec *nothere.tsv: cannot read}

# Thermometer ratios and cells
# By hand with span 1.5 and low 0.8: each step is 1.5^(1/31) = 1.0131654, code 1 is 0.810532, code 17 is
# 0.8 x 1.5^(17/31) = 0.999209, code 30 is 1.2 / 1.0131654 = 1.184407, cell 1 is 0.8 x 0.0131654 = 0.010532
# and cell 31 is 1.2 x (1 - 1 / 1.0131654) = 0.015593.
test dac-ratios-hand {the codes rise by equal ratios from low to low times span} -body {
    set ratios [bbs::dac::ratios 1.5 0.8]
    set equal 1
    for {set code 1} {$code < 32} {incr code} {
        set equal [expr {$equal && [near [expr {[lindex $ratios $code] / [lindex $ratios $code-1]}] 1.0131654306829745 1e-12]}]
    }
    list [llength $ratios] $equal [lindex $ratios 0] [near [lindex $ratios 31] 1.2 1e-12] \
        [lmap code {1 17 30} {format %.6f [lindex $ratios $code]}]
} -result {32 1 0.8 1 {0.810532 0.999209 1.184407}}

test dac-cells-hand {the offset is code 0 and each cell adds what its code adds to the one below} -body {
    lassign [bbs::dac::cells 1.5 0.8] offset increments
    set ratios [bbs::dac::ratios 1.5 0.8]
    set equal 1
    for {set code 1} {$code < 32} {incr code} {
        set share [expr {[lindex $increments $code-1] / [lindex $ratios $code-1]}]
        set equal [expr {$equal && [near $share 0.0131654306829745 1e-9]}]
    }
    list $offset [llength $increments] [format %.6f [lindex $increments 0]] [format %.6f [lindex $increments end]] \
        [near [tcl::mathop::+ {*}$increments] 0.4 1e-12] $equal
} -result {0.8 31 0.010532 0.015593 1 1}

test dac-cells-sum {the cells summed without errors give back the code ratios} -body {
    set sums [bbs::dac::sum_cells {*}[bbs::dac::cells 1.5 0.8]]
    set same 1
    foreach sum $sums ratio [bbs::dac::ratios 1.5 0.8] {
        set same [expr {$same && [near $sum $ratio 1e-12]}]
    }
    list [llength $sums] $same
} -result {32 1}

test dac-cells-errors {each cell carries its own error from its code up, the offset from code 0} -body {
    lmap value [bbs::dac::sum_cells 1.0 {0.1 0.2} {0.1 0.0 -0.5}] {format %.3f $value}
} -result {1.100 1.200 1.300}

test dac-cells-count {errors for the wrong number of cells fail} -body {
    bbs::dac::sum_cells 1.0 {0.1 0.2} {0.1 0.0}
} -returnCodes error -result {2 errors given for an offset and 2 cells}

test dac-ratios-bad {a span of 1 fails, since the codes would not rise} -body {
    bbs::dac::ratios 1.0 0.8
} -returnCodes error -result {DAC span is '1.0', not more than 1}

test dac-ratios-low {a low code of no current fails} -body {
    bbs::dac::ratios 1.5 0
} -returnCodes error -result {DAC low is '0', not a positive number}

test dac-nominal-code {the code nearest the nominal bias is 17 for 1.5 from 0.8, and 0 from 1} -body {
    list [bbs::dac::nominal_code $spec] [bbs::dac::nominal_code [dict replace $spec low 1.0]]
} -result {17 0}

# Reference mix
test dac-mix-tt {the mix is the nominal bias at tt and 27 C whatever the fraction} -body {
    set tt [bbs::corners::get $limits tt]
    lmap phi {0 0.5 0.814 1} {bbs::dac::mix $tt $spec $phi}
} -result {1.0 1.0 1.0 1.0}

test dac-mix-hand {at ss_hot the PTAT share follows the absolute temperature and both references are low} -body {
    set value [bbs::dac::mix [bbs::corners::get $limits ss_hot] $spec 0.5]
    near $value [expr {0.5 * 24.25 / 25 * 358.15 / 300.15 + 0.5 * 49.0 / 50}]
} -result 1

test dac-mix-temp {a temperature given moves only the PTAT share} -body {
    set tt [bbs::corners::get $limits tt]
    list [near [bbs::dac::mix $tt $spec 1 -30] [expr {243.15 / 300.15}]] [bbs::dac::mix $tt $spec 0 -30]
} -result {1 1.0}

test dac-mix-params {a corner without its reference currents fails} -body {
    bbs::dac::mix [dict create name bare temp 27 params {iptat_ua 25}] $spec 0.5
} -returnCodes error -result {corner bare has no iconst_ua among its params}

test dac-mix-phi {a PTAT fraction above 1 fails} -body {
    bbs::dac::mix [bbs::corners::get $limits tt] $spec 1.2
} -returnCodes error -result {PTAT fraction '1.2' is not a number from 0 to 1}

# Range, largest step and monotonicity
set just_over [expr {pow(1.4501, 1.0 / 31)}]
set just_under [expr {pow(1.4499, 1.0 / 31)}]
test dac-steps-range {a range just over 1.45 meets, just under does not} -body {
    set over [bbs::dac::steps [curve $just_over]]
    set under [bbs::dac::steps [curve $just_under]]
    list [format %.4f [dict get $over range]] [dict get $over meets] [format %.4f [dict get $under range]] [dict get $under meets]
} -result {1.4501 1 1.4499 0}

test dac-steps-step {a step just under 1.3% meets, just over does not, and is named} -body {
    set under [bbs::dac::steps [curve 1.0125 {12 1.012999}]]
    set over [bbs::dac::steps [curve 1.0125 {12 1.013001}]]
    list [format %.4f [dict get $under step_max_pct]] [dict get $under step_at] [dict get $under meets] \
        [format %.4f [dict get $over step_max_pct]] [dict get $over step_at] [dict get $over meets]
} -result {1.2999 12 1 1.3001 12 0}

test dac-steps-order {the largest step is found first and last in the curve, and between two near it} -body {
    list [dict get [bbs::dac::steps [curve 1.0125 {0 1.0128}]] step_at] \
        [dict get [bbs::dac::steps [curve 1.0125 {30 1.0128}]] step_at] \
        [dict get [bbs::dac::steps [curve 1.0125 {5 1.0129 20 1.0130}]] step_at] \
        [dict get [bbs::dac::steps [curve 1.0125 {5 1.0130 20 1.0129}]] step_at]
} -result {0 30 20 5}

test dac-steps-monotonic {a curve that falls at one code is not monotonic and does not meet} -body {
    set result [bbs::dac::steps [curve 1.0128 {10 0.999}]]
    list [dict get $result monotonic] [dict get $result falls] [expr {[dict get $result range] > 1.45}] \
        [expr {[dict get $result step_max_pct] < 1.3}] [dict get $result meets] \
        [format %.3f [dict get $result step_min_pct]]
} -result {0 10 1 1 0 -0.100}

test dac-steps-flat {a step of no change counts as a fall} -body {
    dict get [bbs::dac::steps [curve 1.0128 {5 1.0}]] falls
} -result 5

test dac-steps-short {a curve of one code fails} -body {
    bbs::dac::steps {1.0}
} -returnCodes error -result {a curve of at least two codes is needed, 1 given}

test dac-steps-garbled {a value that is no number fails} -body {
    bbs::dac::steps {1.0 1.01 nan?}
} -returnCodes error -result {curve value 'nan?' is not a positive number}

# Rows of the thermometer DAC against the spec's limits, with gm in proportion to current
set linear [dict create made [power_table 1.0]]
set range_min [dict get $spec gm_range_min]
set step_max [dict get $spec gm_step_max_pct]
test dac-rows-range {a span just under the range limit fails, just over it meets} -body {
    set under [bbs::dac::sample_rows $linear [expr {$range_min - 1e-4}] 0.8 [list [draw]] 0.0 $range_min $step_max]
    set over [bbs::dac::sample_rows $linear [expr {$range_min + 1e-4}] 0.8 [list [draw]] 0.0 $range_min $step_max]
    list [format %.4f [dict get $under range]] [dict get $under meets] [format %.4f [dict get $over range]] [dict get $over meets]
} -result {1.4499 0 1.4501 1}

test dac-rows-step {equal steps just over the step limit fail, just under it meet} -body {
    set span [expr {pow(1.0 + $step_max / 100.0, 31)}]
    set over [bbs::dac::sample_rows $linear [expr {$span * 1.0001}] 0.8 [list [draw]] 0.0 $range_min $step_max]
    set under [bbs::dac::sample_rows $linear [expr {$span / 1.0001}] 0.8 [list [draw]] 0.0 $range_min $step_max]
    list [format %.4f [dict get $over step_max_pct]] [dict get $over meets] \
        [format %.4f [dict get $under step_max_pct]] [dict get $under meets]
} -result {1.3003 0 1.2997 1}

test dac-rows-order {the largest step is picked whichever code, sample and table holds it} -body {
    set tables [dict create low [power_table 0.9] high [power_table 1.0]]
    set turned [dict create high [power_table 1.0] low [power_table 0.9]]
    set early [draw {5 0.2 20 0.1}]
    set late [draw {5 0.1 20 0.2}]
    set picks {}
    foreach {chosen draws} [list $tables [list $early] $tables [list $late] $tables [list $early $late] \
            $tables [list $late $early] $turned [list $late $early]] {
        lappend picks [dict get [bbs::dac::sample_rows $chosen 1.5 0.8 $draws 0.1 $range_min $step_max] step_at]
    }
    set rows [bbs::dac::sample_rows $tables 1.5 0.8 [list $early] 0.1 $range_min $step_max]
    list {*}$picks [format %.4f [dict get $rows step_max_pct]] [dict get $rows meets]
} -result {{1 high 4} {1 high 19} {1 high 4} {2 high 4} {2 high 4} 1.3429 0}

test dac-rows-stop {with stop set the search returns at the first failing sample} -body {
    set rows [bbs::dac::sample_rows $linear 1.5 0.8 [list [draw {5 1.0}] [draw]] 0.1 $range_min $step_max 1]
    list [dict get $rows meets] [dict get $rows range_at]
} -result {0 {1 made}}

# Cell sigma search on made-up curves whose answers are known
# With every draw zero but cell 10's, only the step from code 9 to 10 moves: its current ratio is
# s + (s - 1) sigma with s = 1.5^(1/31), so gm as current to the power 0.95 reaches 1.3% at
# sigma = (1.013^(1 / 0.95) - s) / (s - 1) = 0.039759.
test dac-sigma-step {the search finds the sigma where one cell's step reaches the limit} -body {
    set found [bbs::dac::largest_sigma [dict create made [power_table 0.95]] 1.5 0.8 [list [draw] [draw {10 1.0}]] 1.40 1.3]
    format %.5f $found
} -result 0.03976

# With cell 31 drawn at -1 and gm in proportion to current, the range is (1.5 - c31 sigma) / 1 with
# c31 = 1.5 (1 - 1 / s) = 0.0194915, so a range of at least 1.495 holds to sigma = 0.005 / c31 = 0.256522.
test dac-sigma-range {the search finds the sigma where the top cell's loss reaches the range limit} -body {
    set found [bbs::dac::largest_sigma $linear 1.5 1.0 [list [draw {31 -1.0}]] 1.495 1.4 0.5]
    format %.5f $found
} -result 0.25652

test dac-sigma-ends {rows that fail without mismatch give 0, rows that hold at the top give the top} -body {
    list [bbs::dac::largest_sigma $linear 1.44 0.8 [list [draw {3 1.0}]] 1.45 1.3] \
        [bbs::dac::largest_sigma $linear 1.47 0.8 [list [draw]] 1.45 1.3 0.02]
} -result {0.0 0.02}

# Worst and greatest picks
test dac-farthest {the farthest ratio from 1 is picked whichever side and order} -body {
    list [bbs::dac::farthest {-30 0.990 85 1.012}] [bbs::dac::farthest {85 1.012 -30 0.990}] \
        [bbs::dac::farthest {-30 0.985 85 1.012}] [bbs::dac::farthest {85 1.012 -30 0.985}]
} -result {{85 1.012} {85 1.012} {-30 0.985} {-30 0.985}}

test dac-extremes {greatest over least is found in both orders} -body {
    set up [bbs::dac::extremes {a 1.2 b 0.8 c 1.0}]
    set down [bbs::dac::extremes {c 1.0 b 0.8 a 1.2}]
    list [near [lindex $up 0] 1.5] [lrange $up 1 2] [near [lindex $down 0] 1.5] [lrange $down 1 2]
} -result {1 {a b} 1 {a b}}

test dac-extremes-garbled {a value that is no number fails} -body {
    bbs::dac::extremes {a 1.2 b x}
} -returnCodes error -result {value at b is 'x', not a positive number}

# gm from the synthetic table
test dac-gm-grid {at a grid point gm is half the gm of one device at half the bias} -body {
    set home [synthetic grid tt]
    set gm [lindex [bbs::dac::gm_curve $home [corner tt 27] $small -codes 0] 0]
    near $gm [expr {[dict get [::table_small::model 0.5 2 0 0.3 0.5] gm] / 2}] 1e-6
} -result 1

test dac-gm-between {between grid points gm/id follows the lookup's logarithmic blend} -body {
    set home [synthetic between tt]
    set codes {1 9 31}
    set gms [bbs::dac::gm_curve $home [corner tt 27] $small -codes $codes]
    set ratios [bbs::dac::ratios [dict get $small span] 1.0]
    set low [::table_small::model 0.5 2 0 0.3 0.5]
    set high [::table_small::model 0.5 2 0 0.3 0.6]
    set results {}
    foreach code $codes gm $gms {
        set ratio [lindex $ratios $code]
        set t [expr {log($ratio) / log([dict get $high id] / [dict get $low id])}]
        set gmid [expr {25 * exp(-((1 - $t) * 0.2 + $t * 0.3) / 0.4)}]
        lappend results [near $gm [expr {$gmid * $ratio * [dict get $low id] / 2}] 1e-6]
    }
    set results
} -result {1 1 1}

test dac-gm-fingers {twice the fingers at the same bias halve the density and keep gm/id's rise} -body {
    set home [synthetic fingers tt]
    set one [lindex [bbs::dac::gm_curve $home [corner tt 27] $small -codes 0] 0]
    set two [lindex [bbs::dac::gm_curve $home [corner tt 27] $small -codes 0 -fingers 2] 0]
    set low [::table_small::model 0.5 2 0 0.3 0.4]
    set high [::table_small::model 0.5 2 0 0.3 0.5]
    set t [expr {log(0.5 * [dict get $high id] / [dict get $low id]) / log([dict get $high id] / [dict get $low id])}]
    set gmid [expr {25 * exp(-((1 - $t) * 0.1 + $t * 0.2) / 0.4)}]
    list [near $two [expr {$gmid * [dict get $high id] / 2}] 1e-6] [expr {$two > $one}]
} -result {1 1}

test dac-gm-mirror {the MB0:MT mirror scales the tail by exp((vds_MT - vgs) / Va) on the synthetic table} -body {
    set home [synthetic mirror tt]
    set table [bbs::tables::load $home nfet_01v8_lvt tt]
    set current [expr {2 * $small_id}]
    set ratio [bbs::dac::tail_ratio $table $small $current]
    set diode [bbs::lookup::point $table -l 2 -w 5 -vds 0.5 -vsb 0 -id_w [expr {$current / 5}]]
    for {set pass 0} {$pass < 8} {incr pass} {
        set diode [bbs::lookup::point $table -l 2 -w 5 -vds [dict get $diode vgs] -vsb 0 -id_w [expr {$current / 5}]]
    }
    near $ratio [expr {exp((0.1 - [dict get $diode vgs]) / 2.0)}] 1e-6
} -result 1

test dac-gm-ratios {ratios given look up as the codes of the same currents do} -body {
    set home [synthetic ratios tt]
    set ratios [bbs::dac::ratios [dict get $small span] 1.0]
    set by_code [bbs::dac::gm_curve $home [corner tt 27] $small -codes {0 12 31}]
    set by_ratio [bbs::dac::gm_curve $home [corner tt 27] $small -ratios [lmap code {0 12 31} {lindex $ratios $code}]]
    expr {$by_code eq $by_ratio}
} -result 1

test dac-gm-both {codes and ratios together fail} -body {
    bbs::dac::gm_curve [synthetic both tt] [corner tt 27] $small -codes 0 -ratios 1.0
} -returnCodes error -result {gm_curve takes -codes or -ratios, not both}

test dac-gm-fine {a gm table of the synthetic pair gives the lookup's gm at the codes} -body {
    set home [synthetic fine tt]
    set table [bbs::dac::gm_table $home [corner tt 27] $small 0.95 1.6 121]
    set direct [bbs::dac::gm_curve $home [corner tt 27] $small]
    set fast [bbs::dac::gm_at $table [bbs::dac::ratios [dict get $small span] 1.0]]
    set worst 0.0
    foreach a $direct b $fast {
        set worst [expr {max($worst, abs($b / $a - 1.0))}]
    }
    list [llength [lindex $table 0]] [expr {$worst < 1e-4}]
} -result {121 1}

test dac-gm-at {gm between table points and at its ends follows the power law} -body {
    set ratios {0.5 0.8 1.0 1.3 2.0}
    lmap value [bbs::dac::gm_at [power_table 0.95] $ratios] ratio $ratios {near $value [expr {pow($ratio, 0.95)}]}
} -result {1 1 1 1 1}

test dac-gm-at-outside {a current outside the gm table fails} -body {
    bbs::dac::gm_at [power_table 1.0] {1.0 2.5}
} -returnCodes error -result {current ratio 2.5000 is outside the gm table (0.5000 to 2.0000)}

test dac-gm-code {a code outside 0 to 31 fails} -body {
    bbs::dac::gm_curve [synthetic code tt] [corner tt 27] $small -codes 32
} -returnCodes error -result {code '32' is not from 0 to 31}

test dac-gm-option {an unknown option fails} -body {
    bbs::dac::gm_curve [synthetic option tt] [corner tt 27] $small -width 2
} -returnCodes error -result {unknown gm_curve option '-width'}

test dac-gm-table {a corner without its table fails} -body {
    bbs::dac::gm_curve [synthetic notable tt] [corner ss_cold -30] $small
} -returnCodes error -match glob -result {no table for nfet_01v8_lvt at corner ss_cold *}

test dac-gm-corner {an unknown corner name fails before any lookup} -body {
    bbs::dac::gm_curve $root [bbs::corners::get $limits tt_cold] $spec
} -returnCodes error -match glob -result {no corner 'tt_cold' in the specification*}

test dac-gm-range {a density outside the table fails with the corner named} -body {
    bbs::dac::gm_curve [synthetic range tt] [corner tt 27] [dict replace $small nominal_ua 1e6] -codes 0
} -returnCodes error -match glob -result {nfet_01v8_lvt tt: id_w = * is outside the table*}

# Drift and mix over synthetic temperature corners
# The synthetic device does not depend on temperature, so a constant current keeps gm flat.
set temperatures [list [corner cold -30] [corner room 27] [corner hot 85]]
test dac-drift-flat {a device without temperature dependence is flattest on the constant reference} -body {
    set home [synthetic flat {cold room hot}]
    set best [bbs::dac::best_mix $home $temperatures $small -code 0]
    list [expr {[dict get $best phi] < 1e-3}] [expr {[dict get $best drift_khz] < 0.1}]
} -result {1 1}

test dac-drift-ptat {a pure PTAT bias moves gm most at the cold end, where the density is lowest} -body {
    set home [synthetic ptat {cold room hot}]
    set drift [bbs::dac::drift $home $temperatures $small 1.0 -code 0 -f3_khz 1000]
    set ratios [dict get $drift ratios]
    list [dict get $drift worst_temp] [near [dict get $drift drift_khz] [expr {1000 * (1 - [dict get $ratios -30])}]] \
        [expr {[dict get $ratios 85] > 1.1 && [dict get $ratios -30] < 0.9}] [dict get $ratios 27]
} -result {-30 1 1 1.0}

test dac-drift-reference {temperature corners without one at 27 C fail} -body {
    bbs::dac::drift [synthetic noroom {cold hot}] [list [corner cold -30] [corner hot 85]] $small 0.5 -code 0
} -returnCodes error -result {no corner at the reference temperature of 27.0 C among cold, hot}

# MIM capacitance
set kit [bbs::dac::mim_kit [file join $cases mim_kit]]
test dac-mim-kit {the synthetic kit reads as area capacitance and edge growth} -body {
    list [near [dict get $kit nom ca] 2e-15] [near [dict get $kit high ca] 2.2e-15] [near [dict get $kit low ca] 1.8e-15] \
        [near [dict get $kit high dw] 0.2] [near [dict get $kit low dw] 0 1e-6] [near [dict get $kit nom dw] 0.1]
} -result {1 1 1 1 1 1}

test dac-mim-hand {C is ca (w + dw) (l + dw) at each corner} -body {
    list [near [bbs::dac::mim_capacitance 10 20 nom $kit] [expr {2e-15 * 10.1 * 20.1}]] \
        [near [bbs::dac::mim_factor 10 10 high $kit] [expr {2.2 * 10.2 * 10.2 / (2.0 * 10.1 * 10.1)}]] \
        [near [bbs::dac::mim_factor 10 10 low $kit] [expr {1.8 * 10 * 10 / (2.0 * 10.1 * 10.1)}]] \
        [bbs::dac::mim_factor 10 10 "" $kit]
} -result {1 1 1 1.0}

test dac-mim-edge {the edge term weighs less on a larger unit} -body {
    expr {[bbs::dac::mim_factor 20 20 high $kit] < [bbs::dac::mim_factor 10 10 high $kit]}
} -result 1

test dac-mim-sky130 {the kit's own model gives 2.23 fF/um2 and 0.245 um at cap high, by hand for capunit} -constraints pdk -body {
    set sky [bbs::dac::mim_kit]
    list [near [bbs::dac::mim_factor 10 10 high $sky] [expr {2.23 * 10.245 * 10.245 / (2.0 * 10.15 * 10.15)}] 1e-6] \
        [near [bbs::dac::mim_factor 10 10 low $sky] [expr {1.78 * 10.055 * 10.055 / (2.0 * 10.15 * 10.15)}] 1e-6] \
        [near [bbs::dac::mim_capacitance 10 10 nom $sky] 206.045e-15 1e-6]
} -result {1 1 1}

test dac-mim-corner {an unknown capacitance corner fails} -body {
    bbs::dac::mim_factor 10 10 medium $kit
} -returnCodes error -result {capacitance corner 'medium' is not high, low or nominal}

test dac-mim-garbled {a parameter file without the MIM area line fails} -body {
    set folder [file join $scratch badkit]
    foreach cap {nom high low} {
        file copy -force [file join $cases mim_kit parameters_cap_$cap.spice] [spill [file join $folder parameters_cap_$cap.spice] ""]
    }
    spill [file join $folder parameters_cap_high.spice] ".param sw_cap_mim_ca = 2e-15\n.param sw_cap_mim_dw = {1e-07+corner_factor*1e-07}\n"
    bbs::dac::mim_kit $folder
} -returnCodes error -match glob -result {MIM parameters *parameters_cap_high.spice: no '.param sw_cap_mim_ca = {BASE+corner_factor*DELTA}' line}

test dac-mim-missing {a missing parameter file fails} -body {
    bbs::dac::mim_kit [file join $scratch nokit]
} -returnCodes error -match glob -result {MIM parameters *parameters_cap_nom.spice: cannot read}

# gm/C spread over corners of equal gm: the capacitor alone, greatest on the low-capacitance corner
test dac-spread-cap {equal gm leaves the capacitor spread, in both orders of the corners} -body {
    set home [synthetic spread {big small}]
    set up [bbs::dac::spread $home [list [corner big 27 high] [corner small 27 low]] $small 0 -kit $kit]
    set down [bbs::dac::spread $home [list [corner small 27 low] [corner big 27 high]] $small 0 -kit $kit]
    set expected [expr {2.2 * 10.2 * 10.2 / (1.8 * 10 * 10)}]
    list [near [dict get $up spread] $expected] [dict get $up greatest] [dict get $up least] \
        [near [dict get $down spread] $expected] [dict get $down greatest] [dict get $down least] \
        [near [dict get $up by small gm_c] $expected]
} -result {1 small big 1 small big 1}

# The real tables at tt against hand figures
set tt [bbs::corners::get $limits tt]

test dac-tt-predict {gm at tt and the nominal bias is the 39.45 uS of spec/ota_predict.tsv within 1%} -body {
    set gm [lindex [bbs::dac::gm_curve $root $tt [dict replace $spec low 1.0] -codes 0] 0]
    list [expr {abs($gm * 1e6 / 39.45 - 1) < 0.01}] [format %.2f [expr {$gm * 1e6}]]
} -match glob -result {1 39.*}

test dac-tt-weak {in weak inversion gm/ID is 1/(n UT) with n from 1.1 to 1.6} -body {
    set current [expr {0.02 * 6.8e-6}]
    set gm [lindex [bbs::dac::gm_curve $root $tt [dict replace $spec low 0.02] -codes 0 -tail ideal] 0]
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set gmid [expr {$gm / ($current / 4)}]
    list [expr {$gmid > 1 / (1.6 * $ut) && $gmid < 1 / (1.1 * $ut)}] [format %.1f $gmid]
} -result {1 27.8}

# The steps of the tables against an ngspice sweep of one pair finger at tt
test dac-tt-ngspice {the largest gm step and the range agree with ngspice within 0.01 points and 0.05%} -constraints pdk -body {
    set folder [file join $scratch ngspice]
    file mkdir $folder
    set model @m.xm.msky130_fd_pr__nfet_01v8_lvt
    set area [expr {0.29 * 4}]
    set perimeter [expr {4 + 0.58}]
    spill [file join $folder sweep.sp] [join [list "* pair finger gm at tt" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
        "vd d 0 dc 0.42" "vg g 0 dc 0.6" "vs s 0 dc 0.15" "vb b 0 dc 0" \
        "xm d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter" \
        ".control" "save $model\[id\] $model\[gm\]" "dc vg 0.55 0.70 0.0002" "set wr_singlescale" "set wr_vecnames" \
        "wrdata sweep.txt $model\[id\] $model\[gm\]" "quit" ".endc" ".end"] \n]\n
    exec sh -c "cd '$folder' && ngspice -b sweep.sp > ngspice.log 2>&1"

    # Interpolate log gm against log id at each code's current
    set currents {}
    set gms {}
    set fh [open [file join $folder sweep.txt] r]
    gets $fh
    while {[gets $fh line] >= 0} {
        lassign $line - id gm
        lappend currents [expr {log(abs($id))}]
        lappend gms [expr {log(abs($gm))}]
    }
    close $fh
    set simulated {}
    foreach ratio [bbs::dac::ratios [dict get $spec span] [dict get $spec low]] {
        set x [expr {log(6.8e-6 * $ratio / 2 / [dict get $spec pair_m])}]
        set k [lsearch -bisect -real $currents $x]
        set t [expr {($x - [lindex $currents $k]) / ([lindex $currents $k+1] - [lindex $currents $k])}]
        lappend simulated [expr {exp((1 - $t) * [lindex $gms $k] + $t * [lindex $gms $k+1])}]
    }
    set spice [bbs::dac::steps $simulated]
    set table [bbs::dac::steps [bbs::dac::gm_curve $root $tt $spec -tail ideal]]
    puts "dac-tt-ngspice: largest step [format %.4f [dict get $table step_max_pct]]% from the table,\
        [format %.4f [dict get $spice step_max_pct]]% from ngspice; range [format %.4f [dict get $table range]]\
        and [format %.4f [dict get $spice range]]"
    list [expr {abs([dict get $table step_max_pct] - [dict get $spice step_max_pct]) < 0.01}] \
        [expr {abs([dict get $table range] / [dict get $spice range] - 1) < 5e-4}]
} -result {1 1}

# Study corners and their tables
source [file join $root lib sweep.tcl]
test dac-study-corners {the study corner file gives tt at four temperatures} -body {
    set corners [bbs::corners::read [file join $root spec study_corners.toml]]
    list [bbs::corners::names $corners] [lsort -unique [lmap c $corners {dict get $c process}]] \
        [lmap c $corners {dict get $c temp}] [dict get [lindex $corners 0] params iptat_ua]
} -result {{tt_m30c tt_0c tt_55c tt_85c} tt {-30 0 55 85} 25.0}

test dac-study-locked {a corner file that reuses a corner of the limits fails} -constraints pdk -body {
    set home [file join $scratch locked]
    file mkdir [file join $home signoff]
    file copy -force [file join $root signoff chanfilt.limits.toml] [file join $home signoff]
    spill [file join $home study.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = -30\n"
    bbs::sweep::main $home {--limits study.toml --device nfet_01v8_lvt}
} -returnCodes error -result {corner 'tt' of study.toml is a corner of signoff/chanfilt.limits.toml, whose table it would replace}

test dac-study-device {an unknown device fails} -constraints pdk -body {
    bbs::sweep::main $root {--limits spec/study_corners.toml --device nfet_01v8}
} -returnCodes error -result {unknown device 'nfet_01v8', one of nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt expected}

test dac-study-limits {a corner file option without its file fails} -body {
    bbs::sweep::main $root {--limits --device nfet_01v8_lvt}
} -returnCodes error -match glob -result {usage: bbs tables*}

cleanupTests

# Bias and DAC cell sizing from the device tables

package require Tcl 8.6
package provide bbs::bias 1.0

namespace eval ::bbs::bias {
    variable here [file dirname [file normalize [info script]]]
    variable root ""
    variable words {dac_spec map mix_model}
    variable lists {dist_lengths}
    variable counts {
        dac_units dac_reference_ratio mix_fingers_max mix_pfet_m dist_fingers_max ma_quarters mb_m tail_sink_quarters mv_m
        ml_m ml_quarters mn_quarters mq_m mr_quarters mq_quarters mk_m offset_switch_m cascode_ptat_m cascode_const_m
        cascode_dac_m cascode_mix_m cascode_drain_m
    }
    variable numbers {
        avt_nfet_01v8_lvt_mv_um avt_pfet_01v8_lvt_mv_um dac_l_um dac_finger_w_um dac_cell_w_min_um dac_cell_w_max_um
        cell_sigma_max mix_w_um mix_l_um mix_error_max mix_pfet_w_um mix_pfet_l_um dist_w_um dist_sigma_max vdac_min_v
        tail_target_v ma_w_um ma_l_um mb_w_um mb_l_um mv_w_um mv_l_um vd_target_v ml_w_um ml_l_um mn_w_um mn_l_um
        vp_target_v mq_w_um mq_l_um mr_w_um mr_l_um mk_w_um mk_l_um logic_nfet_w_um logic_pfet_w_um logic_l_um
        switch_w_um switch_l_um cascode_w_um cascode_l_um
    }

    # Finger counts the reference searches try
    variable search_fingers {1 2 3 4 5 6 8 10 12 16}

    # Width grid of the drawn devices (um)
    variable grid_um 0.01

    # Bits of the code: two low bits pick the step inside a group of four codes, three high bits the group
    variable code_bits {code[4] code[3] code[2] code[1] code[0]}
}

source [file join $::bbs::bias::here devtable.tcl]
source [file join $::bbs::bias::here corners.tcl]
source [file join $::bbs::bias::here lookup.tcl]
source [file join $::bbs::bias::here pick.tcl]
source [file join $::bbs::bias::here dac.tcl]
source [file join $::bbs::bias::here map.tcl]

proc ::bbs::bias::say {text} {
    puts "bbs size: $text"
    flush stdout
}

# Read the targets file into a dict
proc ::bbs::bias::read_targets {path} {
    variable words
    variable lists
    variable counts
    variable numbers
    set targets [dict create]
    foreach {lineno key value} [::bbs::files::pairs $path "bias targets"] {
        if {$key in $counts} {
            if {![string is entier -strict $value] || $value < 1} {
                error "bias targets $path:$lineno: $key is '$value', not a whole number of at least 1"
            }
        } elseif {$key in $numbers} {
            if {![string is double -strict $value] || $value <= 0} {
                error "bias targets $path:$lineno: $key is '$value', not a positive number"
            }
        } elseif {$key in $lists} {
            if {![llength $value]} {
                error "bias targets $path:$lineno: $key is empty"
            }
            foreach item $value {
                if {![string is double -strict $item] || $item <= 0} {
                    error "bias targets $path:$lineno: $key holds '$item', not a positive number"
                }
            }
        } elseif {$key in $words} {
            if {![regexp {^[A-Za-z0-9_./-]+$} $value]} {
                error "bias targets $path:$lineno: $key is '$value', not a name"
            }
        } else {
            error "bias targets $path:$lineno: unknown key '$key'"
        }
        dict set targets $key $value
    }
    foreach key [concat $words $lists $counts $numbers] {
        if {![dict exists $targets $key]} {
            error "bias targets $path: key '$key' is missing"
        }
    }
    if {[dict get $targets dac_cell_w_min_um] >= [dict get $targets dac_cell_w_max_um]} {
        error "bias targets $path: dac_cell_w_min_um must lie below dac_cell_w_max_um"
    }
    return $targets
}

proc ::bbs::bias::table {model corner} {
    variable root
    return [::bbs::tables::load $root $model $corner]
}

# Gate voltage of a device at a total current, with its drain at vds or on its gate (vds "diode")
proc ::bbs::bias::vgs_at {model w l m current vds vsb corner} {
    set density [expr {$current / ($m * $w)}]
    set table [table $model $corner]
    set vsb [clamp $table vsb $vsb]
    if {$vds ne "diode"} {
        set point [::bbs::lookup::point $table -l $l -w $w -vds [clamp $table vds $vds] -vsb $vsb -id_w $density]
        return [dict get $point vgs]
    }
    set gate 0.5
    for {set pass 0} {$pass < 6} {incr pass} {
        set point [::bbs::lookup::point $table -l $l -w $w -vds [clamp $table vds $gate] -vsb $vsb -id_w $density]
        set gate [dict get $point vgs]
    }
    return $gate
}

# Point of a device at a total current and drain voltage
proc ::bbs::bias::operate {model w l m current vds vsb corner} {
    set table [table $model $corner]
    ::bbs::lookup::point $table -l $l -w $w -vds [clamp $table vds $vds] -vsb [clamp $table vsb $vsb] \
        -id_w [expr {$current / ($m * $w)}]
}

# Keep a voltage inside a table axis
proc ::bbs::bias::clamp {table axis value} {
    set values [dict get $table grid $axis]
    return [expr {min(max($value, [lindex $values 0]), [lindex $values end])}]
}

# Current of one OTA unit (A) at a corner and a code, from the DAC of spec/dac.tsv and the reference mix
proc ::bbs::bias::unit_current {spec corner code} {
    set ratio [lindex [::bbs::dac::ratios [dict get $spec span] [dict get $spec low]] $code]
    expr {[dict get $spec nominal_ua] * 1e-6 * $ratio * [::bbs::dac::mix $corner $spec [dict get $spec phi]]}
}

# Mirror ratio from finger counts: the fewest diode fingers whose best output count is within the error
proc ::bbs::bias::ratio_fingers {ratio most error_max} {
    for {set diode 1} {$diode <= $most} {incr diode} {
        set out [expr {max(1, round($ratio * $diode))}]
        if {abs(double($out) / $diode / $ratio - 1.0) <= $error_max} {
            return [list $out $diode]
        }
    }
    error [format "no mirror of at most %d fingers gives %.5f within %.2f%%" $most $ratio [expr {100 * $error_max}]]
}

# Round a width to the drawing grid
proc ::bbs::bias::on_grid {value} {
    variable grid_um
    expr {round($value / $grid_um) * $grid_um}
}

# Current density of a DAC device at a gate voltage, in 1/W between the finger widths 4 um and 5 um of the tables,
# which share the model's W bin with every cell
proc ::bbs::bias::dac_density {targets corner vgs vds w} {
    set table [table nfet_01v8_lvt $corner]
    set l [dict get $targets dac_l_um]
    set narrow [dict get [::bbs::lookup::point $table -l $l -w 4 -vds $vds -vsb 0 -vgs $vgs] id_w]
    set wide [dict get [::bbs::lookup::point $table -l $l -w 5 -vds $vds -vsb 0 -vgs $vgs] id_w]
    set slope [expr {($wide - $narrow) / (1.0 / 5 - 1.0 / 4)}]
    return [list [expr {$narrow + $slope * (1.0 / $w - 1.0 / 4)}] $narrow $slope]
}

# Size the DAC: offset fingers, reference diode and graded cell widths
proc ::bbs::bias::size_dac {targets spec corners} {
    set l [dict get $targets dac_l_um]
    set finger [dict get $targets dac_finger_w_um]
    set ratio [dict get $targets dac_reference_ratio]
    set avt [expr {[dict get $targets avt_nfet_01v8_lvt_mv_um] * 1e-3}]
    lassign [::bbs::dac::cells [dict get $spec span] [dict get $spec low]] offset increments
    set first [expr {[lindex $increments 0] / $offset}]
    set last [expr {[lindex $increments end] / $offset}]

    # Fewest offset fingers, a multiple of the reference ratio, that puts the smallest cell in the W bin
    set fingers [expr {int(ceil([dict get $targets dac_cell_w_min_um] / ($first * $finger) / $ratio)) * $ratio}]
    if {$last * $fingers * $finger > [dict get $targets dac_cell_w_max_um]} {
        error [format "the DAC cells span %.3f to %.3f um, wider than the W bin allows" \
            [expr {$first * $fingers * $finger}] [expr {$last * $fingers * $finger}]]
    }

    # Grade the cells at tt so that each adds its share of the offset's current
    set code0 [unit_current $spec [::bbs::corners::get $corners tt] 0]
    set offset_current [expr {[dict get $targets dac_units] * $code0}]
    set reference_current [expr {$offset_current / $ratio}]
    set vgs [vgs_at nfet_01v8_lvt $finger $l [expr {$fingers / $ratio}] $reference_current diode 0 tt]
    set vds 0.3
    lassign [dac_density $targets tt $vgs $vds $finger] density narrow slope
    set widths {}
    foreach increment $increments {
        set target [expr {$increment / $offset * $fingers * $finger * $narrow}]
        lappend widths [on_grid [expr {($target - $slope) / ($narrow - 0.25 * $slope)}]]
    }

    # Predict each corner from the tables: the cell currents, their gm and each cell's sigma
    set figures [dict create]
    foreach corner [::bbs::corners::names $corners] {
        set current [expr {[dict get $targets dac_units] * [unit_current $spec [::bbs::corners::get $corners $corner] 0]}]
        set gate [vgs_at nfet_01v8_lvt $finger $l [expr {$fingers / $ratio}] [expr {$current / $ratio}] diode 0 $corner]
        lassign [dac_density $targets $corner $gate $vds $finger] density
        set offset_here [expr {$fingers * $finger * $density}]
        set totals [list $offset_here]
        set worst_sigma 0.0
        foreach width $widths {
            lassign [dac_density $targets $corner $gate $vds $width] cell_density
            set cell [expr {$width * $cell_density}]
            lappend totals [expr {[lindex $totals end] + $cell}]
            set point [::bbs::lookup::point [table nfet_01v8_lvt $corner] -l $l -w 4 -vds $vds -vsb 0 -vgs $gate]
            set sigma [expr {[dict get $point gm_id] * $avt / sqrt($width * $l)}]
            set worst_sigma [expr {max($worst_sigma, $sigma)}]
        }
        set ratios [lmap total $totals {expr {$total / $offset_here * [dict get $spec low]}}]
        set gm_table [::bbs::dac::gm_table $::bbs::bias::root [::bbs::corners::get $corners $corner] $spec 0.5 1.7 121]
        set gm [::bbs::dac::gm_at $gm_table $ratios]
        set steps [::bbs::dac::steps $gm [dict get $spec gm_range_min] [dict get $spec gm_step_max_pct]]
        if {$worst_sigma > [dict get $targets cell_sigma_max]} {
            error [format "DAC cell sigma %.3f%% at %s is over the %.3f%% allowed" [expr {100 * $worst_sigma}] $corner \
                [expr {100 * [dict get $targets cell_sigma_max]}]]
        }
        dict set figures $corner [dict create current_range [expr {[lindex $totals end] / [lindex $totals 0]}] \
            gm_range [dict get $steps range] step_max_pct [dict get $steps step_max_pct] \
            step_at [dict get $steps step_at] monotonic [dict get $steps monotonic] cell_sigma $worst_sigma vgs $gate]
    }
    return [dict create fingers $fingers reference_fingers [expr {$fingers / $ratio}] widths $widths figures $figures \
        reference_current $reference_current]
}

# Size the reference mix: finger ratios from iptat and iconst into the current of the DAC's reference diode
proc ::bbs::bias::size_mix {targets spec reference_current} {
    set phi [dict get $spec phi]
    set ptat [expr {$phi * $reference_current / ([dict get $spec iptat_nom_ua] * 1e-6)}]
    set const [expr {(1.0 - $phi) * $reference_current / ([dict get $spec iconst_nom_ua] * 1e-6)}]
    set most [dict get $targets mix_fingers_max]
    set error_max [dict get $targets mix_error_max]
    lassign [ratio_fingers $ptat $most $error_max] ptat_out ptat_diode
    lassign [ratio_fingers $const $most $error_max] const_out const_diode
    set ptat_ua [expr {[dict get $spec iptat_nom_ua] * $ptat_out / double($ptat_diode)}]
    set const_ua [expr {[dict get $spec iconst_nom_ua] * $const_out / double($const_diode)}]
    dict create ptat_out $ptat_out ptat_diode $ptat_diode const_out $const_out const_diode $const_diode \
        phi [expr {$ptat_ua / ($ptat_ua + $const_ua)}] current_ua [expr {$ptat_ua + $const_ua}]
}

# Size the distribution: the shortest length and fewest fingers per unit that hold the sigma and the headroom
proc ::bbs::bias::size_distribution {targets spec corners} {
    set w [dict get $targets dist_w_um]
    set avt [expr {[dict get $targets avt_pfet_01v8_lvt_mv_um] * 1e-3}]
    set best ""
    foreach l [dict get $targets dist_lengths] {
        for {set fingers 4} {$fingers <= [dict get $targets dist_fingers_max]} {incr fingers 4} {
            set result [distribution_figures $targets $spec $corners $w $l $fingers $avt]
            if {[dict get $result sigma] > [dict get $targets dist_sigma_max]
                    || [dict get $result vdac] < [dict get $targets vdac_min_v]} {
                continue
            }
            set area [expr {$fingers * $w * $l}]
            if {$best eq "" || $area < [dict get $best area]} {
                set best [dict merge $result [dict create l $l fingers $fingers area $area]]
            }
            break
        }
    }
    if {$best eq ""} {
        error "no distribution length of [dict get $targets dist_lengths] um holds [dict get $targets dist_sigma_max] of sigma with [dict get $targets vdac_min_v] V left on the DAC"
    }
    dict set best w $w
    return $best
}

# Largest output sigma over the corners at both code ends, and the least voltage left on the DAC's drain
proc ::bbs::bias::distribution_figures {targets spec corners w l fingers avt} {
    set sigma 0.0
    set where ""
    set vdac ""
    foreach corner [::bbs::corners::names $corners] {
        set vdd [dict get [::bbs::corners::get $corners $corner] vdd]
        foreach code {0 31} {
            set current [unit_current $spec [::bbs::corners::get $corners $corner] $code]
            set point [operate pfet_01v8_lvt $w $l $fingers $current 0.6 0 $corner]
            set here [expr {[dict get $point gm_id] * $avt / sqrt($fingers * $w * $l)}]
            if {$here > $sigma} {
                set sigma $here
                set where "$corner code $code"
            }
            set gate [vgs_at pfet_01v8_lvt $w $l $fingers $current diode 0 $corner]
            set left [expr {$vdd - $gate}]
            if {$vdac eq "" || $left < $vdac} {
                set vdac $left
                set vdac_at "$corner code $code"
            }
        }
    }
    dict create sigma $sigma sigma_at $where vdac $vdac vdac_at $vdac_at
}

# Reference voltages at one corner and one unit current: tail, vcm, vrefn - tail and vdd - vrefp
proc ::bbs::bias::references {targets sizes corner vdd unit} {
    set quarter [expr {$unit / 4.0}]
    dict with sizes {}

    # Tail level: MA's diode voltage less the follower MB, which takes what the sink leaves
    set follower [expr {[dict get $targets tail_sink_quarters] * $quarter - $unit - [dict get $targets ml_quarters] * $quarter}]
    set va [vgs_at nfet_01v8_lvt [dict get $targets ma_w_um] [dict get $targets ma_l_um] $ma_m \
        [expr {[dict get $targets ma_quarters] * $quarter}] diode 0 $corner]
    set tail 0.12
    for {set pass 0} {$pass < 8} {incr pass} {
        set vb [vgs_at nfet_01v8_lvt [dict get $targets mb_w_um] [dict get $targets mb_l_um] [dict get $targets mb_m] \
            $follower [expr {$vdd - $tail}] $tail $corner]
        set tail [expr {$va - $vb}]
    }

    # vcm: the pair replica on the tail level
    set vcm [expr {$tail + [vgs_at nfet_01v8_lvt [dict get $targets mv_w_um] [dict get $targets mv_l_um] \
        [dict get $targets mv_m] $unit diode $tail $corner]}]

    # vrefn: ML on the tail level, MN following it down
    set vp [expr {$tail + [vgs_at nfet_01v8_lvt [dict get $targets ml_w_um] [dict get $targets ml_l_um] \
        [dict get $targets ml_m] [expr {[dict get $targets ml_quarters] * $quarter}] diode $tail $corner]}]
    set vrefn [expr {$vp - 0.3}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set vrefn [expr {$vp - [vgs_at nfet_03v3_nvt [dict get $targets mn_w_um] [dict get $targets mn_l_um] $mn_m \
            [expr {[dict get $targets mn_quarters] * $quarter}] [expr {$vdd - $vrefn}] $vrefn $corner]}]
    }

    # vrefp: MQ from vdd to the node r, and the native diode MR from vrefp down to r
    set r [expr {$vdd - 0.5}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set r [expr {$vdd - [vgs_at nfet_01v8_lvt [dict get $targets mq_w_um] [dict get $targets mq_l_um] \
            [dict get $targets mq_m] [expr {[dict get $targets mq_quarters] * $quarter}] [expr {$vdd - $r}] $r $corner]}]
    }
    set vrefp [expr {$r + [vgs_at nfet_03v3_nvt [dict get $targets mr_w_um] [dict get $targets mr_l_um] $mr_m \
        [expr {[dict get $targets mr_quarters] * $quarter}] diode $r $corner]}]
    dict create tail $tail vcm $vcm vd [expr {$vrefn - $tail}] vp [expr {$vdd - $vrefp}] vrefn $vrefn
}

# Range of one reference figure over the corners and both code ends
proc ::bbs::bias::reference_range {targets sizes spec corners key} {
    set values {}
    foreach corner [::bbs::corners::names $corners] {
        set vdd [dict get [::bbs::corners::get $corners $corner] vdd]
        foreach code {0 31} {
            set unit [unit_current $spec [::bbs::corners::get $corners $corner] $code]
            lappend values [dict get [references $targets $sizes $corner $vdd $unit] $key]
        }
    }
    set sorted [lsort -real $values]
    list [lindex $sorted 0] [lindex $sorted end]
}

# Pick the finger count of one reference device that centres its figure's range on the target
proc ::bbs::bias::centre {targets sizes spec corners device key target} {
    variable search_fingers
    set best ""
    foreach count $search_fingers {
        dict set sizes $device $count
        lassign [reference_range $targets $sizes $spec $corners $key] low high
        set miss [expr {abs(($low + $high) / 2.0 - $target)}]
        if {$best eq "" || $miss < [lindex $best 1]} {
            set best [list $count $miss $low $high]
        }
    }
    return $best
}

# Gates of the decoder from code[4:0] to the 31 thermometer lines, as {kind output inputs}
# Line k is high when the code is k or more. With the code split into a group R (code[4:2]) and a step C (code[1:0]),
# line 4r + c is high when R > r, or R = r and C >= c, that is ge3(r+1) + ge3(r) ge2(c).
proc ::bbs::bias::decoder {} {
    set gates {
        {nor2 ge21b {code[1] code[0]}} {inv ge21 ge21b}
        {nand2 ge23b {code[1] code[0]}} {inv ge23 ge23b}
        {nor3 ge31b {code[4] code[3] code[2]}} {inv ge31 ge31b}
        {nor2 ge32b {code[4] code[3]}} {inv ge32 ge32b}
        {aoi21 ge33b {code[3] code[2] code[4]}} {inv ge33 ge33b}
        {oai21 ge35b {code[3] code[2] code[4]}} {inv ge35 ge35b}
        {nand2 ge36b {code[4] code[3]}} {inv ge36 ge36b}
        {nand3 ge37b {code[4] code[3] code[2]}} {inv ge37 ge37b}
    }
    for {set k 1} {$k <= 31} {incr k} {
        set r [expr {$k / 4}]
        set c [expr {$k % 4}]
        if {$c == 0} {
            continue
        }
        set step [ge2 $c]
        if {$r == 0} {
            lappend gates [list nor2 t${k}b [list ge31 $step]]
        } elseif {$r == 7} {
            lappend gates [list nand2 t${k}b [list ge37 $step]]
        } else {
            lappend gates [list aoi21 t${k}b [list [ge3 $r] $step [ge3 [expr {$r + 1}]]]]
        }
        lappend gates [list inv t$k t${k}b]
    }
    return $gates
}

proc ::bbs::bias::ge2 {c} {
    expr {$c == 2 ? "code\[1\]" : "ge2$c"}
}

proc ::bbs::bias::ge3 {r} {
    expr {$r == 4 ? "code\[4\]" : "ge3$r"}
}

# Net of thermometer line k
proc ::bbs::bias::line {k} {
    expr {$k % 4 == 0 ? [ge3 [expr {$k / 4}]] : "t$k"}
}

# Logic value of every net of the decoder at one code, for the own check of the gate list
proc ::bbs::bias::evaluate {gates code} {
    set values [dict create]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set values "code\[$bit\]" [expr {($code >> $bit) & 1}]
    }
    foreach gate $gates {
        lassign $gate kind output inputs
        set in [lmap net $inputs {dict get $values $net}]
        lassign $in a b c
        switch -- $kind {
            inv {set value [expr {!$a}]}
            nand2 {set value [expr {!($a && $b)}]}
            nor2 {set value [expr {!($a || $b)}]}
            nand3 {set value [expr {!($a && $b && $c)}]}
            nor3 {set value [expr {!($a || $b || $c)}]}
            aoi21 {set value [expr {!(($a && $b) || $c)}]}
            oai21 {set value [expr {!(($a || $b) && $c)}]}
            default {error "unknown gate '$kind'"}
        }
        dict set values $output $value
    }
    return $values
}

# Transistors of one gate: {name model d g s b w l m} rows, with internal nets named after the output
proc ::bbs::bias::gate_devices {gate nw pw l} {
    lassign $gate kind output inputs
    lassign $inputs a b c
    set n "M[string toupper $output]"
    set x ${output}_x
    set y ${output}_y
    set rows {}
    switch -- $kind {
        inv {
            lappend rows [list ${n}P pfet_01v8_lvt $output $a vdd vdd] [list ${n}N nfet_01v8_lvt $output $a vss vss]
        }
        nand2 {
            lappend rows [list ${n}PA pfet_01v8_lvt $output $a vdd vdd] [list ${n}PB pfet_01v8_lvt $output $b vdd vdd] \
                [list ${n}NA nfet_01v8_lvt $output $a $x vss] [list ${n}NB nfet_01v8_lvt $x $b vss vss]
        }
        nor2 {
            lappend rows [list ${n}PA pfet_01v8_lvt $x $a vdd vdd] [list ${n}PB pfet_01v8_lvt $output $b $x vdd] \
                [list ${n}NA nfet_01v8_lvt $output $a vss vss] [list ${n}NB nfet_01v8_lvt $output $b vss vss]
        }
        nand3 {
            lappend rows [list ${n}PA pfet_01v8_lvt $output $a vdd vdd] [list ${n}PB pfet_01v8_lvt $output $b vdd vdd] \
                [list ${n}PC pfet_01v8_lvt $output $c vdd vdd] [list ${n}NA nfet_01v8_lvt $output $a $x vss] \
                [list ${n}NB nfet_01v8_lvt $x $b $y vss] [list ${n}NC nfet_01v8_lvt $y $c vss vss]
        }
        nor3 {
            lappend rows [list ${n}PA pfet_01v8_lvt $x $a vdd vdd] [list ${n}PB pfet_01v8_lvt $y $b $x vdd] \
                [list ${n}PC pfet_01v8_lvt $output $c $y vdd] [list ${n}NA nfet_01v8_lvt $output $a vss vss] \
                [list ${n}NB nfet_01v8_lvt $output $b vss vss] [list ${n}NC nfet_01v8_lvt $output $c vss vss]
        }
        aoi21 {
            lappend rows [list ${n}PA pfet_01v8_lvt $x $a vdd vdd] [list ${n}PB pfet_01v8_lvt $x $b vdd vdd] \
                [list ${n}PC pfet_01v8_lvt $output $c $x vdd] [list ${n}NA nfet_01v8_lvt $output $a $y vss] \
                [list ${n}NB nfet_01v8_lvt $y $b vss vss] [list ${n}NC nfet_01v8_lvt $output $c vss vss]
        }
        oai21 {
            lappend rows [list ${n}PA pfet_01v8_lvt $x $a vdd vdd] [list ${n}PB pfet_01v8_lvt $output $b $x vdd] \
                [list ${n}PC pfet_01v8_lvt $output $c vdd vdd] [list ${n}NA nfet_01v8_lvt $y $a vss vss] \
                [list ${n}NB nfet_01v8_lvt $y $b vss vss] [list ${n}NC nfet_01v8_lvt $output $c $y vss]
        }
        default {
            error "unknown gate '$kind'"
        }
    }
    lmap row $rows {
        set w [expr {[lindex $row 1] eq "pfet_01v8_lvt" ? $pw : $nw}]
        concat $row [list $w $l 1 decoder]
    }
}

# Every device of the cell as table rows {name model d g s b w l m group}
proc ::bbs::bias::devices {targets sizes otas} {
    dict with sizes {}
    set rows {}
    set t $targets

    # Reference mix
    set mw [dict get $t mix_w_um]
    set ml [dict get $t mix_l_um]
    set cw [dict get $t cascode_w_um]
    set cl [dict get $t cascode_l_um]
    lappend rows [list MRP nfet_01v8_lvt xp iptat vss vss $mw $ml [dict get $mix ptat_diode] mix]
    lappend rows [list MCP nfet_03v3_nvt iptat mix xp vss $cw $cl [dict get $t cascode_ptat_m] mix]
    lappend rows [list MXP nfet_01v8_lvt xq iptat vss vss $mw $ml [dict get $mix ptat_out] mix]
    lappend rows [list MRC nfet_01v8_lvt xc iconst vss vss $mw $ml [dict get $mix const_diode] mix]
    lappend rows [list MCC nfet_03v3_nvt iconst mix xc vss $cw $cl [dict get $t cascode_const_m] mix]
    lappend rows [list MXC nfet_01v8_lvt xq iconst vss vss $mw $ml [dict get $mix const_out] mix]
    lappend rows [list MCX nfet_03v3_nvt mix mix xq vss $cw $cl [dict get $t cascode_mix_m] mix]
    set pw [dict get $t mix_pfet_w_um]
    set pl [dict get $t mix_pfet_l_um]
    set pm [dict get $t mix_pfet_m]
    lappend rows [list MMX pfet_01v8_lvt mix mix vdd vdd $pw $pl $pm mix]

    # Thermometer DAC: reference diode, offset and cells, each behind its switch into the common drain
    set dl [dict get $t dac_l_um]
    set dw [dict get $t dac_finger_w_um]
    set sw [dict get $t switch_w_um]
    set sl [dict get $t switch_l_um]
    lappend rows [list MDN nfet_01v8_lvt xd nref vss vss $dw $dl [dict get $dac reference_fingers] dac]
    lappend rows [list MMO pfet_01v8_lvt nref mix vdd vdd $pw $pl $pm mix]
    lappend rows [list MCN nfet_03v3_nvt nref dac xd vss $cw $cl [dict get $t cascode_dac_m] dac]
    lappend rows [list MCD nfet_03v3_nvt dac nref cc vss $cw $cl [dict get $t cascode_drain_m] dac]
    lappend rows [list MD0 nfet_01v8_lvt c0 nref vss vss $dw $dl [dict get $dac fingers] dac]
    lappend rows [list MS0 nfet_01v8_lvt cc vdd c0 vss $sw $sl [dict get $t offset_switch_m] switch]
    set k 0
    foreach width [dict get $dac widths] {
        incr k
        lappend rows [list MD$k nfet_01v8_lvt c$k nref vss vss $width $dl 1 dac]
        lappend rows [list MS$k nfet_01v8_lvt cc [line $k] c$k vss $sw $sl 1 switch]
    }

    # Decoder
    foreach gate [decoder] {
        lappend rows {*}[gate_devices $gate [dict get $t logic_nfet_w_um] [dict get $t logic_pfet_w_um] [dict get $t logic_l_um]]
    }

    # Distribution: the diode on the DAC's drain, one output per OTA unit and the reference branches
    set ow [dict get $dist w]
    set ol [dict get $dist l]
    set unit [dict get $dist fingers]
    set quarter [expr {$unit / 4}]
    lappend rows [list MDP pfet_01v8_lvt dac dac vdd vdd $ow $ol [expr {[dict get $t dac_units] * $unit}] distribution]
    foreach ota $otas {
        set name [lindex $ota 0]
        lappend rows [list MO_$name pfet_01v8_lvt ibias_$name dac vdd vdd $ow $ol $unit distribution]
    }
    lappend rows [list MOV pfet_01v8_lvt vcm dac vdd vdd $ow $ol $unit distribution]
    lappend rows [list MOA pfet_01v8_lvt ta dac vdd vdd $ow $ol [expr {[dict get $t ma_quarters] * $quarter}] distribution]
    lappend rows [list MOL pfet_01v8_lvt tp dac vdd vdd $ow $ol [expr {[dict get $t ml_quarters] * $quarter}] distribution]
    lappend rows [list MOR pfet_01v8_lvt vrefp dac vdd vdd $ow $ol [expr {[dict get $t mr_quarters] * $quarter}] distribution]
    lappend rows [list MOK pfet_01v8_lvt nk dac vdd vdd $ow $ol $unit distribution]

    # Sinks
    set kw [dict get $t mk_w_um]
    set kl [dict get $t mk_l_um]
    set km [dict get $t mk_m]
    set per_quarter [expr {$km / 4.0}]
    if {$per_quarter != int($per_quarter)} {
        error "mk_m [dict get $t mk_m] is not a multiple of 4"
    }
    set per_quarter [expr {int($per_quarter)}]
    lappend rows [list MK nfet_01v8_lvt nk nk vss vss $kw $kl $km sink]
    lappend rows [list MKT nfet_01v8_lvt tail nk vss vss $kw $kl [expr {[dict get $t tail_sink_quarters] * $per_quarter}] sink]
    lappend rows [list MKN nfet_01v8_lvt vrefn nk vss vss $kw $kl [expr {[dict get $t mn_quarters] * $per_quarter}] sink]
    lappend rows [list MKR nfet_01v8_lvt tr nk vss vss $kw $kl \
        [expr {([dict get $t mr_quarters] + [dict get $t mq_quarters]) * $per_quarter}] sink]

    # Tail level, vcm replica, vrefn and vrefp
    lappend rows [list MA nfet_01v8_lvt ta ta vss vss [dict get $t ma_w_um] [dict get $t ma_l_um] $ma_m reference]
    lappend rows [list MB nfet_01v8_lvt vdd ta tail vss [dict get $t mb_w_um] [dict get $t mb_l_um] [dict get $t mb_m] reference]
    lappend rows [list MV nfet_01v8_lvt vcm vcm tail vss [dict get $t mv_w_um] [dict get $t mv_l_um] [dict get $t mv_m] reference]
    lappend rows [list ML nfet_01v8_lvt tp tp tail vss [dict get $t ml_w_um] [dict get $t ml_l_um] [dict get $t ml_m] reference]
    lappend rows [list MN nfet_03v3_nvt vdd tp vrefn vss [dict get $t mn_w_um] [dict get $t mn_l_um] $mn_m reference]
    lappend rows [list MQ nfet_01v8_lvt vdd vdd tr vss [dict get $t mq_w_um] [dict get $t mq_l_um] [dict get $t mq_m] reference]
    lappend rows [list MR nfet_03v3_nvt vrefp vrefp tr vss [dict get $t mr_w_um] [dict get $t mr_l_um] $mr_m reference]
    return $rows
}

# Ports of the cell in symbol order
proc ::bbs::bias::ports {otas} {
    variable code_bits
    set ports {vdd inout vss inout iptat in iconst in}
    foreach bit $code_bits {
        lappend ports $bit in
    }
    lappend ports vcm out vrefn out vrefp out
    foreach ota $otas {
        lappend ports ibias_[lindex $ota 0] out
    }
    return $ports
}

proc ::bbs::bias::write_table {path rows notes} {
    set out [list "# Bias and DAC cell, written by bbs size --cell bias from the device tables; do not edit" \
        "# w: finger width (um), l: length (um), m: fingers" {*}[lmap note $notes {string cat "# " $note}] \
        [join {name model d g s b w l m group} \t]]
    foreach row $rows {
        lassign $row name model d g s b w l m group
        ::bbs::devtable::check_size $model $w $l
        lappend out [join [list $name $model $d $g $s $b [format %g $w] [format %g $l] $m $group] \t]
    }
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $out \n]
    close $fh
    return [::bbs::devtable::read $path]
}

proc ::bbs::bias::options {arguments} {
    set result [dict create cell "" out build/size/bias.tsv targets spec/bias_targets.tsv]
    if {[llength $arguments] % 2} {
        error "[lindex $arguments end] needs a value"
    }
    foreach {name value} $arguments {
        if {$name ni {--cell --out --targets}} {
            error "unknown option '$name' (usage: bbs size --cell bias \[--out FILE\] \[--targets FILE\])"
        }
        if {$value eq "" || [string match --* $value]} {
            error "$name needs a value"
        }
        dict set result [string range $name 2 end] $value
    }
    return $result
}

proc ::bbs::bias::main {root_folder arguments} {
    variable root
    set root $root_folder
    set started [clock milliseconds]
    set options [options $arguments]

    # Read the targets, the DAC spec, the corners and the map
    say "targets from [dict get $options targets]"
    set targets [read_targets [file join $root [dict get $options targets]]]
    set spec [::bbs::dac::read_spec [file join $root [dict get $targets dac_spec]]]
    set corners [::bbs::corners::read [file join $root signoff chanfilt.limits.toml]]
    set names [::bbs::corners::names $corners]
    set otas [dict get [::bbs::map::read [file join $root [dict get $targets map]]] otas]
    say "[llength $otas] OTA units from [dict get $targets map]"
    foreach corner $names {
        foreach model {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
            table $model $corner
        }
    }
    say [format "tables loaded in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    set notes {}

    # DAC
    set dac [size_dac $targets $spec $corners]
    set widths [dict get $dac widths]
    set note [format "DAC: offset %d x %g/%g um, reference diode %d fingers at %.3f uA, cells %.2f um to %.2f um wide" \
        [dict get $dac fingers] [dict get $targets dac_finger_w_um] [dict get $targets dac_l_um] \
        [dict get $dac reference_fingers] [expr {1e6 * [dict get $dac reference_current]}] [lindex $widths 0] [lindex $widths end]]
    say $note
    lappend notes $note
    say [format "  %-8s %8s %9s %9s %6s %9s %9s" corner current gm_range step_pct at monotonic sigma_pct]
    dict for {corner figures} [dict get $dac figures] {
        dict with figures {}
        say [format "  %-8s %8.4f %9.4f %9.4f %6d %9d %9.3f" $corner $current_range $gm_range $step_max_pct $step_at \
            $monotonic [expr {100 * $cell_sigma}]]
    }

    # Reference mix
    set mix [size_mix $targets $spec [dict get $dac reference_current]]
    set note [format "mix: iptat %d of %d fingers, iconst %d of %d fingers, %.3f uA at nominal references, PTAT fraction %.4f (%.3f wanted)" \
        [dict get $mix ptat_out] [dict get $mix ptat_diode] [dict get $mix const_out] [dict get $mix const_diode] \
        [dict get $mix current_ua] [dict get $mix phi] [dict get $spec phi]]
    say $note
    lappend notes $note

    # Distribution
    set dist [size_distribution $targets $spec $corners]
    set note [format "distribution: %d x %g/%g um per OTA unit, sigma %.3f%% at worst (%s), %.3f V left on the DAC (%s)" \
        [dict get $dist fingers] [dict get $dist w] [dict get $dist l] [expr {100 * [dict get $dist sigma]}] \
        [dict get $dist sigma_at] [dict get $dist vdac] [dict get $dist vdac_at]]
    say $note
    lappend notes $note

    # References: centre the tail, then vrefn - tail, then the vrefp drop
    set sizes [dict create ma_m 2 mn_m 2 mr_m 2]
    foreach {device key target} [list ma_m tail [dict get $targets tail_target_v] mn_m vd [dict get $targets vd_target_v] \
            mr_m vp [dict get $targets vp_target_v]] {
        lassign [centre $targets $sizes $spec $corners $device $key $target] count miss low high
        dict set sizes $device $count
        set note [format "references: %s %d fingers, %s %.3f V to %.3f V over the corners and code ends (%.3f V wanted)" \
            [string toupper [string range $device 0 1]] $count $key $low $high $target]
        say $note
        lappend notes $note
    }
    say [format "  %-8s %5s %7s %7s %7s %7s" corner code tail vcm vd vp]
    foreach corner $names {
        set vdd [dict get [::bbs::corners::get $corners $corner] vdd]
        foreach code {0 31} {
            set figures [references $targets $sizes $corner $vdd [unit_current $spec [::bbs::corners::get $corners $corner] $code]]
            say [format "  %-8s %5d %7.3f %7.3f %7.3f %7.3f" $corner $code [dict get $figures tail] [dict get $figures vcm] \
                [dict get $figures vd] [dict get $figures vp]]
        }
    }

    # Check the decoder's logic at every code before writing it
    set gates [decoder]
    for {set code 0} {$code < 32} {incr code} {
        set values [evaluate $gates $code]
        for {set k 1} {$k <= 31} {incr k} {
            if {[dict get $values [line $k]] != ($code >= $k)} {
                error "decoder line $k is [dict get $values [line $k]] at code $code"
            }
        }
    }
    say "decoder: [llength $gates] gates, every line checked at all 32 codes"

    # Write the table
    dict set sizes mix $mix
    dict set sizes dac $dac
    dict set sizes dist $dist
    set out [file join $root [dict get $options out]]
    set rows [devices $targets $sizes $otas]
    set written [write_table $out $rows $notes]
    say "wrote [dict get $options out], [llength $written] devices"
    say [format "done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [dict create sizes $sizes ports [ports $otas] devices $written]
}

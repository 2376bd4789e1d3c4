# Tuning DAC, reference mix and capacitor spread

package require Tcl 8.6
package provide bbs::dac 1.0

source [file join [file dirname [file normalize [info script]]] lookup.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]
source [file join [file dirname [file normalize [info script]]] pick.tcl]

namespace eval ::bbs::dac {
    variable numbers {
        low span nominal_ua iptat_nom_ua iconst_nom_ua phi pair_w_um pair_l_um pair_vds_v pair_vsb_v
        tail_w_um tail_l_um tail_vds_v f3_khz cap_w_um cap_l_um gm_range_min gm_step_max_pct
    }
    variable counts {pair_m tail_m samples}
    variable words {pair_model tail}
    variable codes 32
    variable kelvin 273.15

    # Temperature at which iptat_ua is given, and the drift reference
    variable reference_c 27.0
}

# Read spec/dac.tsv into a dict
proc ::bbs::dac::read_spec {path} {
    variable numbers
    variable counts
    variable words
    set spec [dict create]
    foreach {lineno key value} [::bbs::files::pairs $path "DAC spec"] {
        if {$key in $counts} {
            if {![string is entier -strict $value] || $value < 1} {
                error "DAC spec $path:$lineno: $key is '$value', not a whole number of at least 1"
            }
        } elseif {$key in $numbers} {
            if {![string is double -strict $value] || $value < 0} {
                error "DAC spec $path:$lineno: $key is '$value', not a number of at least 0"
            }
        } elseif {$key in $words} {
            if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                error "DAC spec $path:$lineno: $key is '$value', not a name"
            }
        } else {
            error "DAC spec $path:$lineno: unknown key '$key'"
        }
        dict set spec $key $value
    }
    foreach key [concat $counts $numbers $words] {
        if {![dict exists $spec $key]} {
            error "DAC spec $path: key '$key' is missing"
        }
    }
    if {[dict get $spec tail] ni {ideal mirror}} {
        error "DAC spec $path: tail is '[dict get $spec tail]', ideal or mirror expected"
    }
    if {[dict get $spec phi] > 1} {
        error "DAC spec $path: phi is [dict get $spec phi], a fraction from 0 to 1 expected"
    }
    if {[dict get $spec span] <= 1} {
        error "DAC spec $path: span is [dict get $spec span], more than 1 expected"
    }
    if {[dict get $spec low] <= 0} {
        error "DAC spec $path: low is [dict get $spec low], more than 0 expected"
    }
    return $spec
}

# Current of every code over the nominal bias: low at code 0, then equal ratio steps up to low times span at code 31
proc ::bbs::dac::ratios {span {low 1.0}} {
    variable codes
    foreach {name value} [list span $span low $low] {
        if {![string is double -strict $value] || $value <= 0} {
            error "DAC $name is '$value', not a positive number"
        }
    }
    if {$span <= 1} {
        error "DAC span is '$span', not more than 1"
    }
    set last [expr {$codes - 1}]
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend result [expr {$low * pow($span, double($code) / $last)}]
    }
    return $result
}

# Offset and increment cells of the thermometer DAC over the nominal bias: {offset {cell_1 ... cell_31}}
# Cell k is on from code k up, and its current is what code k adds to code k - 1.
proc ::bbs::dac::cells {span {low 1.0}} {
    set all [ratios $span $low]
    set increments {}
    for {set code 1} {$code < [llength $all]} {incr code} {
        lappend increments [expr {[lindex $all $code] - [lindex $all $code-1]}]
    }
    list [lindex $all 0] $increments
}

# Current of every code from the offset and the cells, each scaled by 1 plus its relative error
# errors holds the offset's error first and then each cell's, and may be empty.
proc ::bbs::dac::sum_cells {offset increments {errors {}}} {
    if {[llength $errors] && [llength $errors] != [llength $increments] + 1} {
        error "[llength $errors] errors given for an offset and [llength $increments] cells"
    }
    set deviation [expr {[llength $errors] ? [lindex $errors 0] : 0.0}]
    set total [expr {$offset * (1.0 + $deviation)}]
    set result [list $total]
    set index 0
    foreach cell $increments {
        incr index
        set deviation [expr {[llength $errors] ? [lindex $errors $index] : 0.0}]
        set total [expr {$total + $cell * (1.0 + $deviation)}]
        lappend result $total
    }
    return $result
}

# Bias current over its nominal from the reference mix at a corner, at its own temperature or another
proc ::bbs::dac::mix {corner spec phi {temp ""}} {
    variable kelvin
    variable reference_c
    if {![string is double -strict $phi] || $phi < 0 || $phi > 1} {
        error "PTAT fraction '$phi' is not a number from 0 to 1"
    }
    set name [expr {[dict exists $corner name] ? [dict get $corner name] : "?"}]
    foreach key {iptat_ua iconst_ua} {
        if {![dict exists $corner params $key]} {
            error "corner $name has no $key among its params"
        }
    }
    if {$temp eq ""} {
        set temp [dict get $corner temp]
    }
    set ptat [expr {[dict get $corner params iptat_ua] * ($temp + $kelvin) / ($reference_c + $kelvin)}]
    return [expr {$phi * $ptat / [dict get $spec iptat_nom_ua]
        + (1.0 - $phi) * [dict get $corner params iconst_ua] / [dict get $spec iconst_nom_ua]}]
}

# MT at a bias current (A): the diode MB0 settled with its drain on its gate, then MT at the same gate voltage
# and the tail drop
proc ::bbs::dac::tail_point {table spec current} {
    set options [list -l [dict get $spec tail_l_um] -w [dict get $spec tail_w_um] -vsb 0]
    set density [expr {$current / ([dict get $spec tail_m] * [dict get $spec tail_w_um])}]
    set vgs 0.5
    for {set pass 0} {$pass < 5} {incr pass} {
        set vgs [dict get [::bbs::lookup::point $table {*}$options -vds $vgs -id_w $density] vgs]
    }
    ::bbs::lookup::point $table {*}$options -vds [dict get $spec tail_vds_v] -vgs $vgs
}

# Tail current over the bias from the 1:1 mirror MB0:MT, the diode at its own VGS and MT at the tail drop
proc ::bbs::dac::tail_ratio {table spec current} {
    set density [expr {$current / ([dict get $spec tail_m] * [dict get $spec tail_w_um])}]
    set tail [tail_point $table $spec $current]
    return [expr {[dict get $tail id_w] / $density}]
}

# OTA gm (S) at each code of a corner: half the gm of one pair device, which carries half the tail current
# Options: -phi, -fingers (of the pair) and -tail (ideal: the tail carries the bias exactly; mirror: through
# MB0:MT from the same table), each the spec's by default, -codes (all by default), and -ratios, currents over
# the nominal bias before the reference mix, to look up in place of the codes
proc ::bbs::dac::gm_curve {root corner spec args} {
    variable codes
    set options [dict create -phi [dict get $spec phi] -fingers [dict get $spec pair_m] -codes {} -ratios {} \
        -tail [dict get $spec tail]]
    if {[llength $args] % 2} {
        error "gm_curve options come in pairs: $args"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown gm_curve option '$option'"
        }
        dict set options $option $value
    }
    set fingers [dict get $options -fingers]
    if {[dict get $options -tail] ni {ideal mirror}} {
        error "tail '[dict get $options -tail]' is not ideal or mirror"
    }
    if {![string is entier -strict $fingers] || $fingers < 1} {
        error "pair fingers '$fingers' is not a whole number of at least 1"
    }

    # Take the current ratios given, or those of the codes picked
    set wanted [dict get $options -ratios]
    if {[llength $wanted]} {
        if {[llength [dict get $options -codes]]} {
            error "gm_curve takes -codes or -ratios, not both"
        }
        foreach ratio $wanted {
            if {![string is double -strict $ratio] || $ratio <= 0} {
                error "current ratio '$ratio' is not a positive number"
            }
        }
    } else {
        set picked [dict get $options -codes]
        if {![llength $picked]} {
            for {set code 0} {$code < $codes} {incr code} {
                lappend picked $code
            }
        }
        set all [ratios [dict get $spec span] [dict get $spec low]]
        foreach code $picked {
            if {![string is entier -strict $code] || $code < 0 || $code >= $codes} {
                error "code '$code' is not from 0 to [expr {$codes - 1}]"
            }
            lappend wanted [lindex $all $code]
        }
    }

    # Scale the ratios by the nominal bias and the reference mix
    set name [dict get $corner name]
    set table [::bbs::tables::load $root [dict get $spec pair_model] $name]
    set scale [expr {[dict get $spec nominal_ua] * 1e-6 * [mix $corner $spec [dict get $options -phi]]}]
    set width [dict get $spec pair_w_um]

    # Look up the pair at each current density
    set result {}
    foreach ratio $wanted {
        set bias [expr {$scale * $ratio}]
        if {[dict get $options -tail] eq "mirror"} {
            set bias [expr {$bias * [tail_ratio $table $spec $bias]}]
        }
        set each [expr {$bias / 2.0}]
        set point [::bbs::lookup::point $table -l [dict get $spec pair_l_um] -w $width \
            -vds [dict get $spec pair_vds_v] -vsb [dict get $spec pair_vsb_v] -id_w [expr {$each / ($fingers * $width)}]]
        lappend result [expr {$fingers * [dict get $point gm] / 2.0}]
    }
    return $result
}

# gm of a corner against current on a log grid of ratios from low to high of the nominal bias: {log_ratios log_gms}
# Options are those of gm_curve other than -codes and -ratios.
proc ::bbs::dac::gm_table {root corner spec low high points args} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low <= 0 || $high <= $low} {
        error "gm table from '$low' to '$high' is not a rising range of positive ratios"
    }
    if {![string is entier -strict $points] || $points < 2} {
        error "gm table of '$points' points needs a whole number of at least 2"
    }
    set logs {}
    set ratios {}
    for {set index 0} {$index < $points} {incr index} {
        set position [expr {log($low) + (log($high) - log($low)) * $index / ($points - 1.0)}]
        lappend logs $position
        lappend ratios [expr {exp($position)}]
    }
    set gms [gm_curve $root $corner $spec {*}$args -ratios $ratios]
    list $logs [lmap gm $gms {expr {log($gm)}}]
}

# gm at each current ratio from a gm table, straight between its points in log current and log gm
proc ::bbs::dac::gm_at {table ratios} {
    lassign $table logs gms
    set last [expr {[llength $logs] - 1}]
    set result {}
    foreach ratio $ratios {
        if {![string is double -strict $ratio] || $ratio <= 0} {
            error "current ratio '$ratio' is not a positive number"
        }
        set position [expr {log($ratio)}]
        set index [lsearch -bisect -real $logs $position]
        if {$index < 0 || ($index == $last && $position > [lindex $logs end])} {
            error [format "current ratio %.4f is outside the gm table (%.4f to %.4f)" $ratio \
                [expr {exp([lindex $logs 0])}] [expr {exp([lindex $logs end])}]]
        }
        set index [expr {min($index, $last - 1)}]
        set left [lindex $logs $index]
        set weight [expr {($position - $left) / ([lindex $logs $index+1] - $left)}]
        lappend result [expr {exp((1.0 - $weight) * [lindex $gms $index] + $weight * [lindex $gms $index+1])}]
    }
    return $result
}

# Range, largest step and monotonicity of a curve over the codes, judged against the limits
# Returns a dict: range, step_max_pct and step_at (the lower code of that step), step_min_pct,
# monotonic, falls (lower codes of steps that do not rise) and meets.
proc ::bbs::dac::steps {values {range_min 1.45} {step_max_pct 1.3}} {
    if {[llength $values] < 2} {
        error "a curve of at least two codes is needed, [llength $values] given"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "curve value '$value' is not a positive number"
        }
    }
    # Compare every code with the one below it
    set largest ""
    set smallest ""
    set falls {}
    for {set code 0} {$code < [llength $values] - 1} {incr code} {
        set step [expr {100.0 * ([lindex $values $code+1] / [lindex $values $code] - 1.0)}]
        if {$largest eq "" || $step > $largest} {
            set largest $step
            set at $code
        }
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
        }
        if {$step <= 0} {
            lappend falls $code
        }
    }
    set range [expr {[lindex $values end] / double([lindex $values 0])}]
    set monotonic [expr {[llength $falls] == 0}]
    return [dict create range $range step_max_pct $largest step_at $at step_min_pct $smallest \
        monotonic $monotonic falls $falls \
        meets [expr {$monotonic && $range >= $range_min && $largest < $step_max_pct}]]
}

# Worst of both DAC rows over mismatch samples on every gm table, at one cell sigma
# tables maps a name to a gm table of gm_table. draws holds one list per sample of unit normal draws, the
# offset's first and then each cell's. Returns a dict: meets, range and range_at (the least, with its sample
# and table), step_max_pct and step_at (the greatest, with its sample, table and lower code). With stop set,
# it returns at the first sample and table that fail, with the figures read so far.
proc ::bbs::dac::sample_rows {tables span low draws sigma range_min step_max_pct {stop 0}} {
    if {![llength $draws] || ![dict size $tables]} {
        error "DAC rows need at least one sample and one gm table"
    }
    lassign [cells $span $low] offset increments
    set meets 1
    set least ""
    set greatest ""
    set sample 0
    foreach draw $draws {
        incr sample
        set currents [sum_cells $offset $increments [lmap value $draw {expr {$sigma * $value}}]]
        dict for {name table} $tables {
            set rows [steps [gm_at $table $currents] $range_min $step_max_pct]
            if {![dict get $rows meets]} {
                set meets 0
            }
            if {$least eq "" || [dict get $rows range] < $least} {
                set least [dict get $rows range]
                set range_at [list $sample $name]
            }
            if {$greatest eq "" || [dict get $rows step_max_pct] > $greatest} {
                set greatest [dict get $rows step_max_pct]
                set step_at [list $sample $name [dict get $rows step_at]]
            }
            if {$stop && !$meets} {
                break
            }
        }
        if {$stop && !$meets} {
            break
        }
    }
    dict create meets $meets range $least range_at $range_at step_max_pct $greatest step_at $step_at
}

# Largest cell sigma at which every sample holds both rows on every table, within tolerance
# The draws stay fixed while sigma moves, in steps of a fiftieth of top up to the first failure and then by
# bisection. The answer is 0 when the rows fail without mismatch, and top when they still hold there.
proc ::bbs::dac::largest_sigma {tables span low draws range_min step_max_pct {top 0.05} {tolerance 1e-6}} {
    set check [list ::bbs::dac::sample_holds [list sample_rows $tables $span $low $draws] $range_min $step_max_pct]
    if {![{*}$check 0.0]} {
        return 0.0
    }
    lindex [::bbs::pick::largest_passing $check 0.0 $top [expr {$top / 50.0}] $tolerance] 0
}

proc ::bbs::dac::sample_holds {rows range_min step_max_pct sigma} {
    dict get [{*}$rows $sigma $range_min $step_max_pct 1] meets
}

# Largest deviation from 1 of named ratios: {name ratio}
proc ::bbs::dac::farthest {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        error "name and ratio pairs expected, found '$pairs'"
    }
    set distances {}
    foreach {name ratio} $pairs {
        if {![string is double -strict $ratio]} {
            error "ratio at $name is '$ratio', not a number"
        }
        lappend distances $name [expr {abs($ratio - 1.0)}]
    }
    set pick [lindex [::bbs::pick::worst $distances greatest] 0]
    return [list $pick [dict get $pairs $pick]]
}

# Greatest over least of named values: {ratio greatest_name least_name}
proc ::bbs::dac::extremes {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        error "name and value pairs expected, found '$pairs'"
    }
    foreach {name value} $pairs {
        if {![string is double -strict $value] || $value <= 0} {
            error "value at $name is '$value', not a positive number"
        }
    }
    lassign [::bbs::pick::worst $pairs greatest] high greatest
    lassign [::bbs::pick::worst $pairs least] low least
    return [list [expr {$greatest / double($least)}] $high $low]
}

# gm at one code of every temperature corner over gm at the reference temperature: {temp ratio ...}
proc ::bbs::dac::temperature_curve {root corners spec phi code {options {}}} {
    variable reference_c
    set reference ""
    set gms {}
    foreach corner $corners {
        set gm [lindex [gm_curve $root $corner $spec {*}$options -phi $phi -codes [list $code]] 0]
        if {[dict get $corner temp] == $reference_c} {
            set reference $gm
        }
        lappend gms [dict get $corner temp] $gm
    }
    if {$reference eq ""} {
        error "no corner at the reference temperature of $reference_c C among [join [lmap c $corners {dict get $c name}] {, }]"
    }
    set result {}
    foreach {temp gm} $gms {
        lappend result $temp [expr {$gm / $reference}]
    }
    return $result
}

# Code whose current is nearest the nominal bias
proc ::bbs::dac::nominal_code {spec} {
    set all [ratios [dict get $spec span] [dict get $spec low]]
    set best 0
    for {set code 1} {$code < [llength $all]} {incr code} {
        if {abs([lindex $all $code] - 1.0) < abs([lindex $all $best] - 1.0)} {
            set best $code
        }
    }
    return $best
}

# Drift of gm over the temperature corners at a fixed mix
# Returns a dict: phi, code, ratios {temp ratio ...}, worst_temp, worst_pct and drift_khz (f3 times the worst deviation).
# Options: -code (nearest the nominal bias by default), -f3_khz (the spec's by default), and -fingers and -tail of gm_curve
proc ::bbs::dac::drift {root corners spec phi args} {
    set options [dict create -code [nominal_code $spec] -f3_khz [dict get $spec f3_khz]]
    set passed {}
    if {[llength $args] % 2} {
        error "drift options come in pairs: $args"
    }
    foreach {option value} $args {
        if {$option in {-fingers -tail}} {
            lappend passed $option $value
        } elseif {[dict exists $options $option]} {
            dict set options $option $value
        } else {
            error "unknown drift option '$option'"
        }
    }
    set curve [temperature_curve $root $corners $spec $phi [dict get $options -code] $passed]
    lassign [farthest $curve] temp ratio
    set worst [expr {abs($ratio - 1.0)}]
    return [dict create phi $phi code [dict get $options -code] ratios $curve \
        worst_temp $temp worst_pct [expr {100.0 * ($ratio - 1.0)}] \
        drift_khz [expr {[dict get $options -f3_khz] * $worst}]]
}

# PTAT fraction that keeps gm flattest over the temperature corners (least largest deviation), with its drift
# gm at each temperature moves monotonically with the fraction, so the largest deviation has one minimum.
proc ::bbs::dac::best_mix {root corners spec args} {
    # Narrow the fraction by golden-section search to 1e-4
    set low 0.0
    set high 1.0
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set fa [dict get [drift $root $corners $spec $a {*}$args] drift_khz]
    set fb [dict get [drift $root $corners $spec $b {*}$args] drift_khz]
    while {$high - $low > 1e-4} {
        if {$fa <= $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $golden * ($high - $low)}]
            set fa [dict get [drift $root $corners $spec $a {*}$args] drift_khz]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $golden * ($high - $low)}]
            set fb [dict get [drift $root $corners $spec $b {*}$args] drift_khz]
        }
    }
    return [drift $root $corners $spec [expr {($low + $high) / 2.0}] {*}$args]
}

# MIM area capacitance (F/um2) and edge growth (um) of the kit's model at nominal, high and low capacitance
# Read from parameters_cap_{nom,high,low}.spice: sw_cap_mim_ca and sw_cap_mim_dw, each {base+corner_factor*delta}.
proc ::bbs::dac::mim_kit {{folder ""}} {
    if {$folder eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the kit's MIM model cannot be read"
        }
        set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    }
    set kit [dict create]
    foreach cap {nom high low} {
        set path [file join $folder parameters_cap_$cap.spice]
        set text [::bbs::files::slurp $path "MIM parameters"]
        foreach {name key scale} {sw_cap_mim_ca ca 1.0 sw_cap_mim_dw dw 1e6} {
            set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
            if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}" \
                    $text -> base delta]} {
                error "MIM parameters $path: no '.param $name = {BASE+corner_factor*DELTA}' line"
            }
            # The kit's library sections set corner_factor to 1
            dict set kit $cap $key [expr {($base + $delta) * $scale}]
        }
    }
    return $kit
}

# MIM capacitance (F) of one w x l um capacitor at a capacitance corner: ca (w + dw) (l + dw)
proc ::bbs::dac::mim_capacitance {w l cap kit} {
    set cap [expr {$cap in {"" tt typical nominal} ? "nom" : $cap}]
    if {$cap ni {nom high low}} {
        error "capacitance corner '$cap' is not high, low or nominal"
    }
    foreach {name value} [list w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "MIM $name is '$value', not a positive size in um"
        }
    }
    set dw [dict get $kit $cap dw]
    return [expr {[dict get $kit $cap ca] * ($w + $dw) * ($l + $dw)}]
}

# MIM capacitance at a capacitance corner over its nominal value, for one w x l um capacitor
proc ::bbs::dac::mim_factor {w l cap {kit ""}} {
    if {$kit eq ""} {
        set kit [mim_kit]
    }
    return [expr {[mim_capacitance $w $l $cap $kit] / [mim_capacitance $w $l nom $kit]}]
}

# gm/C of one code at every corner, relative to the first corner, and its greatest over least
# Returns a dict: by corner {gm_us cap_factor gm_c}, spread, greatest and least (corner names).
# Options: -kit (read from PDK_ROOT by default), and -phi, -fingers and -tail of gm_curve
proc ::bbs::dac::spread {root corners spec code args} {
    set kit ""
    set passed {}
    if {[llength $args] % 2} {
        error "spread options come in pairs: $args"
    }
    foreach {option value} $args {
        switch -- $option {
            -kit {set kit $value}
            -phi - -fingers - -tail {lappend passed $option $value}
            default {error "unknown spread option '$option'"}
        }
    }
    if {$kit eq ""} {
        set kit [mim_kit]
    }
    # Divide each corner's gm by its capacitor factor
    set rows [dict create]
    set values {}
    set first ""
    foreach corner $corners {
        set name [dict get $corner name]
        set gm [lindex [gm_curve $root $corner $spec {*}$passed -codes [list $code]] 0]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
        set factor [mim_factor [dict get $spec cap_w_um] [dict get $spec cap_l_um] $cap $kit]
        set ratio [expr {$gm / $factor}]
        if {$first eq ""} {
            set first $ratio
        }
        dict set rows $name [dict create gm_us [expr {$gm * 1e6}] cap_factor $factor gm_c [expr {$ratio / $first}]]
        lappend values $name $ratio
    }
    lassign [extremes $values] ratio greatest least
    return [dict create by $rows spread $ratio greatest $greatest least $least]
}

# Filter study on the ideal ladder and the tables

package require Tcl 8.6
package provide bbs::study 1.0

set here [file dirname [file normalize [info script]]]
source [file join $here window.tcl]
source [file join $here ladder.tcl]
source [file join $here tune.tcl]
source [file join $here corners.tcl]
source [file join $here dac.tcl]
unset here

namespace eval ::bbs::study {
    variable pi 3.14159265358979323846

    # Bench frequencies in Hz
    variable reference 10e3
    variable pass 615e3
    variable tone 640e3
    variable stop 900e3
    variable edge 600e3

    # Bias of the OTA bench at its two code extremes, over nominal
    variable bench_low 0.8
    variable bench_high 1.22

    # Capacitor ratio mismatch of a 1 pF MIM pair, scaled by one over the root of the capacitance
    variable cap_sigma_1pf 0.0002

    # Mismatch samples of each corner and code end
    variable mismatch_samples 30
}

proc ::bbs::study::say {text} {
    puts $text
    flush stdout
}

# Read the OTA figures of spec/ota_measured.tsv: a table by corner and bias, a table by corner, and key and value lines
proc ::bbs::study::read_measured {path} {
    set result [dict create rows {} corners {} values {}]
    set header ""
    foreach {lineno line} [::bbs::files::lines $path "OTA figures"] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "corner"} {
            set header $fields
            set table [expr {[lindex $fields 1] eq "bias" ? "rows" : "corners"}]
            continue
        }
        if {[llength $fields] == 2 && [string is double -strict [lindex $fields 1]]} {
            dict set result values {*}$fields
            continue
        }
        if {$header eq "" || [llength $fields] != [llength $header]} {
            error "OTA figures $path:$lineno: cannot read '$line'"
        }
        set row [dict create]
        foreach name $header value $fields {
            if {$name ni {corner bias} && ![string is double -strict $value]} {
                error "OTA figures $path:$lineno: '$value' of $name is not a number"
            }
            dict set row $name $value
        }
        if {$table eq "rows"} {
            dict set result rows [dict get $row corner] [dict get $row bias] $row
        } else {
            dict set result corners [dict get $row corner] $row
        }
    }
    if {![dict size [dict get $result rows]]} {
        error "OTA figures $path: no corner and bias rows"
    }
    return $result
}

# One figure of the OTA at a corner at the nominal bias
proc ::bbs::study::measured_corner {setup corner name} {
    set corners [dict get $setup measured corners]
    if {![dict exists $corners $corner $name]} {
        error "OTA figures: no $name at $corner"
    }
    dict get $corners $corner $name
}

# One figure of the OTA at a corner and bias, which must be there
proc ::bbs::study::measured {setup corner bias name} {
    set rows [dict get $setup measured rows]
    if {![dict exists $rows $corner $bias $name]} {
        error "OTA figures: no $name at $corner, $bias bias"
    }
    dict get $rows $corner $bias $name
}

proc ::bbs::study::measured_value {setup key} {
    set values [dict get $setup measured values]
    if {![dict exists $values $key]} {
        error "OTA figures: no $key"
    }
    dict get $values $key
}

# Read the halved OTA's figures of spec/ota_halved.tsv: a table by corner at the nominal bias, and one by corner and bias end
proc ::bbs::study::read_halved {path} {
    set tables {
        nominal {corner gm_whole_us gm_half_us gm_ratio}
        ends {corner bias gm_whole_us gm_half_us gm_ratio gout_whole_us gout_half_us gout_ratio gout600_whole_us
            gout600_half_us cout_whole_ff cout_half_ff cout_ratio lag_whole_deg lag_half_deg}
    }
    set result [dict create nominal {} ends {}]
    set table ""
    foreach {lineno line} [::bbs::files::lines $path "halved OTA figures"] {
        set fields [split $line \t]
        set where "halved OTA figures $path:$lineno"

        # Start a table at its header
        if {[lindex $fields 0] eq "corner"} {
            set table ""
            dict for {name columns} $tables {
                if {$fields eq [list {*}$columns]} {
                    set table $name
                }
            }
            if {$table eq ""} {
                error "$where: unknown header '$line'"
            }
            continue
        }
        if {$table eq "" || [llength $fields] != [llength [dict get $tables $table]]} {
            error "$where: cannot read '$line'"
        }

        # Take a row, each ratio checked against its two figures
        set row [dict create]
        foreach name [dict get $tables $table] value $fields {
            if {$name eq "bias" && $value ni {low high}} {
                error "$where: bias '$value' is neither low nor high"
            }
            if {$name ni {corner bias} && ![string is double -strict $value]} {
                error "$where: '$value' of $name is not a number"
            }
            dict set row $name $value
        }
        dict for {name value} $row {
            if {[regexp {^(\w+)_ratio$} $name -> figure]} {
                set unit [lindex [lsearch -inline -glob [dict keys $row] ${figure}_whole_*] 0]
                set whole [dict get $row $unit]
                set half [dict get $row [string map {_whole_ _half_} $unit]]
                if {$whole == 0 || abs($half / $whole - $value) > 1e-4 * abs($value)} {
                    error "$where: $name $value is not [string map {_whole_ _half_} $unit] over $unit"
                }
            }
        }
        set key [dict get $row corner]
        if {$table eq "ends"} {
            lappend key [dict get $row bias]
        }
        if {[dict exists $result $table {*}$key]} {
            error "$where: a second row for [join $key {, }]"
        }
        dict set result $table {*}$key $row
    }

    # Every corner needs its nominal row and both bias ends
    set corners [lsort -unique [concat [dict keys [dict get $result nominal]] [dict keys [dict get $result ends]]]]
    if {![llength $corners]} {
        error "halved OTA figures $path: no corner rows"
    }
    foreach corner $corners {
        foreach key [list $corner "$corner low" "$corner high"] table {nominal ends ends} {
            if {![dict exists $result $table {*}$key]} {
                error "halved OTA figures $path: no [expr {$table eq "ends" ? "[lindex $key 1] bias row" : "nominal row"}] for $corner"
            }
        }
    }
    return $result
}

# The halved OTA against the whole at a corner: the gm ratio at the nominal bias, and the ratio of Re(Yout)
# at 1 Hz and the change of Cout (fF), both taken between the bias ends at the nominal bias as the OTA model does
proc ::bbs::study::halved_figures {setup corner} {
    variable bench_low
    variable bench_high
    set halved [dict get $setup halved]
    if {![dict exists $halved nominal $corner]} {
        error "halved OTA figures: no $corner"
    }
    set position [expr {log(1.0 / $bench_low) / log($bench_high / $bench_low)}]
    foreach name {gout_whole_us gout_half_us cout_whole_ff cout_half_ff} {
        set low [dict get $halved ends $corner low $name]
        set high [dict get $halved ends $corner high $name]
        set $name [expr {$low + $position * ($high - $low)}]
    }
    dict create gm_ratio [dict get $halved nominal $corner gm_ratio] gout_ratio [expr {$gout_half_us / $gout_whole_us}] \
        cout_change_ff [expr {$cout_half_ff - $cout_whole_ff}]
}

# Response options that halve one OTA instance at a corner
proc ::bbs::study::halved_errors {setup corner ota} {
    set figures [halved_figures $setup $corner]
    dict create errors [dict create $ota [expr {[dict get $figures gm_ratio] - 1.0}]] \
        out_errors [dict create $ota [expr {[dict get $figures gout_ratio] - 1.0}]] \
        out_caps [dict create $ota [expr {[dict get $figures cout_change_ff] * 1e-15 / [unit_capacitance $setup]}]]
}

# Per-unit OTA model at frequency f, normalised to its own DC gm
# Between the bench's two biases the figures are interpolated in log current, and held at the ends.
proc ::bbs::study::ota_model {setup corner current f {extra_lag 0.0} {end ""}} {
    variable pi
    variable edge
    variable bench_low
    variable bench_high
    set position [expr {log($current / $bench_low) / log($bench_high / $bench_low)}]
    set position [expr {min(1.0, max(0.0, $position))}]
    if {$end ne ""} {
        set position [expr {$end eq "high" ? 1.0 : 0.0}]
    }
    foreach name {gm_dc_us gm600_us gm_arg_deg gout_dc_us gout_us cout_ff} {
        set low [measured $setup $corner low $name]
        set high [measured $setup $corner high $name]
        set $name [expr {$low + $position * ($high - $low)}]
    }
    set x [expr {$f / $edge}]
    set magnitude [expr {1.0 + ($gm600_us / $gm_dc_us - 1.0) * $x * $x}]
    set phase [expr {($gm_arg_deg - $extra_lag) * $x * $pi / 180.0}]
    set conductance [expr {($gout_dc_us + ($gout_us - $gout_dc_us) * $x * $x) / $gm_dc_us}]

    # Keep the output capacitance's move from its value at tt and the nominal bias, which the map step takes out
    set reference [expr {log(1.0 / $bench_low) / log($bench_high / $bench_low)}]
    set low [measured $setup tt low cout_ff]
    set nominal [expr {$low + $reference * ([measured $setup tt high cout_ff] - $low)}]
    set susceptance [expr {2.0 * $pi * $f * ($cout_ff - $nominal) * 1e-15 / ($gm_dc_us * 1e-6)}]
    dict create gm [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]] yout [list $conductance $susceptance]
}

# Ideal OTA, optionally with a lag that grows in proportion to frequency
proc ::bbs::study::ideal_model {f {extra_lag 0.0}} {
    variable pi
    variable edge
    set phase [expr {-$extra_lag * $f / $edge * $pi / 180.0}]
    dict create gm [list [expr {cos($phase)}] [expr {sin($phase)}]] yout {0.0 0.0}
}

# Prepare the study: corners, OTA figures, DAC curves and capacitor spread
proc ::bbs::study::setup {root args} {
    set options [dict merge {measured spec/ota_measured.tsv dac spec/dac.tsv limits signoff/chanfilt.limits.toml} $args]
    set setup [dict create root $root]
    dict set setup corners [::bbs::corners::read [file join $root [dict get $options limits]]]
    set dac [::bbs::dac::read_spec [file join $root [dict get $options dac]]]
    dict set setup dac $dac
    dict set setup measured [read_measured [file join $root [dict get $options measured]]]
    dict set setup halved [read_halved [file join $root [dict get [dict merge {halved spec/ota_halved.tsv} $args] halved]]]

    # gm of every code and the capacitance factor at each corner
    set step 0.0
    foreach corner [dict get $setup corners] {
        set name [dict get $corner name]
        set curve [::bbs::dac::gm_curve $root $corner $dac]
        dict set setup gm $name $curve
        dict set setup current $name [current_curve $dac $corner]
        dict set setup cap $name [::bbs::dac::mim_factor [dict get $dac cap_w_um] [dict get $dac cap_l_um] \
            [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]]
        set step [expr {max($step, [dict get [::bbs::dac::steps $curve] step_max_pct])}]
    }
    dict set setup step_ratio [expr {1.0 + $step / 100.0}]
    set nominal [::bbs::dac::nominal_code $dac]
    dict set setup gm_ref [lindex [dict get $setup gm tt] $nominal]
    return $setup
}

# Add a prototype: its ladder, and the frequency unit that centres the calibrated codes
proc ::bbs::study::with_prototype {setup spec {f_unit ""}} {
    set design [::bbs::prototype::build $spec]
    dict set setup spec $spec
    dict set setup design $design
    dict set setup circuit [::bbs::ladder::circuit [dict get $design elements]]
    if {$f_unit eq "" && [dict exists $spec f_unit_khz]} {
        set f_unit [expr {[dict get $spec f_unit_khz] * 1e3}]
    }
    dict set setup f_unit [expr {$f_unit ne "" ? $f_unit : [centre $setup]}]
    return $setup
}

# Bias current of every code over the nominal, with the reference mix of the corner
proc ::bbs::study::current_curve {dac corner} {
    set mix [::bbs::dac::mix $corner $dac [dict get $dac phi]]
    lmap ratio [::bbs::dac::ratios [dict get $dac span] [dict get $dac low]] {
        expr {$ratio * $mix}
    }
}

# Filter response at frequency f for a corner and code
# Options: errors (mismatch and faults by instance), lag (extra lag at 600 kHz, deg), ideal (1 for ideal OTAs),
# end (low or high to hold the OTA at the figures of one code extreme), out_errors and out_caps (as the ladder's)
proc ::bbs::study::response {setup corner code f args} {
    set options [dict merge {errors {} lag 0.0 ideal 0 end "" out_errors {} out_caps {}} $args]
    set g [expr {[lindex [dict get $setup gm $corner] $code] / [dict get $setup gm_ref]}]
    if {[dict get $options ideal]} {
        set model [ideal_model $f [dict get $options lag]]
    } else {
        set model [ota_model $setup $corner [lindex [dict get $setup current $corner] $code] $f [dict get $options lag] \
            [dict get $options end]]
    }
    ::bbs::ladder::response [dict get $setup circuit] [expr {$f / [dict get $setup f_unit]}] \
        gm_scale $g cap_scale [dict get $setup cap $corner] errors [dict get $options errors] ota $model \
        out_errors [dict get $options out_errors] out_caps [dict get $options out_caps]
}

proc ::bbs::study::gain_db {setup corner code f args} {
    lassign [response $setup $corner $code $f {*}$args] re im
    expr {20.0 * log10(hypot($re, $im))}
}

# Calibration figure of a code: the tone at code 31 over the tone at the code, in dB
proc ::bbs::study::cal_figure {setup corner reference options code} {
    variable tone
    expr {$reference - [gain_db $setup $corner $code $tone {*}$options]}
}

# Calibrate at a corner and read the rows at the code found
proc ::bbs::study::calibrate {setup corner args} {
    variable reference
    variable pass
    variable stop
    variable tone
    set top [gain_db $setup $corner 31 $tone {*}$args]
    set found [::bbs::tune::search [list ::bbs::study::cal_figure $setup $corner $top $args]]
    set reference_atten [expr {[gain_db $setup $corner 31 $reference {*}$args] - $top}]
    set code [dict get $found code]
    set result [rows $setup $corner $code {*}$args]
    foreach key {code cal_db full_search in_window headroom} {
        dict set result $key [dict get $found $key]
    }

    # Read the neighbours a less careful search could take
    set worst615 [dict get $result atten_615]
    set worst900 [dict get $result atten_900]
    foreach neighbour [dict get $found neighbours_in_window] {
        set other [rows $setup $corner $neighbour {*}$args]
        set worst615 [expr {max($worst615, [dict get $other atten_615])}]
        set worst900 [expr {min($worst900, [dict get $other atten_900])}]
    }
    dict set result window_615 $worst615
    dict set result window_900 $worst900
    dict set result reference_atten $reference_atten
    return $result
}

# Attenuation at 615 kHz and 900 kHz of a code, relative to 10 kHz
proc ::bbs::study::rows {setup corner code args} {
    variable reference
    variable pass
    variable stop
    set base [gain_db $setup $corner $code $reference {*}$args]
    dict create atten_615 [expr {$base - [gain_db $setup $corner $code $pass {*}$args]}] \
        atten_900 [expr {$base - [gain_db $setup $corner $code $stop {*}$args]}]
}

# Margins of the three rows and the headroom, in dB and codes: the least is negative when one fails
proc ::bbs::study::margins {rows} {
    dict create atten_615 [expr {0.5 - [dict get $rows atten_615]}] \
        atten_900 [expr {[dict get $rows atten_900] - 65.0}] \
        cal_tone [expr {min([dict get $rows cal_db] - 3.0, 6.0 - [dict get $rows cal_db])}] \
        ref_headroom [expr {[dict get $rows headroom] - 3}]
}

# Frequency unit that centres the calibrated codes between code 0 at the fastest corner and 28 at the slowest
proc ::bbs::study::centre {setup} {
    set low 500e3
    set high 800e3
    set results {}
    for {set unit $low} {$unit <= $high} {set unit [expr {$unit * 1.0025}]} {
        dict set setup f_unit $unit
        set codes {}
        set landed 1
        foreach corner [dict get $setup corners] {
            set found [calibrate $setup [dict get $corner name] ideal 1]
            lappend codes [dict get $found code]
            set landed [expr {$landed && [dict get $found in_window] && ![dict get $found full_search] \
                && [dict get $found reference_atten] <= 0.5}]
        }
        set least [tcl::mathfunc::min {*}$codes]
        set most [tcl::mathfunc::max {*}$codes]
        lappend results $unit [expr {$landed ? min($least, 28 - $most) : -100}]
    }

    # Take the middle of the widest run of units with the best slack
    set best [tcl::mathfunc::max {*}[dict values $results]]
    set run {}
    set longest {}
    dict for {unit slack} $results {
        if {$slack == $best} {
            lappend run $unit
        } else {
            if {[llength $run] > [llength $longest]} {
                set longest $run
            }
            set run {}
        }
    }
    if {[llength $run] > [llength $longest]} {
        set longest $run
    }
    if {$best < 0} {
        error "no frequency unit keeps every corner's code between 0 and 28 (best slack $best)"
    }
    lindex $longest [expr {[llength $longest] / 2}]
}

# Calibration figure at every code, and whether it falls at every step
proc ::bbs::study::cal_curve {setup corner args} {
    variable tone
    set top [gain_db $setup $corner 31 $tone {*}$args]
    set curve {}
    for {set code 0} {$code < 32} {incr code} {
        lappend curve [cal_figure $setup $corner $top $args $code]
    }
    set seen [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set seen $code [lindex $curve $code]
    }
    list $curve [::bbs::tune::falling $seen]
}

# Standard normal draws from a fixed seed
proc ::bbs::study::normal {} {
    set u [expr {max(1e-300, rand())}]
    set v [expr {rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * $::bbs::study::pi * $v)}
}

# Element errors of one mismatch sample: every OTA unit's gm and every capacitor
proc ::bbs::study::sample_errors {setup seed sigma_gm} {
    variable cap_sigma_1pf
    expr {srand($seed)}
    set errors [dict create]
    foreach ota [dict get $setup circuit otas] {
        lassign $ota name - - - units
        dict set errors $name [expr {$sigma_gm / sqrt($units) * [normal]}]
    }
    set unit_pf [expr {[unit_capacitance $setup] * 1e12}]
    foreach capacitor [dict get $setup circuit capacitors] {
        lassign $capacitor name - - value
        set sigma [expr {$cap_sigma_1pf / sqrt($value * $unit_pf)}]
        dict set errors $name [expr {$sigma * [normal]}]
    }
    return $errors
}

# Unit capacitance C_u (F) that the frequency unit gives with the reference gm
proc ::bbs::study::unit_capacitance {setup} {
    expr {[dict get $setup gm_ref] / (2.0 * $::bbs::study::pi * [dict get $setup f_unit])}
}

# Output noise (V rms) from 1 kHz to 615 kHz at a code, and the largest OTA input over the output at 200 kHz
# density is a command prefix giving the OTA's input-referred noise (V/sqrt(Hz)) at a frequency.
proc ::bbs::study::noise_and_swing {setup corner code density} {
    variable pass
    set circuit [dict get $setup circuit]
    set g [expr {[lindex [dict get $setup gm $corner] $code] / [dict get $setup gm_ref]}]
    set options [list gm_scale $g cap_scale [dict get $setup cap $corner] \
        ota [ota_model $setup $corner [lindex [dict get $setup current $corner] $code] 200e3]]

    # Integrate on a log grid, trapezoids in frequency
    set points 240
    set total 0.0
    set previous ""
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {1e3 * pow($pass / 1e3, double($i) / $points)}]
        lassign [::bbs::ladder::transfers $circuit [expr {$f / [dict get $setup f_unit]}] {*}$options] tre tim
        set vn [{*}$density $f]
        set psd 0.0
        foreach ota [dict get $circuit otas] {
            lassign $ota - - output - units
            set index [expr {$output - 1}]
            set psd [expr {$psd + $units * $vn * $vn * ([lindex $tre $index] ** 2 + [lindex $tim $index] ** 2)}]
        }
        if {$previous ne ""} {
            lassign $previous f0 p0
            set total [expr {$total + 0.5 * ($psd + $p0) * ($f - $f0)}]
        }
        set previous [list $f $psd]
    }

    # Largest OTA input over the output at 200 kHz
    lassign [::bbs::ladder::voltages $circuit [expr {200e3 / [dict get $setup f_unit]}] {*}$options] vre vim
    set out [expr {hypot([lindex $vre end], [lindex $vim end])}]
    set largest [expr {1.0 / $out}]
    set node_of_largest 0
    foreach ota [dict get $circuit otas] {
        set input [lindex $ota 1]
        if {$input == 0} {
            continue
        }
        set ratio [expr {hypot([lindex $vre $input-1], [lindex $vim $input-1]) / $out}]
        if {$ratio > $largest} {
            set largest $ratio
            set node_of_largest $input
        }
    }
    list [expr {sqrt($total)}] $largest $node_of_largest
}

# Part: window conditions over the elliptic family, and the notch shift that maximises the least margin
proc ::bbs::study::part_window {setup} {
    set order 7
    set step [dict get $setup step_ratio]
    say "== window: conditions of the tuning window, code step ratio [format %.4f $step]"
    say [format "%-6s %-6s %-8s %-8s %-8s %-8s %-8s %-8s" Ap As f6/f05 f6/f3 f65/f3 pass stop step]
    foreach ap {0.10 0.20 0.30 0.35 0.40 0.45} {
        foreach as {66 68 70 72} {
            set design [::bbs::prototype::design $order $ap as $as]
            set figures [::bbs::window::figures $design]
            set margins [::bbs::window::conditions $figures $step]
            dict with figures {
                say [format "%-6.2f %-6d %-8.4f %-8.4f %-8.4f %+7.2f%% %+7.2f%% %+7.2f%%" $ap $as \
                    [expr {$f6 / $f05}] [expr {$f6 / $f3}] [expr {$f65_last / $f3}] \
                    [expr {100 * [dict get $margins pass_margin]}] [expr {100 * [dict get $margins stop_margin]}] \
                    [expr {100 * [dict get $margins step_margin]}]]
            }
        }
    }

    # Search Ap, ws and the three notch shifts from the best standard response of a coarse grid
    set best -1.0
    foreach ap {0.25 0.30 0.35 0.40 0.45} {
        foreach ws {1.30 1.33 1.36 1.39 1.42} {
            set value [::bbs::window::score $order $ap $ws {1 1 1} $step]
            if {$value > $best} {
                set best $value
                set start [list $ap $ws]
            }
        }
    }
    say [format "best standard response of the grid: Ap %.2f dB, ws %.2f, least margin %+.3f%%" {*}$start [expr {100 * $best}]]
    lassign [::bbs::window::optimise $order {*}$start {1 1 1} $step] ap ws shift least evaluations
    set spec [dict create order $order ap [format %.4f $ap] ws [format %.5f $ws] shift [lmap factor $shift {format %.5f $factor}] \
        arrangement [::bbs::prototype::default_arrangement $order]]
    set design [::bbs::prototype::build $spec]
    set figures [::bbs::window::figures $design]
    set margins [::bbs::window::conditions $figures $step]
    say [format "optimum after %d evaluations: Ap %.4f dB, ws %.5f, shifts %s, zeros %s" $evaluations $ap $ws \
        [join [dict get $spec shift] ", "] [join [lmap zero [dict get $design zeros] {format %.4f $zero}] ", "]]
    say [format "optimum margins: pass %+.3f%%, stop %+.3f%%, step %+.3f%%" \
        {*}[lmap key {pass_margin stop_margin step_margin} {expr {100 * [dict get $margins $key]}}]]
    dict for {name value} $figures {
        say [format "optimum %s = %.5f" $name $value]
    }
    return $spec
}

proc ::bbs::study::corner_names {setup} {
    lmap corner [dict get $setup corners] {dict get $corner name}
}

proc ::bbs::study::row_line {label rows} {
    format "%-22s %4d %7.3f %7.3f %7.2f %7.3f %7.2f %4d %4d %7.3f" $label [dict get $rows code] [dict get $rows cal_db] \
        [dict get $rows atten_615] [dict get $rows atten_900] [dict get $rows window_615] [dict get $rows window_900] \
        [dict get $rows full_search] [dict get $rows headroom] [dict get $rows reference_atten]
}

proc ::bbs::study::row_header {} {
    format "%-22s %4s %7s %7s %7s %7s %7s %4s %4s %7s" case code cal 615 900 win615 win900 full room ref31
}

# Part: integrator error of the measured OTA at every corner, and the rows against an added lag
proc ::bbs::study::part_integrator {setup} {
    say "== integrator: ladder with the OTA's measured gm and Yout at 600 kHz, interpolated between the code extremes"
    say [row_header]
    set worst [dict create atten_615 -1e9 atten_900 1e9]
    foreach corner [corner_names $setup] {
        set ideal [calibrate $setup $corner ideal 1]
        set real [calibrate $setup $corner]
        say [row_line "$corner ideal" $ideal]
        say [row_line "$corner measured" $real]
        say [row_line "$corner low end" [calibrate $setup $corner end low]]
        say [row_line "$corner high end" [calibrate $setup $corner end high]]
        foreach bias {low high} {
            say [format "  %s %s bias: arg(gm) %+.4f deg, Re(Yout)/gm %+.2e at 600 kHz, lag %.4f deg" $corner $bias \
                [measured $setup $corner $bias gm_arg_deg] \
                [expr {[measured $setup $corner $bias gout_us] / [measured $setup $corner $bias gm_dc_us]}] \
                [measured $setup $corner $bias lag_deg]]
        }
        lassign [cal_curve $setup $corner] curve falling
        say "  $corner calibration curve falls at every code: $falling"
    }

    # Add a uniform lag to every OTA and take the worst over the corners
    say "rows against an added lag at 600 kHz, worst over the corners"
    say [format "%-10s %7s %7s %7s %7s %5s %5s" lag_deg 615 900 cal_min cal_max full falls]
    foreach lag {-0.10 -0.05 0.0 0.1 0.25 0.5 1.0} {
        set a615 -1e9
        set a900 1e9
        set cal_low 1e9
        set cal_high -1e9
        set full 0
        set falls 1
        foreach corner [corner_names $setup] {
            set rows [calibrate $setup $corner lag $lag]
            set a615 [expr {max($a615, [dict get $rows atten_615])}]
            set a900 [expr {min($a900, [dict get $rows atten_900])}]
            set cal_low [expr {min($cal_low, [dict get $rows cal_db])}]
            set cal_high [expr {max($cal_high, [dict get $rows cal_db])}]
            set full [expr {max($full, [dict get $rows full_search])}]
            set falls [expr {min($falls, [lindex [cal_curve $setup $corner lag $lag] 1])}]
        }
        say [format "%-10.2f %7.3f %7.2f %7.3f %7.3f %5d %5d" $lag $a615 $a900 $cal_low $cal_high $full $falls]
    }
}

# Threshold mismatch (V um) of the tail device, from the OTA sizing targets
proc ::bbs::study::tail_avt {setup} {
    if {[dict exists $setup avt_v_um]} {
        return [dict get $setup avt_v_um]
    }
    set key avt_[dict get $setup dac pair_model]_mv_um
    set path [file join [dict get $setup root] spec ota_size.tsv]
    foreach {lineno name value} [::bbs::files::pairs $path "OTA sizing targets"] {
        if {$name eq $key} {
            if {![string is double -strict $value] || $value <= 0} {
                error "OTA sizing targets $path:$lineno: $key is '$value', not a positive number"
            }
            return [expr {$value * 1e-3}]
        }
    }
    error "OTA sizing targets $path: no $key"
}

proc ::bbs::study::tail_table {setup corner} {
    ::bbs::tables::load [dict get $setup root] [dict get $setup dac pair_model] $corner
}

# Own sigma(gm)/gm of one OTA unit at a bias over the nominal, from the tail mirror: (gm/ID of MT) AVT sqrt(2 / (m W L))
proc ::bbs::study::ota_sigma {setup corner ratio} {
    set dac [dict get $setup dac]
    set point [::bbs::dac::tail_point [tail_table $setup $corner] $dac [expr {$ratio * [dict get $dac nominal_ua] * 1e-6}]]
    set area [expr {[dict get $dac tail_m] * [dict get $dac tail_w_um] * [dict get $dac tail_l_um]}]
    dict create vgs [dict get $point vgs] gm_id [dict get $point gm_id] \
        sigma [expr {[dict get $point gm_id] * [tail_avt $setup] * sqrt(2.0 / $area)}]
}

# gm (S) of one OTA unit at a bias current (A), the tail through MB0:MT and each pair device at half of it
proc ::bbs::study::unit_gm {table dac current} {
    set tail [::bbs::dac::tail_point $table $dac $current]
    set fingers [dict get $dac pair_m]
    set width [dict get $dac pair_w_um]
    set each [expr {[dict get $tail id_w] * [dict get $dac tail_m] * [dict get $dac tail_w_um] / 2.0}]
    set point [::bbs::lookup::point $table -l [dict get $dac pair_l_um] -w $width -vds [dict get $dac pair_vds_v] \
        -vsb [dict get $dac pair_vsb_v] -id_w [expr {$each / ($fingers * $width)}]]
    expr {$fingers * [dict get $point gm] / 2.0}
}

# Exponent n = d ln gm / d ln I of one OTA unit at a bias over the nominal, by a central difference of 2% each way
proc ::bbs::study::gm_exponent {setup corner ratio} {
    set dac [dict get $setup dac]
    set table [tail_table $setup $corner]
    set current [expr {$ratio * [dict get $dac nominal_ua] * 1e-6}]
    set step 0.02
    set above [unit_gm $table $dac [expr {$current * exp($step)}]]
    set below [unit_gm $table $dac [expr {$current * exp(-$step)}]]
    expr {log($above / $below) / (2.0 * $step)}
}

# Bias over the nominal at one end of the code range
proc ::bbs::study::end_ratio {setup corner end} {
    lindex [dict get $setup current $corner] [expr {$end eq "high" ? 31 : 0}]
}

# Per-unit gm sigma with a distribution mirror term: gm follows the current to the power n
proc ::bbs::study::unit_sigma {own exponent distribution} {
    expr {hypot($own, $exponent * $distribution)}
}

# Least margin of each binding row over a list of margin dicts
proc ::bbs::study::least_margins {samples {names {atten_615 atten_900 cal_tone}}} {
    if {![llength $samples]} {
        error "no samples to take the least margins of"
    }
    set result [dict create]
    foreach name $names {
        set values {}
        set index 0
        foreach margins $samples {
            lappend values [incr index] [dict get $margins $name]
        }
        dict set result $name [lindex [::bbs::pick::worst $values least] 1]
    }
    return $result
}

# Worst margins of the binding rows over seeds 1 to count, calibrated with the OTA figures of one code end
proc ::bbs::study::sample_margins {setup corner end sigma count} {
    set samples {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set rows [calibrate $setup $corner end $end errors [sample_errors $setup $seed $sigma]]
        lappend samples [margins $rows]
    }
    least_margins $samples
}

# Whether the margins now keep the share of the present margins asked for by each row
# A row given share 0 is judged only against its limit. A row without present margin never holds.
proc ::bbs::study::keeps_share {present now shares} {
    dict for {name share} $shares {
        set before [dict get $present $name]
        set after [dict get $now $name]
        if {$before <= 0 || $after < $share * $before} {
            return 0
        }
    }
    return 1
}

# Worst margins of one case, {corner end}, with a distribution sigma
proc ::bbs::study::case_margins {setup key case count distribution} {
    lassign $key corner end
    set sigma [unit_sigma [dict get $case own] [dict get $case exponent] $distribution]
    sample_margins $setup $corner $end $sigma $count
}

# One test of the search: every case keeps its share at a distribution sigma
proc ::bbs::study::distribution_holds {setup cases count shares distribution} {
    dict for {key case} $cases {
        if {![keeps_share [dict get $case present] [case_margins $setup $key $case $count $distribution] $shares]} {
            return 0
        }
    }
    return 1
}

# Table sigma at tt and the nominal bias against the bench's: {table bench ratio}
proc ::bbs::study::bench_check {setup} {
    set bench [expr {[measured_value $setup sigma_gm_pct] / 100.0}]
    set table [dict get [ota_sigma $setup tt 1.0] sigma]
    list $table $bench [expr {$table / $bench}]
}

# Part: mismatch at every corner and both code ends, and the distribution mirror term that keeps half of each margin
proc ::bbs::study::part_mismatch {setup} {
    variable mismatch_samples
    variable cap_sigma_1pf
    set count $mismatch_samples
    set started [clock milliseconds]

    lassign [bench_check $setup] table bench ratio
    say [format "== mismatch: OTA sigma(gm)/gm from MB0:MT in the tables, %d samples a case, capacitors %.3f%% for 1 pF" \
        $count [expr {100 * $cap_sigma_1pf}]]
    say [format "tt, nominal bias: table %.3f%%, bench %.3f%% (%d samples), table over bench %.3f" [expr {100 * $table}] \
        [expr {100 * $bench}] [expr {int([measured_value $setup sigma_gm_samples])}] $ratio]
    if {abs($ratio - 1.0) > 0.15} {
        say "warning: the table and bench figures differ by more than 15%"
    }

    # Take the present margins with the OTA's own sigma alone
    set cases [dict create]
    foreach corner [corner_names $setup] {
        foreach end {low high} {
            set ratio [end_ratio $setup $corner $end]
            set own [ota_sigma $setup $corner $ratio]
            set case [dict create ratio $ratio gm_id [dict get $own gm_id] own [dict get $own sigma] \
                exponent [gm_exponent $setup $corner $ratio]]
            dict set case present [case_margins $setup [list $corner $end] $case $count 0.0]
            dict set cases [list $corner $end] $case
        }
    }

    # Show each row's worst against the distribution sigma
    say "worst over the cases: share of present margin kept (atten_615, atten_900) and least cal_tone margin (dB)"
    say [format "%7s %6s %6s %7s" dist% k615 k900 cal]
    foreach distribution {0.0 0.005 0.01 0.015 0.02} {
        set kept [dict create atten_615 1e9 atten_900 1e9 cal_tone 1e9]
        dict for {key case} $cases {
            set now [case_margins $setup $key $case $count $distribution]
            foreach name {atten_615 atten_900} {
                dict set kept $name [expr {min([dict get $kept $name], [dict get $now $name] / [dict get $case present $name])}]
            }
            dict set kept cal_tone [expr {min([dict get $kept cal_tone], [dict get $now cal_tone])}]
        }
        say [format "%7.2f %6.2f %6.2f %7.3f" [expr {100 * $distribution}] {*}[dict values $kept]]
    }

    # Judge cal_tone only against its window, because its margin is set by where the code lands
    set shares {atten_615 0.5 atten_900 0.5 cal_tone 0.0}
    say "stepping the distribution sigma up in 0.1% steps to its first failure, then bisecting to 0.01%"
    set test [list ::bbs::study::distribution_holds $setup $cases $count $shares]
    lassign [::bbs::pick::largest_passing $test 0.0 0.05 1e-3 1e-4] allowed failing

    # Tabulate each case at the allowed sigma
    say [format "%-8s %-4s %6s %6s %6s %6s | %7s %6s %6s | %7s %6s %6s | %5s %5s %s" corner end bias MTgmID own% n \
        p615 p900 pcal a615 a900 acal k615 k900 binds]
    dict for {key case} $cases {
        lassign $key corner end
        set now [case_margins $setup $key $case $count $allowed]
        set present [dict get $case present]
        set kept {}
        foreach name {atten_615 atten_900} {
            lappend kept $name [expr {[dict get $now $name] / [dict get $present $name]}]
        }
        say [format "%-8s %-4s %6.3f %6.2f %6.3f %6.3f | %7.3f %6.2f %6.3f | %7.3f %6.2f %6.3f | %5.2f %5.2f %s" $corner $end \
            [dict get $case ratio] [dict get $case gm_id] [expr {100 * [dict get $case own]}] [dict get $case exponent] \
            [dict get $present atten_615] [dict get $present atten_900] [dict get $present cal_tone] \
            [dict get $now atten_615] [dict get $now atten_900] [dict get $now cal_tone] \
            [dict get $kept atten_615] [dict get $kept atten_900] [lindex [::bbs::pick::worst $kept least] 0]]
    }

    # Name the case and row that fail just past the allowed sigma
    say [format "distribution sigma allowed: %.3f%% of current" [expr {100 * $allowed}]]
    if {$failing ne ""} {
        dict for {key case} $cases {
            set now [case_margins $setup $key $case $count $failing]
            dict for {name share} $shares {
                set before [dict get $case present $name]
                if {[dict get $now $name] < $share * $before} {
                    say [format "at %.3f%%: %s at %s, %s end, margin %.3f dB against %.3f dB present" [expr {100 * $failing}] \
                        $name {*}$key [dict get $now $name] $before]
                }
            }
        }
    }
    say [format "mismatch part took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $allowed
}

# Unit normal draws of the DAC offset and its cells, one list per sample from seed 1 up
proc ::bbs::study::dac_draws {samples} {
    set draws {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        expr {srand($seed)}
        set draw {}
        for {set index 0} {$index < $::bbs::dac::codes} {incr index} {
            lappend draw [normal]
        }
        lappend draws $draw
    }
    return $draws
}

# Least margin of the two DAC rows in percent: range over its minimum, and the step limit less the largest step
proc ::bbs::study::dac_margin {dac rows} {
    set range [expr {100.0 * ([dict get $rows range] / [dict get $dac gm_range_min] - 1.0)}]
    set step [expr {[dict get $dac gm_step_max_pct] - [dict get $rows step_max_pct]}]
    list $range $step [expr {min($range, $step)}]
}

# Part: thermometer DAC at every corner and over mismatch, capacitor spread, and the codes above the calibrated code
proc ::bbs::study::part_dac {setup} {
    set root [dict get $setup root]
    set dac [dict get $setup dac]
    set span [dict get $dac span]
    set low [dict get $dac low]
    set range_min [dict get $dac gm_range_min]
    set step_max [dict get $dac gm_step_max_pct]
    lassign [::bbs::dac::cells $span $low] offset increments
    say [format "== dac: thermometer of %d cells, code 0 at %.3f and code 31 at %.3f times nominal (span %.3f), PTAT fraction %s" \
        [llength $increments] $low [expr {$low * $span}] $span [dict get $dac phi]]
    say [format "offset %.4f, cells %.5f (cell 1) to %.5f (cell 31) times nominal, each step %.3f%% of current" \
        $offset [lindex $increments 0] [lindex $increments end] [expr {100.0 * (pow($span, 1.0 / [llength $increments]) - 1.0)}]]

    # Read the rows of every corner without mismatch
    say [format "%-10s %8s %9s %4s %9s %5s %9s %9s %5s %5s" corner gm_range step_max at monotonic meets C/C_tt gm/C code room]
    set spread {}
    foreach corner [corner_names $setup] {
        set curve [dict get $setup gm $corner]
        set steps [::bbs::dac::steps $curve $range_min $step_max]
        set rows [calibrate $setup $corner]
        set ratio [expr {[lindex $curve 15] / [dict get $setup cap $corner]}]
        lappend spread $corner $ratio
        say [format "%-10s %8.4f %8.3f%% %4d %9d %5d %9.4f %9.4f %5d %5d" $corner [dict get $steps range] \
            [dict get $steps step_max_pct] [dict get $steps step_at] [dict get $steps monotonic] [dict get $steps meets] \
            [dict get $setup cap $corner] [expr {$ratio / [dict get $setup gm_ref]}] [dict get $rows code] [dict get $rows headroom]]
    }
    set values [dict values $spread]
    say [format "gm/C spread over the corners at code 15: %.4f" [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]]
    say [format "unit capacitance C_u %.3f pF for gm %.2f uS at %.1f kHz" [expr {[unit_capacitance $setup] * 1e12}] \
        [expr {[dict get $setup gm_ref] * 1e6}] [expr {[dict get $setup f_unit] / 1e3}]]

    # Tabulate gm against current at each corner, and check the table at the codes
    set from 0.6
    set to 1.5
    set points 121
    set tables [dict create]
    set deviation 0.0
    foreach corner [dict get $setup corners] {
        set name [dict get $corner name]
        set table [::bbs::dac::gm_table $root $corner $dac $from $to $points]
        dict set tables $name $table
        foreach direct [dict get $setup gm $name] fast [::bbs::dac::gm_at $table [::bbs::dac::ratios $span $low]] {
            set deviation [expr {max($deviation, abs($fast / $direct - 1.0))}]
        }
    }
    say [format "gm tables of %d points from %.2f to %.2f times nominal: largest deviation at the codes %.5f%%" \
        $points $from $to [expr {100.0 * $deviation}]]

    # Find the largest cell sigma that holds both rows over every sample and corner
    set samples [dict get $dac samples]
    set draws [dac_draws $samples]
    set sigma [::bbs::dac::largest_sigma $tables $span $low $draws $range_min $step_max]
    set worst [::bbs::dac::sample_rows $tables $span $low $draws $sigma $range_min $step_max]
    say [format "largest cell sigma holding range >= %s and steps < %s%% over %d samples (seeds 1 to %d) at every corner: %.3f%%" \
        $range_min $step_max $samples $samples [expr {100.0 * $sigma}]]
    say [format "at that sigma: least range %.4f (sample %d, %s), largest step %.4f%% (sample %d, %s, code %d)" \
        [dict get $worst range] {*}[dict get $worst range_at] [dict get $worst step_max_pct] {*}[dict get $worst step_at]]

    # Hold the offset exact to see how much of the answer its error takes
    set exact [lmap draw $draws {lreplace $draw 0 0 0.0}]
    say [format "with the offset exact and only the cells drawn: %.3f%%" \
        [expr {100.0 * [::bbs::dac::largest_sigma $tables $span $low $exact $range_min $step_max]}]]

    # Try spans and lows near the spec's
    say "spans and lows, worst over the corners without mismatch, and the cell sigma over the samples"
    say [format "%-6s %-6s %8s %9s %8s %8s %8s %8s" span low gm_range step_max range_m step_m least sigma]
    foreach {trial_span trial_low} {1.48 0.8 1.49 0.8 1.495 0.8 1.50 0.8 1.505 0.8 1.51 0.8 1.52 0.8 1.50 0.78 1.50 0.82} {
        set nominal [::bbs::dac::sample_rows $tables $trial_span $trial_low [lrange $draws 0 0] 0.0 $range_min $step_max]
        lassign [dac_margin $dac $nominal] range_margin step_margin least
        set found [::bbs::dac::largest_sigma $tables $trial_span $trial_low $draws $range_min $step_max]
        say [format "%-6.3f %-6.2f %8.4f %8.3f%% %+7.3f%% %+7.3f%% %+7.3f%% %7.3f%%" $trial_span $trial_low \
            [dict get $nominal range] [dict get $nominal step_max_pct] $range_margin $step_margin $least [expr {100.0 * $found}]]
    }
}

# Part: each resonator OTA halved as the bench measured it, calibrated at every corner
proc ::bbs::study::part_fault {setup} {
    say "== fault: each resonator OTA at half width, with the ratios of spec/ota_halved.tsv, atten_900 (dB) after calibration"
    set names [corner_names $setup]
    foreach corner $names {
        set figures [halved_figures $setup $corner]
        say [format "%-8s gm x %.4f, Re(Yout) at 1 Hz x %.3f, Cout %+.1f fF" $corner [dict get $figures gm_ratio] \
            [dict get $figures gout_ratio] [dict get $figures cout_change_ff]]
    }

    # Count the corners where each OTA fails atten_900 by 5 dB or more
    say [format "%-6s %s %8s" ota [join [lmap name $names {format %8s $name}] ""] failing]
    set chosen {}
    set best ""
    set most 0
    foreach ota [::bbs::ladder::resonators] {
        set line [format "%-6s" $ota]
        set failing 0
        foreach corner $names {
            set rows [calibrate $setup $corner {*}[halved_errors $setup $corner $ota]]
            append line [format " %7.2f" [dict get $rows atten_900]]
            if {[dict get $rows atten_900] <= 60.0} {
                incr failing
            }
        }
        say "$line [format %8d $failing]"
        if {$failing == [llength $names]} {
            lappend chosen $ota
        }
        if {$failing > $most} {
            set best $ota
            set most $failing
        }
    }
    say "resonator OTAs that fail atten_900 by 5 dB or more at every corner: [expr {[llength $chosen] ? [join $chosen {, }] : {none}}]"
    if {[llength $chosen]} {
        say "named fault, the first of them in ladder order: [lindex $chosen 0]"
    }
    if {$best eq ""} {
        return $chosen
    }

    # Show where the calibration puts the OTA that fails at the most corners
    say "$best halved, at the calibrated code"
    say [format "%-8s %4s %7s %7s %7s" corner code cal 615 900]
    foreach corner $names {
        set rows [calibrate $setup $corner {*}[halved_errors $setup $corner $best]]
        say [format "%-8s %4d %7.2f %7.2f %7.2f" $corner [dict get $rows code] [dict get $rows cal_db] \
            [dict get $rows atten_615] [dict get $rows atten_900]]
    }

    # Sweep its gm ratio, keeping the measured output figures, to see how near the outcome is to a change
    say "$best against its gm ratio: calibrated code and atten_900 (dB)"
    say [format "%-6s %s" ratio [join [lmap name $names {format %13s $name}] ""]]
    for {set step 0} {$step <= 10} {incr step} {
        set ratio [expr {0.42 + 0.01 * $step}]
        set line [format "%-6.2f" $ratio]
        foreach corner $names {
            set options [halved_errors $setup $corner $best]
            dict set options errors $best [expr {$ratio - 1.0}]
            set rows [calibrate $setup $corner {*}$options]
            append line [format " %4d %8.2f" [dict get $rows code] [dict get $rows atten_900]]
        }
        say $line
    }
    return $chosen
}

# Part: temperature drift of gm from the tables with the reference mix
proc ::bbs::study::part_drift {setup} {
    variable tone
    set root [dict get $setup root]
    set dac [dict get $setup dac]
    set corners [::bbs::corners::read [file join $root spec study_corners.toml]]
    set reference [::bbs::corners::get [dict get $setup corners] tt]
    set all [linsert $corners 2 $reference]

    # Take the 3 dB frequency with the tone at 4.5 dB, where the calibration puts it
    set design [dict get $setup design]
    set f3 [expr {$tone / 1e3 * [::bbs::prototype::first_at $design 3.0 1.0] / [::bbs::prototype::first_at $design 4.5 1.0]}]
    say [format "== drift: gm against temperature at tt from the tables, code held, f3 %.1f kHz" $f3]
    set fixed [::bbs::dac::drift $root $all $dac [dict get $dac phi] -f3_khz $f3]
    say [format "spec mix %.3f: worst %+.3f%% at %s C, %.2f kHz" [dict get $dac phi] [dict get $fixed worst_pct] \
        [dict get $fixed worst_temp] [dict get $fixed drift_khz]]

    # Try a lower inversion level: the same current in a wider pair, with the mix chosen again
    foreach fingers [list [dict get $dac pair_m] [expr {2 * [dict get $dac pair_m]}] [expr {4 * [dict get $dac pair_m]}]] {
        set best [::bbs::dac::best_mix $root $all $dac -fingers $fingers -f3_khz $f3]
        say [format "pair of %d fingers, best mix %.3f: worst %+.3f%% at %s C, %.2f kHz" $fingers [dict get $best phi] \
            [dict get $best worst_pct] [dict get $best worst_temp] [dict get $best drift_khz]]
    }

    # Take the tail as an exact copy of ibias, to see what the MB0:MT mirror adds
    set ideal [::bbs::dac::best_mix $root $all $dac -tail ideal -f3_khz $f3]
    say [format "ideal tail, best mix %.3f: worst %+.3f%% at %s C, %.2f kHz" [dict get $ideal phi] \
        [dict get $ideal worst_pct] [dict get $ideal worst_temp] [dict get $ideal drift_khz]]
}

# Part: dynamic range from the OTA's measured noise and compression
proc ::bbs::study::part_dr {setup} {
    set corner tt
    set rows [calibrate $setup $corner]
    set code [dict get $rows code]
    set white [expr {[measured_corner $setup $corner vn_600k_nv] * 1e-9}]
    set low [expr {[measured_corner $setup $corner vn_10k_nv] * 1e-9}]

    # Fit a flicker corner to the 10 kHz and 600 kHz densities
    set corner_hz [expr {max(0.0, ($low * $low / ($white * $white) - 1.0) * 10e3)}]
    lassign [noise_and_swing $setup $corner $code [list ::bbs::study::density $white $corner_hz]] noise ratio node
    set comp [expr {[measured_corner $setup $corner comp_mv] * 1e-3}]
    set out [expr {$comp / $ratio / sqrt(2.0)}]
    say "== dr: dynamic range at tt, code $code"
    say [format "OTA noise %.1f nV/rtHz white, flicker corner %.1f kHz; compression %.1f mV peak" \
        [expr {$white * 1e9}] [expr {$corner_hz / 1e3}] [expr {$comp * 1e3}]]
    say [format "output noise %.1f uV rms (1 kHz to 615 kHz); largest OTA input %.2f times the output, node %d" \
        [expr {$noise * 1e6}] $ratio $node]
    say [format "output at compression %.1f mV rms; dynamic range %.1f dB" [expr {$out * 1e3}] [expr {20 * log10($out / $noise)}]]
}

proc ::bbs::study::density {white corner f} {
    expr {$white * sqrt(1.0 + $corner / $f)}
}

# Predicted rows of the design at every corner, with the worst of 100 mismatch samples
proc ::bbs::study::predict {setup} {
    set lines {}
    foreach corner [corner_names $setup] {
        set rows [calibrate $setup $corner]

        # Draw with the OTA's own sigma at the bias of the calibrated code
        set ratio [lindex [dict get $setup current $corner] [dict get $rows code]]
        set sigma [dict get [ota_sigma $setup $corner $ratio] sigma]
        set a615 [dict get $rows atten_615]
        set a900 [dict get $rows atten_900]
        set cal_low [dict get $rows cal_db]
        set cal_high $cal_low
        for {set seed 1} {$seed <= 100} {incr seed} {
            set sample [calibrate $setup $corner errors [sample_errors $setup $seed $sigma]]
            set a615 [expr {max($a615, [dict get $sample atten_615])}]
            set a900 [expr {min($a900, [dict get $sample atten_900])}]
            set cal_low [expr {min($cal_low, [dict get $sample cal_db])}]
            set cal_high [expr {max($cal_high, [dict get $sample cal_db])}]
        }
        lappend lines [format "%-8s code %2d, room %2d: atten_615 %.3f dB (%.3f), atten_900 %.2f dB (%.2f), cal_tone %.2f dB (%.2f to %.2f)" \
            $corner [dict get $rows code] [dict get $rows headroom] [dict get $rows atten_615] $a615 \
            [dict get $rows atten_900] $a900 [dict get $rows cal_db] $cal_low $cal_high]
    }
    return $lines
}

# Write the chosen prototype with its predicted rows
proc ::bbs::study::write_spec {path spec lines f_unit} {
    set fh [open $path w]
    puts $fh "# Chosen prototype of the channel filter, written by tclsh bin/bbs study --write"
    puts $fh "# Predicted rows with the measured OTA at the calibrated code, and in brackets the worst of 100 mismatch samples:"
    foreach line $lines {
        puts $fh "#   $line"
    }
    foreach key {order ap ws shift arrangement} {
        puts $fh "$key\t[dict get $spec $key]"
    }
    puts $fh "# Frequency unit: gm over 2 pi C_u at the nominal code and tt, chosen to centre the calibrated codes"
    puts $fh [format "f_unit_khz\t%.3f" [expr {$f_unit / 1e3}]]
    close $fh
}

proc ::bbs::study::usage {} {
    return "usage: bbs study \[window|integrator|mismatch|dac|fault|drift|dr ...\] \[--spec FILE\] \[--write\]"
}

# Command line: run the parts named, or all of them
proc ::bbs::study::main {root arguments} {
    set parts {}
    set file [file join $root spec prototype.tsv]
    set write 0
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -- $argument {
            --spec {
                incr index
                if {$index >= [llength $arguments]} {
                    error "--spec needs a value"
                }
                set file [lindex $arguments $index]
            }
            --write {
                set write 1
            }
            window - integrator - mismatch - dac - fault - drift - dr {
                lappend parts $argument
            }
            default {
                error "unknown argument '$argument'. [usage]"
            }
        }
    }
    set all [expr {![llength $parts]}]
    if {$all} {
        set parts {window integrator mismatch dac fault drift dr}
    }
    if {$write && !$all} {
        error "--write needs the whole study"
    }

    set setup [setup $root]
    if {"window" in $parts} {
        set spec [part_window $setup]
    }
    if {!$all || "window" ni $parts} {
        set spec [::bbs::prototype::read_spec $file]
        say "prototype from $file"
    }
    set setup [with_prototype $setup $spec]
    say [format "frequency unit %.2f kHz, unit capacitance %.3f pF" [expr {[dict get $setup f_unit] / 1e3}] \
        [expr {[unit_capacitance $setup] * 1e12}]]
    foreach part $parts {
        if {$part ne "window"} {
            part_$part $setup
        }
    }
    if {$all} {
        set lines [predict $setup]
        say "== predicted rows of the chosen prototype"
        foreach line $lines {
            say $line
        }
        if {$write} {
            write_spec [file join $root spec prototype.tsv] $spec $lines [dict get $setup f_unit]
            say "wrote spec/prototype.tsv"
        }
    }
}

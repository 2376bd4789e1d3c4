# Bench tests on the behavioural stand-ins

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_helpers.tcl]

# Listed misses: cases that fail today, kept in and reported, with the reason
set misses {}

# Small-signal bench on stand-ins
# The lead case is the inside case with its pole turned into a zero, placed just past the lead limit.
set gout_inside [expr {20e-6 / pow(10.0, 80.0 / 20.0)}]
set gm_degrees [expr {0.031 - [conductance_lead $gout_inside]}]
set inside_lag [expr {$gm_degrees - [conductance_lead $gout_inside]}]
set lead_lag [expr {-$gm_degrees - [conductance_lead $gout_inside]}]
set gout_past [expr {20e-6 / pow(10.0, 69.9 / 20.0)}]
set past_lag 0.26

set ac_inside [list pole_tau [time_constant $gm_degrees] gout $gout_inside]
set ac_past [list pole_tau [time_constant [expr {$past_lag + [conductance_lead $gout_past]}]] gout $gout_past \
    pair_vds_a 0.26 pair_vds_b 0.249 source_drop_a 0.31 source_drop_b 0.299 \
    nboost_a 12 nboost_b [expr {pow(10.0, 19.9 / 20.0)}] pboost_a 12 pboost_b [expr {pow(10.0, 19.9 / 20.0)}] \
    boa_room 0.099 bob_room 0.2]
set ac_lead [dict merge $ac_inside [list pole_tau 0 zero_tau [time_constant $gm_degrees]]]

check benches-ac-inside {the inside stand-in prints its hand figures} {
    set ::ac_inside_folder [folder ac_inside]
    simulate [standin_deck ac $::ac_inside_folder $::ac_inside] $::ac_inside_folder
    set ::ac_inside_figures [figures ac $::ac_inside_folder]
    set f $::ac_inside_figures
    foreach {name expected tolerance} [list \
        lag_low_deg $::inside_lag 2e-4 lag_high_deg $::inside_lag 2e-4 gm_low_us 20 1e-3 \
        gain_low_db 80 0.01 gain_high_db 80 0.01 boost_room_v 0.15 1e-6 \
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
        ota_boost_room boost_room_v 0.099 1e-6 \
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

# The inside stand-in has a gm pole of gm_degrees, a plain Gout and no output capacitance,
# so |gm| = 20 uS cos(gm_degrees) at 600 kHz.
check benches-ac-port-standin {the inside stand-in prints its hand port figures, which give its lag} {
    if {![info exists ::ac_inside_figures]} {
        return "the inside stand-in did not run"
    }
    set f $::ac_inside_figures
    foreach bias {low high} {
        foreach {name expected tolerance} [list \
            gm600_${bias}_us [expr {20.0 * cos($::gm_degrees * $::pi / 180.0)}] 1e-4 \
            gm_arg_${bias}_deg [expr {-$::gm_degrees}] 1e-5 \
            gout_dc_${bias}_us [expr {$::gout_inside * 1e6}] 1e-7 \
            gout_${bias}_us [expr {$::gout_inside * 1e6}] 1e-7 \
            cout_${bias}_ff 0.0 1e-3] {
            set result [near $f $name $expected $tolerance]
            if {$result ne "ok"} {
                return $result
            }
        }
        set lag [expr {-([dict get $f gm_arg_${bias}_deg] + [dict get $f gout_${bias}_us] * 1e-6 / ($::omega * $::node) * 180.0 / $::pi)}]
        set result [near $f lag_${bias}_deg $lag 1e-5]
        if {$result ne "ok"} {
            return $result
        }
    }
    return ok
}

# Bias currents of the bias stand-in at the two codes: 6.8 uA times 0.8 and 0.8 * 1.5 at 27 C
# and the nominal references
check benches-ac-bias-current {the ac bench prints the bias stand-in's current at code 0 and code 31} {
    if {![info exists ::ac_inside_figures]} {
        return "the inside stand-in did not run"
    }
    foreach {name expected} {ibias_low_ua 5.44 ibias_high_ua 8.16} {
        set result [near $::ac_inside_figures $name $expected 1e-4]
        if {$result ne "ok"} {
            return $result
        }
    }
    return ok
}

# At ss_cold (-30 C, iptat 24.25 uA, iconst 49 uA) the mix is
# 0.814 * 0.97 * 243.15/300.15 + 0.186 * 0.98, so a swapped reference or a PTAT law at the wrong temperature shows.
check benches-ac-bias-corner {the ac bench feeds the references at the corner's currents and temperature} {
    set folder [folder ac_cold]
    set deck [standin_deck ac $folder $::ac_inside]
    set text [slurp $deck]
    if {[string first "\n.control\n" $text] < 0} {
        return "ota_ac.sp has no .control line"
    }
    spill $deck [string map [list "\n.control\n" "\n.temp -30\n.param iptat_ua=24.25 iconst_ua=49.0\n.control\n"] $text]
    if {[catch {simulate $deck $folder} log]} {
        return $log
    }
    set f [figures ac $folder]
    set mix [expr {0.814 * 24.25 / 25.0 * 243.15 / 300.15 + 0.186 * 49.0 / 50.0}]
    foreach {name expected} [list ibias_low_ua [expr {5.44 * $mix}] ibias_high_ua [expr {8.16 * $mix}]] {
        puts [format "  %s: bench %s, hand %.6f" $name [dict get $f $name] $expected]
        set result [near $f $name $expected 1e-4]
        if {$result ne "ok"} {
            return $result
        }
    }
    return ok
}

# Write an operating point table of the ac bench from a dict of vectors
proc op_table {path values} {
    set names [concat v(vdd) i(vib) [lmap net {tail xa xb ya yb gna gnb nsa nsb boa bob psa psb} {string cat "v(xdut." $net ")"}]]
    set header " vdd"
    set line " [dict get $values v(vdd)]"
    foreach name $names {
        append header " $name"
        append line " [dict get $values $name]"
    }
    return [spill $path "$header\n$line\n"]
}

# Operating point with the pair VDS and the pfet source VSD given, both sides alike, 1.2 V
proc headroom_op {pair source} {
    return [dict create v(vdd) 1.2 i(vib) 6.8e-6 v(xdut.tail) 0.15 \
        v(xdut.xa) [expr {0.15 + $pair}] v(xdut.xb) [expr {0.15 + $pair}] \
        v(xdut.ya) [expr {1.2 - $source}] v(xdut.yb) [expr {1.2 - $source}] \
        v(xdut.gna) 0.9 v(xdut.gnb) 0.9 v(xdut.nsa) 0.5 v(xdut.nsb) 0.5 \
        v(xdut.boa) 0.6 v(xdut.bob) 0.6 v(xdut.psa) 0.35 v(xdut.psb) 0.35]
}

# Copy the tables of the inside ac run, with the operating points of both codes replaced
proc ac_copy {name low high} {
    set copy [folder $name]
    foreach file [glob -nocomplain -directory $::ac_inside_folder *.txt] {
        file copy $file $copy
    }
    foreach {bias values} [list low $low high $high] {
        if {$values eq ""} {
            file delete [file join $copy ${bias}_op.txt]
        } else {
            op_table [file join $copy ${bias}_op.txt] $values
        }
    }
    return $copy
}

# The pair VDS is least at one code and the source VSD at the other, then the codes are swapped.
check benches-ac-headroom-orders {the headroom rows take the least of both codes, in both orders} {
    if {![info exists ::ac_inside_folder]} {
        return "the inside stand-in did not run"
    }
    foreach {name low high} [list ac_low_first [headroom_op 0.249 0.35] [headroom_op 0.27 0.299] \
        ac_high_first [headroom_op 0.27 0.299] [headroom_op 0.249 0.35]] {
        set f [figures ac [ac_copy $name $low $high]]
        foreach {row figure expected} {ota_pair_vds pair_vds_v 0.249 ota_psrc_vsd psrc_vsd_v 0.299} {
            set result [near $f $figure $expected 1e-9]
            if {$result ne "ok"} {
                return "$name: $result"
            }
            if {![outside $row [dict get $f $figure]]} {
                return "$name: $figure = [dict get $f $figure] is inside $row"
            }
        }
    }
    return ok
}

test benches-ac-no-bias-cell {the ac deck fails without a bias cell} -body {
    set folder [folder ac_no_bias]
    set params ".param"
    dict for {name value} $::standin {
        append params [format " %s=%.12g" $name $value]
    }
    simulate [bench_deck ac $folder ".include [file join $cases bench_standin.sp]\n$params\n" "* no bias cell\n"] $folder
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt: xbias.xcell * bias (see *}

test benches-ac-missing-op {the ac post fails without the operating point of code 31} -body {
    figures ac [ac_copy ac_missing_op [headroom_op 0.27 0.31] ""]
} -returnCodes error -match glob -result {*cannot read*high_op.txt*}

test benches-ac-no-current {the ac post fails on an operating point without the bias current} -body {
    set copy [ac_copy ac_no_current [headroom_op 0.27 0.31] [headroom_op 0.27 0.31]]
    set lines [split [slurp [file join $copy low_op.txt]] \n]
    set header [lindex $lines 0]
    set values [lindex $lines 1]
    set index [lsearch -exact $header i(vib)]
    spill [file join $copy low_op.txt] " [join [lreplace $header $index $index] { }]\n [join [lreplace $values $index $index] { }]\n"
    figures ac $copy
} -returnCodes error -match glob -result {*low_op.txt has no vector i(vib)*}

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

# Offset bench on stand-ins
# The stand-in holds its output common mode at vcm plus the offset set for each bias. Its differential gain
# A = 2 gm0 rout is 1e4, so with each output on the opposite input vod is the input offset times A/(1 + A).
set offset_standin {gm0 1e-3 rout 5e6 input_offset 0 cm_low 0 cm_nominal 0 cm_high 0}

# The bias stand-in gives the codes' currents, which the offset stand-in reads through its 100k bias load.
proc offset_run {name changes} {
    set folder [folder $name]
    set params ".param"
    set nominal [expr {[dict get $::bias_standin bias_nominal_ua] * 1e-6}]
    set ratios {}
    foreach {bias code} {low 0 nominal 17 high 31} {
        dict set ratios ratio_$bias [expr {[code_current $code] / $nominal}]
    }
    dict for {key value} [dict merge $::offset_standin $changes $ratios [list bias_nominal [expr {$nominal * 100e3}]]] {
        append params [format " %s=%.12g" $key $value]
    }
    simulate [bench_deck offset $folder ".include [file join $::cases bench_offset.sp]\n$params\n"] $folder
    return $folder
}

# Run a stand-in with offsets in mV and compare the printed figures with the hand ones
proc offset_case {name offsets input worst past} {
    lassign $offsets low nominal high
    set folder [offset_run $name [list cm_low [expr {$low * 1e-3}] cm_nominal [expr {$nominal * 1e-3}] \
        cm_high [expr {$high * 1e-3}] input_offset [expr {$input * 1e-3}]]]
    set ::offset_folder $folder
    set f [offset_figures $folder]
    set gain 1e4
    set differential [expr {$input * $gain / (1.0 + $gain)}]
    foreach {key expected} [list cm_low $low cm_nominal $nominal cm_high $high cm_offset_mv $worst \
        dm_low $differential dm_nominal $differential dm_high $differential dm_offset_mv $differential] {
        set result [near $f $key $expected 1e-3]
        if {$result ne "ok"} {
            return $result
        }
    }
    foreach row {ota_cm_offset ota_cm_offset_corners} {
        if {[outside $row [dict get $f cm_offset_mv]] != $past} {
            return "cm_offset_mv = [dict get $f cm_offset_mv] is on the wrong side of $row"
        }
    }
    return ok
}

check benches-offset-inside-negative {the stand-in at -4.9 mV at code 0 prints 4.9 mV, inside} {
    offset_case offset_inside_negative {-4.9 1.0 4.8} 2.0 4.9 0
}

check benches-offset-inside-positive {the stand-in at +4.9 mV at code 17 prints 4.9 mV, inside} {
    offset_case offset_inside_positive {1.0 4.9 -4.8} -3.0 4.9 0
}

check benches-offset-past-positive {the stand-in at +5.1 mV at code 0 prints 5.1 mV, past} {
    offset_case offset_past_positive {5.1 2.0 -4.9} 0.5 5.1 1
}

check benches-offset-past-negative {the stand-in at -5.1 mV at code 31 prints 5.1 mV, past} {
    offset_case offset_past_negative {4.9 -2.0 -5.1} -0.5 5.1 1
}

# Copy the tables of the last stand-in run, changing one
proc offset_copy {name table text} {
    set copy [folder $name]
    foreach bias {low nominal high} {
        file copy [file join $::offset_folder $bias.txt] $copy
    }
    if {$text eq ""} {
        file delete [file join $copy $table]
    } else {
        spill [file join $copy $table] $text
    }
    return $copy
}

test benches-offset-missing {the offset post fails without the nominal table} -body {
    offset_figures [offset_copy offset_missing nominal.txt ""]
} -returnCodes error -match glob -result {*cannot read*nominal.txt*}

test benches-offset-garbled {the offset post fails on a garbled table} -body {
    set text [slurp [file join $offset_folder high.txt]]
    offset_figures [offset_copy offset_garbled high.txt [regsub {(\d)e-0(\d)} $text {\1x-0\2}]]
} -returnCodes error -match glob -result {*high.txt*not a number*}

test benches-offset-no-vcm {the offset post fails on a table without v(vcm)} -body {
    offset_figures [offset_copy offset_no_vcm low.txt " vdd v(outp) v(outn)\n 1.2 0.6 0.6\n"]
} -returnCodes error -match glob -result {*low.txt has no vector v(vcm)*}

test benches-offset-two-points {the offset post fails on a table of two points} -body {
    offset_figures [offset_copy offset_two_points low.txt " vdd v(outp) v(outn) v(vcm)\n 1.2 0.6 0.6 0.6\n 1.2 0.61 0.61 0.6\n"]
} -returnCodes error -match glob -result {*holds 2 points of v(outp), 1 expected*}

# Noise bench on a stand-in with noise in closed form
# With the outputs held, half the difference of the output currents carries 2kT/rout from the output
# resistors and (kn v(ibias))^2 4kT rnoise from the bias-following source, where v(ibias) is the bias current
# times 100k. The input-referred density is that over gm0 at every frequency, its rms from 1 kHz to 615 kHz
# that times sqrt(614 kHz), and the input capacitance cdiff + cshunt/2. The two parts are of the same size,
# so a density taken from one output alone, or from the full difference, misses by 8% or more, and a factor
# of 2 in the power or the band misses by 40%. ngspice runs at 27 C.
set noise_standin {gm0 40e-6 rout 10e3 rnoise 1e6 kn 2e-5 cdiff 0.3e-12 cshunt 1.4e-12}

proc noise_hand {} {
    set kt [expr {1.380649e-23 * 300.15}]
    set hand {}
    dict with ::noise_standin {
        foreach {bias fraction} {low 0.8 nominal 1.0 high 1.22} {
            set volts [expr {$fraction * [nominal_bias] * 100e3}]
            dict set hand in_100k_${bias}_pa [expr {sqrt(2.0 * $kt / $rout + pow($kn * $volts, 2) * 4.0 * $kt * $rnoise) * 1e12}]
        }
        set vn [expr {[dict get $hand in_100k_nominal_pa] * 1e-12 / $gm0}]
        foreach name {vn_10k_nv vn_100k_nv vn_600k_nv} {
            dict set hand $name [expr {$vn * 1e9}]
        }
        dict set hand vn_int_uv [expr {$vn * sqrt(615e3 - 1e3) * 1e6}]
        dict set hand cin_ff [expr {($cdiff + $cshunt / 2.0) * 1e15}]
    }
    return $hand
}

check benches-noise-standin {the noise stand-in prints its hand densities, rms and input capacitance} {
    set ::noise_folder [folder noise_standin]
    set params ".param"
    dict for {name value} $::noise_standin {
        append params [format " %s=%.12g" $name $value]
    }
    if {[catch {simulate [bench_deck noise $::noise_folder ".include [file join $::cases bench_noise_standin.sp]\n$params\n"] $::noise_folder} log]} {
        return $log
    }
    set f [figures ota_noise $::noise_folder]
    dict for {name expected} [noise_hand] {
        puts [format "  %s: bench %s, hand %.6g" $name [expr {[dict exists $f $name] ? [dict get $f $name] : "none"}] $expected]
        set result [near $f $name $expected [expr {0.002 * $expected}]]
        if {$result ne "ok"} {
            return $result
        }
    }
    return ok
}

# Copy the tables of the noise stand-in run, changing one
proc noise_copy {name table text} {
    set copy [folder $name]
    foreach file [glob -nocomplain -directory $::noise_folder *.txt] {
        file copy $file $copy
    }
    if {$text eq ""} {
        file delete [file join $copy $table]
    } else {
        spill [file join $copy $table] $text
    }
    return $copy
}

test benches-noise-missing {the noise post fails without the table of the lowest bias} -body {
    figures ota_noise [noise_copy noise_missing low_noise.txt ""]
} -returnCodes error -match glob -result {*cannot read*low_noise.txt*}

test benches-noise-missing-cin {the noise post fails without the input current table} -body {
    figures ota_noise [noise_copy noise_missing_cin nominal_cin_600k.txt ""]
} -returnCodes error -match glob -result {*cannot read*nominal_cin_600k.txt*}

test benches-noise-garbled {the noise post fails on a garbled noise table} -body {
    set text [slurp [file join $noise_folder nominal_noise.txt]]
    figures ota_noise [noise_copy noise_garbled nominal_noise.txt [regsub {(\d)e-0(\d)} $text {\1x-0\2}]]
} -returnCodes error -match glob -result {*nominal_noise.txt*not a number*}

test benches-noise-cut {the noise post fails on a table cut off in its last line} -body {
    set lines [split [string trim [slurp [file join $noise_folder high_noise.txt]]] \n]
    lset lines end [lrange [lindex $lines end] 0 1]
    figures ota_noise [noise_copy noise_cut high_noise.txt [join $lines \n]\n]
} -returnCodes error -match glob -result {*high_noise.txt line*2 fields, 3 expected*}

test benches-noise-short-sweep {the noise post fails on a sweep that stops below 615 kHz} -body {
    set lines [split [string trim [slurp [file join $noise_folder nominal_noise.txt]]] \n]
    set kept [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] < 500e3} {
            append kept \n $line
        }
    }
    figures ota_noise [noise_copy noise_short nominal_noise.txt $kept\n]
} -returnCodes error -match glob -result {*outside the sweep*}

# Report the listed misses and clean up
puts "listed misses: [expr {[dict size $misses] ? [join [dict keys $misses] {, }] : {none}}]"
file delete -force $scratch
cleanupTests

# Bench tests on the behavioural stand-ins: small-signal, gm and the posts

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
    foreach file [glob -nocomplain -directory $::ac_inside_folder *.txt run.log] {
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
    file copy [file join $gm_folder run.log] $copy
    figures gm $copy
} -returnCodes error -match glob -result {*cannot read*gm.txt*}

test benches-post-garbled-file {a post fails on a garbled run file} -body {
    set copy [folder gm_garbled]
    file copy [file join $gm_folder run.log] $copy
    set text [slurp [file join $gm_folder gm.txt]]
    spill [file join $copy gm.txt] [regsub {e-0(\d)} $text {x-0\1}]
    figures gm $copy [predict_home "gm_tt_us\t20\n"]
} -returnCodes error -match glob -result {*not a number*}

test benches-post-fallback {a post fails when an operating point of the run came from a transient} -body {
    set copy [folder gm_fallback]
    file copy [file join $gm_folder gm.txt] $copy
    file copy [file join $root tests cases runlog_fallback.txt] [file join $copy run.log]
    figures gm $copy [predict_home "gm_tt_us\t20\n"]
} -returnCodes error -match glob -result {*transient fallback*}

test benches-post-unknown {a post fails on an unknown bench} -body {
    figures noise $scratch
} -returnCodes error -match glob -result {*usage*}

# Report the listed misses and clean up
puts "listed misses: [expr {[dict size $misses] ? [join [dict keys $misses] {, }] : {none}}]"
file delete -force $scratch
cleanupTests

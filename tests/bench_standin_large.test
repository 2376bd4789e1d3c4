# Bench tests on the behavioural stand-ins: compression, start-up, offset and noise

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_helpers.tcl]

# Listed misses: cases that fail today, kept in and reported, with the reason
set misses {}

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
    file copy [file join $::offset_folder run.log] $copy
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
    foreach file [glob -nocomplain -directory $::noise_folder *.txt run.log] {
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

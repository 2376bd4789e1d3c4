# OTA figures for the filter study, from the signoff sim runs on the extracted layout

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib corners.tcl]
source [file join $root study chanfilt sim_output.tcl]

# Take the output file, spec/ota_measured.tsv unless --out names another
set out [file join $root spec ota_measured.tsv]
if {[llength $argv] == 2 && [lindex $argv 0] eq "--out"} {
    set out [file normalize [lindex $argv 1]]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh study/chanfilt/ota_figures.tcl \[--out FILE\]"
    exit 2
}

# Runs whose post logs hold the figures: each post prints 'name = number' into
# build/signoff/CONFIG.sim.BENCH/spec/BENCH/CORNER/post.log, and the mismatch run its row in spec/values.csv
set runs {
    ota_ac build/signoff/study.sim.ota_ac {signoff sim signoff/study.toml ota_ac}
    ota_noise build/signoff/study.sim.ota_noise {signoff sim signoff/study.toml ota_noise}
    ota_comp build/signoff/study.sim.ota_comp {signoff sim signoff/study.toml ota_comp}
    ota_gm build/signoff/chanfilt.sim.ota_gm {signoff sim signoff/chanfilt.toml ota_gm --samples 30 --corner tt}
}
set limits signoff/chanfilt.limits.toml
set folders {}
set commands {}
foreach {bench folder command} $runs {
    dict set folders $bench $folder
    dict set commands $bench $command
}

# Bias fractions of the nominal current, as the ota_ac and ota_noise decks step them
set fractions {low 0.8 nominal 1.0 high 1.22}

# Folder of one corner of a run, checked to hold the extracted OTA
proc corner_folder {bench corner} {
    global root folders commands
    set folder [file join $root [dict get $folders $bench] spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run of $bench at $corner: [relative $folder] is missing (run [dict get $commands $bench])"
    }
    set cells [file join $folder cells.spice]
    if {![regexp -line {^\* ota, extracted\M} [::bbs::files::slurp $cells "signoff sim output"]]} {
        error "[relative $cells] does not hold the extracted OTA: the $bench run at $corner was not made on the layout"
    }
    return $folder
}

# Figures printed by a run's post at one corner, as a dict; each name must come once, as a number
proc printed {bench corner names} {
    post_figures [file join [corner_folder $bench $corner] post.log] $names
}

# A SPICE number with its scale suffix
proc spice_value {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "not a SPICE value: $text"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]])}]
}

# Nominal bias current of a run as its deck ran, checked to step the bias by the fractions above
proc nominal_bias {bench corner} {
    global fractions
    set path [file join [corner_folder $bench $corner] run.sp]
    set text [::bbs::files::slurp $path "signoff sim output"]
    if {![regexp -line {^\.subckt ota_bias .*\mib=(\S+)} $text -> value]} {
        error "[relative $path] gives the ota_bias stand-in no ib"
    }
    foreach {bias fraction} $fractions {
        if {$bias ne "nominal" && ![regexp -line "^let ibias = [string map {. \\.} $fraction]\\*\\\$ibnom\$" $text]} {
            error "[relative $path] does not step the bias to $fraction times nominal"
        }
    }
    return [spice_value $value]
}

# Fields of one CSV line, with quoted fields
proc csv_fields {line} {
    set fields {}
    set rest $line
    while {1} {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields [string map {\"\" \"} $field]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields $field
        } else {
            error "cannot read the CSV line '$line'"
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

# sigma(gm)/gm of the mismatch run in percent, with its sample count, from its values.csv
proc gm_sigma {} {
    global root folders
    set path [file join $root [dict get $folders ota_gm] spec values.csv]
    set found {}
    foreach line [split [string trim [::bbs::files::slurp $path "signoff sim output"]] \n] {
        set fields [csv_fields $line]
        if {[lindex $fields 0] ne "ota_gm_sigma"} {
            continue
        }
        if {[llength $fields] != 5} {
            error "[relative $path]: the ota_gm_sigma line has [llength $fields] fields, 5 expected"
        }
        lassign $fields row where value unit netlist
        if {$found ne ""} {
            error "[relative $path] gives ota_gm_sigma twice"
        }
        if {![regexp {^tt, sigma/mean of (\d+) samples$} $where -> samples]} {
            error "[relative $path]: ota_gm_sigma is not a sigma/mean over samples at tt: '$where'"
        }
        if {$netlist ne "layout"} {
            error "[relative $path]: ota_gm_sigma was measured on the $netlist, not on the layout"
        }
        set found [list [expr {[finite $value "ota_gm_sigma in [relative $path]"] * 100.0}] $samples]
    }
    if {$found eq ""} {
        error "[relative $path] has no ota_gm_sigma line"
    }
    return $found
}

proc main {} {
    global root limits fractions out commands
    set corners [::bbs::corners::names [::bbs::corners::read [file join $root $limits]]]

    # Small-signal figures at both ends of the tuning range
    set columns {corner bias ibias_ua gm_dc_us gm600_us gm_arg_deg gout_dc_us gout_us cout_ff gain_db lag_deg}
    set figures {gm_%s_us gm600_%s_us gm_arg_%s_deg gout_dc_%s_us gout_%s_us cout_%s_ff gain_%s_db lag_%s_deg}
    set lines [list [join $columns \t]]
    foreach corner $corners {
        set nominal [nominal_bias ota_ac $corner]
        foreach bias {low high} {
            set names [lmap name $figures {format $name $bias}]
            set values [printed ota_ac $corner $names]
            set row [list $corner $bias [format %.6g [expr {[dict get $fractions $bias] * $nominal * 1e6}]]]
            foreach name $names {
                lappend row [dict get $values $name]
            }
            lappend lines [join $row \t]
        }
    }
    set small [join $lines \n]

    # Noise, input capacitance and compression at the nominal bias
    set noise {vn_10k_nv vn_100k_nv vn_600k_nv vn_int_uv in_100k_low_pa in_100k_nominal_pa in_100k_high_pa cin_ff}
    set lines [list [join [concat corner ibias_ua $noise comp_mv] \t]]
    foreach corner $corners {
        set nominal [nominal_bias ota_noise $corner]
        if {$nominal != [nominal_bias ota_ac $corner]} {
            error "the ota_noise and ota_ac runs at $corner have different nominal bias currents"
        }
        set values [dict merge [printed ota_noise $corner $noise] [printed ota_comp $corner comp_mv]]
        set row [list $corner [format %.6g [expr {$nominal * 1e6}]]]
        foreach name [concat $noise comp_mv] {
            lappend row [dict get $values $name]
        }
        lappend lines [join $row \t]
    }
    set nominal_table [join $lines \n]

    # Mismatch at tt
    lassign [gm_sigma] sigma samples
    set mismatch "sigma_gm_pct\t[format %.6g $sigma]\nsigma_gm_samples\t$samples"

    set text "# Written by study/chanfilt/ota_figures.tcl from the runs '[join [dict values $commands] {', '}]' on the extracted layout\n"
    append text "# Per corner and bias end (0.8 and 1.22 times nominal): gm at 1 Hz, |gm| and arg(gm) at 600 kHz (negative for a lag),\
        Re(Yout) at 1 Hz and 600 kHz, Cout = Im(Yout)/(2 pi 600 kHz), gain gm/Yout at 1 Hz, lag -(arg(gm) + Re(Yout)/(2 pi 600 kHz 10 pF));\
        gm is half the difference of the currents out of outp and outn per volt between inp and inn, outputs held at vcm\n"
    append text $small\n\n
    append text "# Per corner at the nominal bias: input-referred differential noise density and its rms from 1 kHz to 615 kHz;\
        short-circuit output noise current at 100 kHz at each bias, as half the difference of the output currents (= gm vn);\
        differential input capacitance at 600 kHz across inp and inn (a capacitor C from each input to ground counts C/2);\
        1 dB compression amplitude (peak, differential)\n"
    append text $nominal_table\n\n
    append text "# sigma(gm)/gm at tt and the nominal bias over the mismatch samples, in percent\n"
    append text $mismatch\n

    set fh [open $out w]
    puts -nonewline $fh $text
    close $fh
    puts "wrote [relative $out]: [llength $corners] corners"
}

if {[catch main message]} {
    puts stderr "Error: ota_figures.tcl: $message"
    exit 1
}

# Halved OTA figures for the filter study

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib corners.tcl]
source [file join $root study chanfilt sim_output.tcl]
source [file join $root lib halving.tcl]

# Take the output file and whether to reuse the runs already made
set out [file join $root spec ota_halved.tsv]
set collect 0
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "--out" && $index + 1 < [llength $argv]} {
        set out [file normalize [lindex $argv [incr index]]]
    } elseif {$argument eq "--collect"} {
        set collect 1
    } else {
        puts stderr "usage: tclsh study/chanfilt/halved_ota.tcl \[--out FILE\] \[--collect\]"
        exit 2
    }
}

set source spec/ota_hand.tsv
set folder build/study/halved
set limits signoff/chanfilt.limits.toml
set config signoff/chanfilt.toml
set benches {ota_gm ota_ac}
set cores 3

# Variants and their halving rule: floor rounds every odd count down, for comparison with the rule used
set variants {whole "" half count floor floor}

# Bias fractions of the nominal current, as the ota_ac deck steps them
set fractions {low 0.8 high 1.22}

proc say {text} {
    puts $text
    flush stdout
}

proc variant_folder {variant} {
    global root folder
    file join $root $folder $variant
}

proc table_path {variant} {
    global root source
    expr {$variant eq "whole" ? [file join $root $source] : [file join [variant_folder $variant] ota.tsv]}
}

proc sim_command {variant corners} {
    global config benches folder cores
    list signoff sim $config {*}$benches --schematic --samples 0 --corner [join $corners ,] \
        -D netlist=$folder/$variant/netlist --out $folder/$variant/sim -j $cores
}

# Write a variant's device table, schematic and SPICE netlist
proc build {variant rule} {
    global root source env
    set here [variant_folder $variant]
    file delete -force $here
    file mkdir $here
    set table [table_path $variant]
    if {$rule ne ""} {
        set devices [::bbs::halving::table [::bbs::devtable::read [file join $root $source]] $rule]
        ::bbs::halving::write $table $devices $source $rule
    }

    # Draw the schematic and netlist it as the Makefile's netlist target does
    exec [info nameofexecutable] [file join $root bin bbs] netlist --cell ota --table $table \
        --out [relative [file join $here xschem]] 2>@1
    file mkdir [file join $here netlist] [file join $env(HOME) .xschem]
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    exec xschem -n -s -q -x --tcl {set undo_type memory; set top_is_subckt 1} --rcfile $rcfile \
        -o [file join $here netlist] -N ota.spice [file join $here xschem ota.sch] >& [file join $here xschem.log]
    set netlist [file join $here netlist ota.spice]
    if {![file exists $netlist] || [file size $netlist] == 0} {
        error "xschem wrote no [relative $netlist] (see [relative [file join $here xschem.log]])"
    }
}

# Run the benches on a variant; a missed row makes signoff sim exit non-zero, so its log is read instead
proc simulate {variant corners} {
    global root
    set log [file join [variant_folder $variant] sim.log]
    set command [sim_command $variant $corners]
    say "  [join $command]"
    set start [clock milliseconds]
    catch {exec {*}$command >& $log}
    set text [::bbs::files::slurp $log "signoff sim log"]
    if {[regexp -line {^SIGNOFF ERROR.*$} $text line]} {
        error "[relative $log]: $line"
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Folder of one bench and corner of a variant's run, checked to hold that variant's devices
proc corner_folder {variant bench corner devices} {
    set here [file join [variant_folder $variant] sim spec $bench $corner]
    if {![file isdirectory $here]} {
        error "no run of $bench at $corner for the $variant OTA: [relative $here] is missing (run [join [sim_command $variant $corner]])"
    }
    set cells [file join $here cells.spice]
    set text [::bbs::files::slurp $cells "signoff sim output"]
    foreach device $devices {
        set name [dict get $device name]
        if {![regexp -line "^X$name \[^\n\]*" $text line] || ![regexp {\mw=(\S+)} $line -> w] || ![regexp {\mmult=(\d+)} $line -> m]} {
            error "[relative $cells] has no sized X$name"
        }
        if {abs($w - [dict get $device w]) > 1e-9 || $m != [dict get $device m]} {
            error "[relative $cells]: X$name is $m x $w um, not the $variant table's [dict get $device m] x [dict get $device w] um"
        }
    }
    return $here
}

# Figures printed by a post at one corner, each once and a number
proc printed {here names} {
    post_figures [file join $here post.log] $names
}

# Nominal bias current of a run's deck, in A
proc nominal_bias {here} {
    set path [file join $here run.sp]
    if {![regexp -line {^\.subckt ota_bias .*\mib=(\S+)} [::bbs::files::slurp $path "signoff sim output"] -> value]} {
        error "[relative $path] gives the ota_bias stand-in no ib"
    }
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)(u|n)?$} $value -> number suffix]} {
        error "[relative $path]: cannot read ib=$value"
    }
    expr {$number * ($suffix eq "" ? 1.0 : ([string tolower $suffix] eq "u" ? 1e-6 : 1e-9))}
}

# Every figure of a variant at every corner
proc collect {variant corners} {
    global fractions
    set devices [::bbs::devtable::read [table_path $variant]]
    set result {}
    foreach corner $corners {
        set here [corner_folder $variant ota_gm $corner $devices]
        dict set result $corner gm_nominal_us [dict get [printed $here gm_us] gm_us]
        dict set result $corner ib [nominal_bias $here]
        set here [corner_folder $variant ota_ac $corner $devices]
        if {[nominal_bias $here] != [dict get $result $corner ib]} {
            error "the ota_gm and ota_ac runs of the $variant OTA at $corner have different bias currents"
        }
        foreach bias [dict keys $fractions] {
            set names [lmap name {gm_%s_us gout_dc_%s_us gout_%s_us cout_%s_ff lag_%s_deg} {format $name $bias}]
            foreach name $names value [dict values [printed $here $names]] {
                dict set result $corner [string map [list _${bias}_ _] $name] $bias $value
            }
        }
    }
    return $result
}

proc ratio {half whole} {
    format %.6g [expr {$half / $whole}]
}

proc main {} {
    global root limits variants out collect source folder fractions
    set corners [::bbs::corners::names [::bbs::corners::read [file join $root $limits]]]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set ::env(OMP_NUM_THREADS) 1

    # Build and run every variant in turn, so no more than the set cores run at once
    if {!$collect} {
        set total 0.0
        foreach {variant rule} $variants {
            say "halved_ota: $variant OTA[expr {$rule eq "" ? "" : ", $rule rule"}]"
            build $variant $rule
            set seconds [simulate $variant $corners]
            say [format "  %d benches at %d corners in %.1f s" 2 [llength $corners] $seconds]
            set total [expr {$total + $seconds}]
        }
        say [format "halved_ota: simulations took %.1f s" $total]
    }
    foreach {variant rule} $variants {
        dict set figures $variant [collect $variant $corners]
    }

    # Whole and halved at the nominal bias
    set nominal [list [join {corner gm_whole_us gm_half_us gm_ratio} \t]]
    foreach corner $corners {
        set whole [dict get $figures whole $corner]
        set half [dict get $figures half $corner]
        if {[dict get $whole ib] != [dict get $half ib]} {
            error "the whole and the halved OTA ran on different bias currents at $corner"
        }
        lappend nominal [join [list $corner [dict get $whole gm_nominal_us] [dict get $half gm_nominal_us] \
            [ratio [dict get $half gm_nominal_us] [dict get $whole gm_nominal_us]]] \t]
    }

    # Whole and halved at each bias end
    set ends [list [join {corner bias gm_whole_us gm_half_us gm_ratio gout_whole_us gout_half_us gout_ratio gout600_whole_us
        gout600_half_us cout_whole_ff cout_half_ff cout_ratio lag_whole_deg lag_half_deg} \t]]
    foreach corner $corners {
        foreach bias [dict keys $fractions] {
            set row [list $corner $bias]
            foreach name {gm_us gout_dc_us gout_us cout_ff lag_deg} {
                set whole [dict get $figures whole $corner $name $bias]
                set half [dict get $figures half $corner $name $bias]
                lappend row $whole $half
                if {$name ni {gout_us lag_deg}} {
                    lappend row [ratio $half $whole]
                }
            }
            lappend ends [join $row \t]
        }
    }

    set commands [lmap variant {whole half} {join [sim_command $variant $corners]}]
    set text "# Written by study/chanfilt/halved_ota.tcl from the runs '[join $commands {' and '}]'\n"
    append text "# The whole OTA is $source and the halved one $folder/half/ota.tsv, made from it by the count rule of lib/halving.tcl;\
        both run on their schematics with the same bias stand-in\n"
    append text "# Per corner at the nominal bias (ota_gm): gm of the whole and the halved OTA, and halved over whole\n"
    append text [join $nominal \n]\n\n
    append text "# Per corner and bias end (ota_ac, 0.8 and 1.22 times nominal): gm and Re(Yout) at 1 Hz, Re(Yout) at 600 kHz,\
        Cout = Im(Yout)/(2 pi 600 kHz) and the lag on 10 pF, whole and halved, with the ratios of gm, Re(Yout) at 1 Hz and Cout\n"
    append text [join $ends \n]\n

    set fh [open $out w]
    puts -nonewline $fh $text
    close $fh
    say "wrote [relative $out]: [llength $corners] corners"

    # Show the ratios, and what rounding every odd count down would give; the bias-end figures at the low end
    say [format "%-8s %9s %9s %9s %9s %9s %9s %9s" corner gm_ratio floor gout_dc cout lag_whole lag_half lag_floor]
    foreach corner $corners {
        set whole [dict get $figures whole $corner]
        set half [dict get $figures half $corner]
        set floor [dict get $figures floor $corner]
        say [format "%-8s %9.4f %9.4f %9.3f %9.3f %9.3f %9.3f %9.3f" $corner \
            [expr {[dict get $half gm_nominal_us] / [dict get $whole gm_nominal_us]}] \
            [expr {[dict get $floor gm_nominal_us] / [dict get $whole gm_nominal_us]}] \
            [expr {[dict get $half gout_dc_us low] / [dict get $whole gout_dc_us low]}] \
            [expr {[dict get $half cout_ff low] / [dict get $whole cout_ff low]}] \
            [dict get $whole lag_deg low] [dict get $half lag_deg low] [dict get $floor lag_deg low]]
    }
}

if {[catch main message]} {
    puts stderr "Error: halved_ota.tcl: $message"
    exit 1
}

# Tune bench rows against the filter study

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib map.tcl]
source [file join $root study chanfilt sim_output.tcl]
source [file join $root benches ota_measure.tcl]

set collect 0
set cores 3
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "--collect"} {
        set collect 1
    } elseif {$argument eq "--jobs" && [string is integer -strict [lindex $argv $index+1]] && [lindex $argv $index+1] > 0} {
        set cores [lindex $argv [incr index]]
    } else {
        puts stderr "usage: tclsh study/chanfilt/ladder_gap.tcl \[--jobs N\] \[--collect\]"
        exit 2
    }
}

set folder build/study/ladder_gap
set figure_hz {10e3 615e3 640e3 900e3}
set notch_band {860e3 960e3 101}
set last_code 31

# Causes and the steps of the chain that make them up
set causes {
    A "study: MIM corner factor applied to the OTA and load capacitance" {capacitors}
    B "study: gm from the device tables, not the OTA" {gm_magnitude}
    C "study: OTA input admittance left out" {input_c input_g}
    D "study: other OTA model terms (gm phase, Yout, reverse)" {replay gm_phase yout reverse}
    E "bench: schematic OTA capacitance below the extracted one the map took off" {sch_cout sch_cin}
    F "bench: less excess phase in the schematic OTA (gm phase and rise, Re Yout, Re Yin)" {sch_phase sch_gout sch_gin sch_gm sch_reverse}
    G "OTAs in the ladder against the lone OTA (SPICE less the model)" {spice}
}

# Two OTAs beside the ladder on the code's current: A has its inputs driven and its outputs held at vcm,
# B its inputs held and its outputs driven. Every fixture source stands on a buffered copy of vcm,
# because the held outputs sink the OTA's common-mode error current, which must not load the vcm replica.
set fixtures {
ecm fcm 0 vcm 0 1
gb_fxa vdd ib_fxa iset 0 1u
eaip adp fcm vid 0 0.5
eain adn fcm vid 0 -0.5
vaip adp aip dc 0
vain adn ain dc 0
eaop ahp 0 vcm 0 1
eaon ahn 0 vcm 0 1
vaop ahp aop dc 0
vaon ahn aon dc 0
xfxa vdd 0 aip ain aop aon vcm ib_fxa vrefn vrefp ota
gb_fxb vdd ib_fxb iset 0 1u
vod vod 0 dc 0 ac 1
ebip bhp 0 vcm 0 1
ebin bhn 0 vcm 0 1
vbip bhp bip dc 0
vbin bhn bin dc 0
ebop bdp fcm vod 0 0.5
ebon bdn fcm vod 0 -0.5
vbop bdp bop dc 0
vbon bdn bon dc 0
xfxb vdd 0 bip bin bop bon vcm ib_fxb vrefn vrefp ota
}
set vectors {v(outp) v(outn) i(vaip) i(vain) i(vaop) i(vaon) i(vbip) i(vbin) i(vbop) i(vbon)}

proc say {text} {
    puts $text
    flush stdout
}

# Complex numbers as {re im}, from the OTA benches' measurement helpers
interp alias {} cadd {} otabench::add
interp alias {} csub {} otabench::sub
interp alias {} cscale {} otabench::scale
interp alias {} cabs {} otabench::magnitude
interp alias {} carg {} ::math::complexnumbers::arg

proc polar {magnitude angle} {
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

proc db {a} {
    expr {20.0 * log10([cabs $a])}
}

# Runs of signoff that give each corner's deck and the extracted OTA's netlist
proc signoff_runs {corners} {
    global root folder cores
    set commands [list \
        [list signoff sim signoff/chanfilt.toml tune --schematic --samples 0 --corner [join $corners ,] -j $cores \
            --out $folder/tune] \
        [list signoff sim signoff/study.toml ota_ac --corner tt --out $folder/ota_ac]]
    cd $root
    foreach command $commands {
        say "run: [join $command]"
        exec {*}$command >@ stdout 2>@ stderr
    }
}

# Write one sweep deck: the corner's tune deck with its control block replaced
proc write_deck {corner code ota} {
    global root folder fixtures vectors figure_hz notch_band
    set here [file join $root $folder sweep ${corner}_${code}_$ota]
    file mkdir $here
    set tune [file join $root $folder tune spec tune $corner]
    set text [::bbs::files::slurp [file join $tune run.sp] "tune deck"]
    set start [string first "\n.control\n" $text]
    set end [string first "\n.endc\n" $text]
    if {$start < 0 || $end < 0} {
        error "[relative $tune]/run.sp has no control block"
    }

    # Take the OTA from the schematic run or from the extracted layout
    set cells [::bbs::files::slurp [file join $tune cells.spice] "tune cells"]
    if {$ota eq "extracted"} {
        set source [::bbs::files::slurp [file join $root $folder ota_ac spec ota_ac tt cells.spice] "extracted OTA"]
    } else {
        set source $cells
    }
    set fh [open [file join $here cells.spice] w]
    puts $fh "* OTA: $ota\n[::bbs::map::subcircuit $source ota]\n\n[::bbs::map::subcircuit $cells ladder]"
    close $fh
    file copy -force [file join $root $folder tune spice .spiceinit] [file join $here .spiceinit]

    # Read the rows' frequencies one at a time and the notch band in one sweep
    set control [list .control set\ wr_vecnames set\ wr_singlescale "alter vcode dc = $code"]
    set index 0
    foreach f $figure_hz {
        lappend control "ac lin 1 $f $f" "wrdata point$index.txt $vectors"
        incr index
    }
    lassign $notch_band low high points
    lappend control "ac lin $points $low $high" "wrdata notch.txt $vectors" .endc
    set fh [open [file join $here run.sp] w]
    puts -nonewline $fh "[string range $text 0 $start]$fixtures[join $control \n][string range $text $end+6 end]"
    close $fh
    return $here
}


# Gain and the OTA's differential admittances at each frequency of a wrdata file
proc read_sweep {path} {
    set table [otabench::read_table $path]
    set half {
        gain {v(outp) v(outn) 1.0}
        y11 {i(vaip) i(vain) 0.5}
        y21 {i(vaop) i(vaon) 0.5}
        y12 {i(vbip) i(vbin) 0.5}
        y22 {i(vbop) i(vbon) 0.5}
    }
    set columns [dict create]
    dict for {key spec} $half {
        lassign $spec plus minus scale
        dict set columns $key [lmap a [otabench::column $table $plus $path] b [otabench::column $table $minus $path] {
            cscale [csub $a $b] $scale
        }]
    }
    set result {}
    set index 0
    foreach f [dict get $table scale] {
        set point [dict create]
        foreach key [dict keys $half] {
            dict set point $key [lindex [dict get $columns $key] $index]
        }
        lappend result [expr {double($f)}] $point
        incr index
    }
    return $result
}

proc read_run {here} {
    global figure_hz
    set points {}
    for {set index 0} {$index < [llength $figure_hz]} {incr index} {
        lappend points {*}[read_sweep [file join $here point$index.txt]]
    }
    lappend points {*}[read_sweep [file join $here notch.txt]]
    return $points
}

# Capacitors of the map in the differential frame, each piece at the corner's MIM model
# A piece across a node counts whole, a piece between like sides of two nodes or from one side to vss
# (node 0) a quarter.
proc node_of {net} {
    if {$net eq "vss"} {
        return 0
    }
    if {[regexp {^out[pn]$} $net]} {
        return 7
    }
    if {![regexp {^n(\d)[pn]$} $net -> node]} {
        error "map net '$net' is not a ladder node"
    }
    return $node
}

proc drawn_caps {map cap kit} {
    set result {}
    foreach capacitor [dict get $map capacitors] {
        set value [expr {[dict get $capacitor units] * [::bbs::dac::mim_capacitance 20 20 $cap $kit]}]
        set side [dict get $capacitor fraction_um]
        if {$side > 0} {
            set value [expr {$value + [::bbs::dac::mim_capacitance $side $side $cap $kit]}]
        }
        set a [node_of [dict get $capacitor top]]
        set b [node_of [dict get $capacitor bottom]]
        lappend result [list $a $b [expr {$a == $b ? $value : $value / 4.0}]]
    }
    return $result
}

# Output of the ladder at one frequency with every OTA given by the same admittances
proc ladder_gain {map caps load f y} {
    set size 7
    set w [expr {2.0 * $::bbs::study::pi * $f}]
    set yre [lrepeat [expr {$size * $size}] 0.0]
    set yim $yre
    set jre [lrepeat $size 0.0]
    set jim $jre
    lappend caps [list $size $size [expr {$load / 2.0}]]
    foreach capacitor $caps {
        lassign $capacitor a b value
        set susceptance [expr {$w * $value}]
        set entries [list $a $a $susceptance]
        if {$a != $b && $b != 0} {
            lappend entries $b $b $susceptance $a $b [expr {-$susceptance}] $b $a [expr {-$susceptance}]
        }
        foreach {i j value} $entries {
            set index [expr {($i - 1) * $size + $j - 1}]
            lset yim $index [expr {[lindex $yim $index] + $value}]
        }
    }
    foreach ota [dict get $map otas] {
        lassign $ota name a b sign
        set entries [list $b $b [dict get $y y22]]
        if {$a == 0} {
            lassign [cscale [dict get $y y21] [expr {-$sign}]] tr ti
            lset jre [expr {$b - 1}] [expr {[lindex $jre $b-1] + $tr}]
            lset jim [expr {$b - 1}] [expr {[lindex $jim $b-1] + $ti}]
        } else {
            lappend entries $a $a [dict get $y y11] $a $b [cscale [dict get $y y12] $sign] \
                $b $a [cscale [dict get $y y21] $sign]
        }
        foreach {i j value} $entries {
            set index [expr {($i - 1) * $size + $j - 1}]
            lset yre $index [expr {[lindex $yre $index] + [lindex $value 0]}]
            lset yim $index [expr {[lindex $yim $index] + [lindex $value 1]}]
        }
    }
    lassign [::bbs::ladder::solve $size $yre $yim $jre $jim] vre vim
    list [lindex $vre end] [lindex $vim end]
}

# Admittances of the study's OTA model, in siemens, with the capacitance the map took off put back
proc study_ota {setup corner code f map scale} {
    set g0 [expr {[lindex [dict get $setup gm $corner] $code] / [dict get $setup gm_ref]}]
    set gm [expr {$g0 * [dict get $setup gm_ref]}]
    set model [::bbs::study::ota_model $setup $corner [lindex [dict get $setup current $corner] $code] $f]
    set w [expr {2.0 * $::bbs::study::pi * $f}]
    set cout [expr {[dict get $map cout_ff] * 1e-15 * $scale}]
    set cin [expr {[dict get $map cin_ff] * 1e-15 * $scale}]
    dict create y21 [cscale [dict get $model gm] [expr {-$gm}]] \
        y22 [cadd [cscale [dict get $model yout] $gm] [list 0.0 [expr {$w * $cout}]]] \
        y11 [list 0.0 [expr {$w * $cin}]] y12 {0.0 0.0}
}

# Every step of the chain at one frequency: {step admittances capacitors load}
proc chain {setup corner code f map kit extracted schematic} {
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set name [dict get $corner name]
    set scale [dict get $setup cap $name]
    set load $::bbs::map::load_f
    set nominal [lmap piece [drawn_caps $map nom $kit] {lreplace $piece 2 2 [expr {[lindex $piece 2] * $scale}]}]
    set pieces [drawn_caps $map $cap $kit]
    set steps {}

    # Replay the study, then put the MIM factor on the MIM pieces alone
    set y [study_ota $setup $name $code $f $map $scale]
    lappend steps replay $y $nominal [expr {$load * $scale}]
    set y [study_ota $setup $name $code $f $map 1.0]
    lappend steps capacitors $y $pieces $load

    # Step the model to the extracted OTA's own figures
    set model_y21 [dict get $y y21]
    dict set y y21 [polar [cabs [dict get $extracted y21]] [carg $model_y21]]
    lappend steps gm_magnitude $y $pieces $load
    dict set y y21 [dict get $extracted y21]
    lappend steps gm_phase $y $pieces $load
    dict set y y22 [dict get $extracted y22]
    lappend steps yout $y $pieces $load
    dict set y y11 [list [lindex [dict get $y y11] 0] [lindex [dict get $extracted y11] 1]]
    lappend steps input_c $y $pieces $load
    dict set y y11 [dict get $extracted y11]
    lappend steps input_g $y $pieces $load
    dict set y y12 [dict get $extracted y12]
    lappend steps reverse $y $pieces $load

    # Step the extracted OTA to the schematic one of the bench
    dict set y y22 [list [lindex [dict get $y y22] 0] [lindex [dict get $schematic y22] 1]]
    lappend steps sch_cout $y $pieces $load
    dict set y y11 [list [lindex [dict get $y y11] 0] [lindex [dict get $schematic y11] 1]]
    lappend steps sch_cin $y $pieces $load
    dict set y y21 [polar [cabs [dict get $y y21]] [carg [dict get $schematic y21]]]
    lappend steps sch_phase $y $pieces $load
    dict set y y22 [dict get $schematic y22]
    lappend steps sch_gout $y $pieces $load
    dict set y y11 [dict get $schematic y11]
    lappend steps sch_gin $y $pieces $load
    dict set y y21 [dict get $schematic y21]
    lappend steps sch_gm $y $pieces $load
    dict set y y12 [dict get $schematic y12]
    lappend steps sch_reverse $y $pieces $load
    return $steps
}

# Rows of one curve: cal figure against code 31, attenuation at 615 kHz and 900 kHz, and the first notch (kHz)
proc rows {gains top} {
    global figure_hz
    lassign [lmap f $figure_hz {db [dict get $gains [expr {double($f)}]]}] g10 g615 g640 g900
    dict create cal [expr {[db [dict get $top [expr {double(640e3)}]]] - $g640}] a615 [expr {$g10 - $g615}] \
        a900 [expr {$g10 - $g900}] notch [notch $gains]
}

# First notch: the least |H| in the notch band
proc notch {gains} {
    global notch_band
    lassign $notch_band low high
    set band {}
    dict for {f gain} $gains {
        if {$f >= $low - 1 && $f <= $high + 1} {
            lappend band $f [expr {[cabs $gain] ** 2}]
        }
    }
    set band [lsort -real -stride 2 -index 0 $band]
    set best 1
    for {set index 3} {$index < [llength $band] - 2} {incr index 2} {
        if {[lindex $band $index] < [lindex $band $best]} {
            set best $index
        }
    }
    if {$best < 3 || $best >= [llength $band] - 2} {
        return nan
    }

    # Fit a parabola through |H|^2 at the least point and its neighbours
    lassign [lrange $band $best-3 $best+3] f0 y0 f1 y1 f2 y2
    set offset [expr {0.5 * ($y0 - $y2) / ($y0 - 2.0 * $y1 + $y2)}]
    expr {($f1 + $offset * ($f2 - $f1)) / 1e3}
}

# Decompose one corner at its calibrated code
proc decompose {setup corner code map kit} {
    global root folder last_code causes
    set name [dict get $corner name]
    set curves [dict create]
    foreach each [list $code $last_code] {
        set extracted [read_run [file join $root $folder sweep ${name}_${each}_extracted]]
        set schematic [read_run [file join $root $folder sweep ${name}_${each}_schematic]]
        dict for {f point} $schematic {
            dict set curves $each study $f [::bbs::study::response $setup $name $each $f]
            foreach {step y caps load} [chain $setup $corner $each $f $map $kit [dict get $extracted $f] $point] {
                dict set curves $each $step $f [ladder_gain $map $caps $load $f $y]
                if {$step eq "reverse"} {
                    dict set curves $each spice_extracted $f [dict get $extracted $f gain]
                }
            }
            dict set curves $each spice $f [dict get $point gain]
        }
    }

    # Print every step and its change from the one before
    set top [dict get $curves $last_code]
    say [format "%s code %d: rows at each step, change from the step before in brackets" $name $code]
    say [format "%-16s %18s %18s %18s %19s" step cal_atten_db atten_615_db atten_900_db notch_1_khz]
    set previous ""
    set shares [dict create]
    set all [dict create]
    dict for {step gains} [dict get $curves $code] {
        set figures [rows $gains [dict get $top $step]]
        set line [format %-16s $step]
        foreach key {cal a615 a900 notch} {
            set change [expr {$previous eq "" ? "" : [format (%+.3f) [expr {[dict get $figures $key] - [dict get $previous $key]}]]}]
            append line [format " %8.3f %9s" [dict get $figures $key] $change]
            if {$previous ne "" && $step ne "spice_extracted"} {
                dict set shares $step $key [expr {[dict get $figures $key] - [dict get $previous $key]}]
            }
        }
        say $line
        dict set all $step $figures
        if {$step ni {spice_extracted spice}} {
            set previous $figures
        }
    }

    # Sum the steps of each cause
    say [format "%s code %d: causes of the bench row less the study's" $name $code]
    say [format "%-86s %8s %8s %8s %8s" cause cal 615 900 notch]
    set lines {}
    foreach {letter text members} $causes {
        set sums {cal 0.0 a615 0.0 a900 0.0 notch 0.0}
        foreach member $members {
            foreach key {cal a615 a900 notch} {
                dict set sums $key [expr {[dict get $sums $key] + [dict get $shares $member $key]}]
            }
        }
        say [format "%-86s %+8.3f %+8.3f %+8.3f %+8.2f" "$letter $text" {*}[dict values $sums]]
        lappend lines [list $name $code $letter {*}[lmap value [dict values $sums] {format %.4f $value}]]
    }
    foreach {label step} {study study "ladder with the extracted OTA" spice_extracted "tune bench" spice} {
        say [format "%-86s %8.3f %8.3f %8.3f %8.2f" $label {*}[dict values [dict get $all $step]]]
        lappend lines [list $name $code $label {*}[lmap value [dict values [dict get $all $step]] {format %.4f $value}]]
    }
    return $lines
}

# Find each corner's calibrated code in the study
set setup [::bbs::study::setup $root]
set setup [::bbs::study::with_prototype $setup [::bbs::prototype::read_spec [file join $root spec prototype.tsv]]]
set corners [dict get $setup corners]
set codes [dict create]
foreach corner $corners {
    dict set codes [dict get $corner name] [dict get [::bbs::study::calibrate $setup [dict get $corner name]] code]
}
say "calibrated codes of the study: $codes"

# Run the decks, or take the runs already made
if {!$collect} {
    file delete -force [file join $root $folder]
    signoff_runs [dict keys $codes]
    set decks {}
    foreach ota {schematic extracted} {
        dict for {name code} $codes {
            foreach each [list $code $last_code] {
                lappend decks [write_deck $name $each $ota]
            }
        }
    }
    run_decks $decks $cores
}

# Decompose every corner and keep the causes
set map [::bbs::map::read [file join $root build map ladder.tsv]]
set kit [::bbs::dac::mim_kit]
set out [file join $root $folder causes.tsv]
set fh [open $out w]
puts $fh [join {corner code cause cal_db atten_615_db atten_900_db notch_khz} \t]
foreach corner $corners {
    foreach line [decompose $setup $corner [dict get $codes [dict get $corner name]] $map $kit] {
        puts $fh [join $line \t]
    }
    say ""
}
close $fh
say "wrote [relative $out]"

# gm-C map of the ladder

package require Tcl 8.6
package provide bbs::map 1.0

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval ::bbs::map {
    # Unit capacitor side, least side of the fractional unit and its grid (um)
    variable unit_um 20.0
    variable least_um 2.0
    variable grid_um 0.01

    # Output load of the benches on each side (F)
    variable load_f 1e-12

    # MIM from each node side to vss for every OTA output on the node (F)
    # Each OTA's common-mode loop has its dominant pole on its outputs and needs this much grounded
    # capacitance per side. The node capacitors are drawn across their nodes and carry no common mode.
    variable ground_f 1.25e-12

    # Capacitor fields of the map file, in order
    variable fields {name element top bottom target_pf units fraction_um drawn_pf}
}

# Net of a ladder node on one side; node 0 is the filter input and the last node its output
proc ::bbs::map::net {node side last} {
    if {$node == 0} {
        return in$side
    }
    if {$node == $last} {
        return out$side
    }
    return n$node$side
}

# MIM capacitance (F) of one square of side s (um) at tt
proc ::bbs::map::square {side kit} {
    ::bbs::dac::mim_capacitance $side $side nom $kit
}

# Whole units and at most one smaller square of the same shape for a capacitance (F)
# Returns {units fraction_um drawn_f}; a fraction under the least side is dropped or drawn at it, whichever is nearer.
proc ::bbs::map::realise {target kit} {
    variable unit_um
    variable least_um
    variable grid_um
    if {![string is double -strict $target] || $target <= 0} {
        error "capacitance '$target' is not positive, so it cannot be drawn"
    }
    set unit [square $unit_um $kit]
    set units [expr {int(floor($target / $unit))}]
    set rest [expr {$target - $units * $unit}]

    # Solve ca (s + dw)^2 = rest for the side and put it on the grid
    set ca [dict get $kit nom ca]
    set dw [dict get $kit nom dw]
    set side [expr {sqrt($rest / $ca) - $dw}]
    set side [expr {round($side / $grid_um) * $grid_um}]
    if {$side >= $unit_um} {
        incr units
        set side 0.0
    } elseif {$side < $least_um} {
        set least [square $least_um $kit]
        set side [expr {$rest > $least / 2.0 ? $least_um : 0.0}]
    }
    set drawn [expr {$units * $unit + ($side > 0 ? [square $side $kit] : 0.0)}]
    list $units [format %.2f $side] $drawn
}

# Instances and capacitors of the ladder in the study's setup
proc ::bbs::map::build {setup {kit ""}} {
    variable load_f
    variable ground_f
    if {$kit eq ""} {
        set kit [::bbs::dac::mim_kit]
    }
    set circuit [dict get $setup circuit]
    set last [dict get $circuit nodes]
    set gm [dict get $setup gm_ref]
    set unit_f [::bbs::study::unit_capacitance $setup]

    # Take the OTA's capacitances at tt and the nominal bias, as the study's model does
    set cin [expr {[::bbs::study::measured_corner $setup tt cin_ff] * 1e-15}]
    set low [::bbs::study::measured $setup tt low cout_ff]
    set high [::bbs::study::measured $setup tt high cout_ff]
    set position [expr {log(1.0 / $::bbs::study::bench_low) / log($::bbs::study::bench_high / $::bbs::study::bench_low)}]
    set cout [expr {($low + $position * ($high - $low)) * 1e-15}]

    # Expand the OTAs into units and count the inputs and outputs on each node
    set otas {}
    set parasitic [dict create]
    set grounded [dict create]
    for {set node 1} {$node <= $last} {incr node} {
        dict set parasitic $node [expr {$node == $last ? $load_f / 2.0 : 0.0}]
        dict set grounded $node 0.0
    }
    foreach ota [dict get $circuit otas] {
        lassign $ota name input output sign units
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend otas [list [expr {$units > 1 ? "$name$unit" : $name}] $input $output $sign]
            dict set parasitic $output [expr {[dict get $parasitic $output] + $cout}]
            dict set grounded $output [expr {[dict get $grounded $output] + $ground_f}]
            if {$input != 0} {
                dict set parasitic $input [expr {[dict get $parasitic $input] + $cin}]
            }
        }
    }

    # Draw node capacitors as two halves with opposite bottom plates, bridges at twice the value on each side
    # The grounded capacitors count half their value across the node, which the halves give up.
    set capacitors {}
    foreach capacitor [dict get $circuit capacitors] {
        lassign $capacitor element from to value
        set target [expr {$value * $unit_f}]
        if {$from == $to} {
            set taken [expr {[dict get $parasitic $from] + [dict get $grounded $from] / 2.0}]
            set each [expr {($target - $taken) / 2.0}]
            if {$each <= 0} {
                error [format "node %d: %.3f pF of OTA, load and grounded capacitance exceeds %s (%.3f pF)" $from \
                    [expr {$taken * 1e12}] $element [expr {$target * 1e12}]]
            }
            set pieces [list p [net $from p $last] [net $from n $last] n [net $from n $last] [net $from p $last]]
        } else {
            set each [expr {2.0 * $target}]
            set pieces [list p [net $from p $last] [net $to p $last] n [net $from n $last] [net $to n $last]]
        }
        foreach {side top bottom} $pieces {
            lassign [realise $each $kit] units fraction drawn
            lappend capacitors [dict create name $element$side element $element top $top bottom $bottom \
                target_pf [expr {$each * 1e12}] units $units fraction_um $fraction drawn_pf [expr {$drawn * 1e12}]]
        }
    }

    # Draw each node side's grounded capacitor, top plate on the node
    for {set node 1} {$node <= $last} {incr node} {
        set each [dict get $grounded $node]
        if {$each <= 0} {
            continue
        }
        foreach side {p n} {
            lassign [realise $each $kit] units fraction drawn
            lappend capacitors [dict create name G$node$side element G$node top [net $node $side $last] bottom vss \
                target_pf [expr {$each * 1e12}] units $units fraction_um $fraction drawn_pf [expr {$drawn * 1e12}]]
        }
    }
    dict create gm_us [expr {$gm * 1e6}] c_u_pf [expr {$unit_f * 1e12}] f_unit_khz [expr {[dict get $setup f_unit] / 1e3}] \
        cin_ff [expr {$cin * 1e15}] cout_ff [expr {$cout * 1e15}] load_pf [expr {$load_f * 1e12}] \
        ground_pf [expr {$ground_f * 1e12}] unit_um $::bbs::map::unit_um unit_pf [expr {[square $::bbs::map::unit_um $kit] * 1e12}] \
        nodes $last parasitic_pf [dict map {node value} $parasitic {expr {$value * 1e12}}] \
        grounded_pf [dict map {node value} $grounded {expr {$value * 1e12}}] otas $otas capacitors $capacitors
}

# Largest relative error of a drawn capacitor against its target
proc ::bbs::map::ratio_error {map} {
    set worst 0.0
    foreach capacitor [dict get $map capacitors] {
        set error [expr {[dict get $capacitor drawn_pf] / [dict get $capacitor target_pf] - 1.0}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Write the map file that bbs netlist reads
proc ::bbs::map::write {path map generator} {
    variable fields
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh "# gm-C map of the channel filter, written by $generator"
    puts $fh "# Capacitors in pF: target per drawn capacitor after the OTA and load capacitance, whole units of the unit side and one square fraction"
    foreach key {gm_us c_u_pf f_unit_khz cin_ff cout_ff load_pf ground_pf unit_um unit_pf nodes} {
        puts $fh [format "%s\t%.6g" $key [dict get $map $key]]
    }
    dict for {node value} [dict get $map parasitic_pf] {
        puts $fh [format "parasitic\t%d\t%.6f" $node $value]
    }
    dict for {node value} [dict get $map grounded_pf] {
        puts $fh [format "grounded\t%d\t%.6f" $node $value]
    }
    foreach ota [dict get $map otas] {
        puts $fh "ota\t[join $ota \t]"
    }
    foreach capacitor [dict get $map capacitors] {
        set row {}
        foreach field $fields {
            set value [dict get $capacitor $field]
            lappend row [expr {[string match *_pf $field] ? [format %.6f $value] : $value}]
        }
        puts $fh "cap\t[join $row \t]"
    }
    close $fh
}

# Read a map file back, refusing any line it cannot place
proc ::bbs::map::read {path} {
    variable fields
    set map [dict create otas {} capacitors {} parasitic_pf {} grounded_pf {}]
    set keys {gm_us c_u_pf f_unit_khz cin_ff cout_ff load_pf ground_pf unit_um unit_pf nodes}
    foreach {lineno line} [::bbs::files::lines $path "gm-C map"] {
        set row [split $line \t]
        set kind [lindex $row 0]
        if {$kind in $keys && [llength $row] == 2 && [string is double -strict [lindex $row 1]]} {
            dict set map $kind [lindex $row 1]
        } elseif {$kind eq "parasitic" && [llength $row] == 3 && [string is entier -strict [lindex $row 1]] \
                && [string is double -strict [lindex $row 2]]} {
            dict set map parasitic_pf [lindex $row 1] [lindex $row 2]
        } elseif {$kind eq "grounded" && [llength $row] == 3 && [string is entier -strict [lindex $row 1]] \
                && [string is double -strict [lindex $row 2]] && [lindex $row 2] >= 0} {
            dict set map grounded_pf [lindex $row 1] [lindex $row 2]
        } elseif {$kind eq "ota" && [llength $row] == 5 && [regexp {^[a-z0-9]+$} [lindex $row 1]] \
                && [string is entier -strict [lindex $row 2]] && [string is entier -strict [lindex $row 3]] \
                && [lindex $row 4] in {1 -1}} {
            dict lappend map otas [lrange $row 1 end]
        } elseif {$kind eq "cap" && [llength $row] == [llength $fields] + 1} {
            set capacitor [dict create]
            foreach field $fields value [lrange $row 1 end] {
                if {$field in {target_pf fraction_um drawn_pf} && (![string is double -strict $value] || $value < 0)} {
                    error "gm-C map $path:$lineno: $field '$value' is not a number of at least 0"
                }
                if {$field eq "units" && (![string is entier -strict $value] || $value < 0)} {
                    error "gm-C map $path:$lineno: units '$value' is not a whole number"
                }
                dict set capacitor $field $value
            }
            dict lappend map capacitors $capacitor
        } else {
            error "gm-C map $path:$lineno: cannot read '$line'"
        }
    }
    foreach key $keys {
        if {![dict exists $map $key]} {
            error "gm-C map $path: $key is missing"
        }
    }
    if {![llength [dict get $map otas]] || ![llength [dict get $map capacitors]]} {
        error "gm-C map $path: no OTA or no capacitor"
    }
    return $map
}

# Print the instance list and every capacitor with its units
proc ::bbs::map::report {map} {
    set last [dict get $map nodes]
    puts [format "gm_u %.3f uS, C_u %.4f pF, frequency unit %.3f kHz" [dict get $map gm_us] [dict get $map c_u_pf] \
        [dict get $map f_unit_khz]]
    puts [format "OTA input %.1f fF and output %.1f fF at tt and the nominal bias, load %.1f pF on each side" \
        [dict get $map cin_ff] [dict get $map cout_ff] [dict get $map load_pf]]
    puts [format "grounded MIM %.2f pF on each side for every OTA output on a node" [dict get $map ground_pf]]
    puts [format "unit %g um x %g um = %.4f pF" [dict get $map unit_um] [dict get $map unit_um] [dict get $map unit_pf]]
    puts "OTA units: [llength [dict get $map otas]]"
    puts [format "  %-6s %-8s %-8s %-8s %-8s" ota inp inn outp outn]
    foreach ota [dict get $map otas] {
        lassign [pins $ota $last] inp inn outp outn
        puts [format "  %-6s %-8s %-8s %-8s %-8s" [lindex $ota 0] $inp $inn $outp $outn]
    }
    puts "OTA and load capacitance taken off each node (differential pF):"
    dict for {node value} [dict get $map parasitic_pf] {
        puts [format "  node %d  %.4f" $node $value]
    }
    puts "Grounded capacitance on each side of each node (pF):"
    dict for {node value} [dict get $map grounded_pf] {
        puts [format "  node %d  %.4f" $node $value]
    }
    puts [format "  %-5s %-6s %-6s %10s %6s %9s %10s %10s" capacitor top bottom target_pf units fraction drawn_pf error_ppm]
    set total 0.0
    set count 0
    foreach capacitor [dict get $map capacitors] {
        dict with capacitor {}
        set error [expr {1e6 * ($drawn_pf / $target_pf - 1.0)}]
        set total [expr {$total + $drawn_pf}]
        incr count $units
        puts [format "  %-9s %-6s %-6s %10.4f %6d %7.2f um %10.4f %+10.1f" $name $top $bottom $target_pf $units \
            $fraction_um $drawn_pf $error]
    }
    puts [format "drawn MIM %.2f pF in %d whole units; largest ratio error %+.1f ppm" $total $count \
        [expr {1e6 * [ratio_error $map]}]]
}

# Nets on an OTA unit's inp, inn, outp and outn; a negative unit crosses its outputs
proc ::bbs::map::pins {ota last} {
    lassign $ota name input output sign
    set outp [net $output p $last]
    set outn [net $output n $last]
    if {$sign < 0} {
        lassign [list $outn $outp] outp outn
    }
    list [net $input p $last] [net $input n $last] $outp $outn
}

proc ::bbs::map::usage {} {
    return "usage: bbs map \[--spec FILE\] \[--out FILE\]"
}

# Command line: map the prototype and write the map file
proc ::bbs::map::main {root arguments} {
    set spec [file join $root spec prototype.tsv]
    set out [file join $root build map ladder.tsv]
    foreach {option value} $arguments {
        if {$value eq ""} {
            error "$option needs a value. [usage]"
        }
        switch -- $option {
            --spec {set spec $value}
            --out {set out $value}
            default {error "unknown argument '$option'. [usage]"}
        }
    }
    set setup [::bbs::study::setup $root]
    set setup [::bbs::study::with_prototype $setup [::bbs::prototype::read_spec $spec]]
    set map [build $setup]
    report $map
    set source [file join [file tail [file dirname $spec]] [file tail $spec]]
    write $out $map "tclsh bin/bbs map from $source, spec/ota_measured.tsv and the tt tables"
    set shown [file normalize $out]
    set base "[file normalize $root]/"
    if {[string first $base $shown] == 0} {
        set shown [string range $shown [string length $base] end]
    }
    puts "bbs map: wrote $shown"
}

# Lines of one subcircuit of a netlist, from its .subckt line to its .ends
proc ::bbs::map::subcircuit {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} {
                return [join $lines \n]
            }
        }
    }
    error "netlist has no complete subcircuit '$name'"
}

# ngspice deck of the mapped ladder with ideal transconductors beside the passive LC ladder
# The ideal OTA puts back the input and output capacitance the map took off, and holds its outputs' common mode
# at vcm with no differential effect, because the capacitors alone leave every node's DC level undefined.
# zeros are the prototype's notches (normalised); each is swept finely over plus and minus its window.
proc ::bbs::map::ideal_deck {ladder map elements zeros kit_lib low high points window} {
    set gm [expr {[dict get $map gm_us] * 1e-6}]
    set unit [expr {[dict get $map c_u_pf] * 1e-12}]
    set r0 [expr {1.0 / $gm}]
    set edge [expr {[dict get $map f_unit_khz] * 1e3}]
    set load [expr {[dict get $map load_pf] * 1e-12}]

    set lines [list "* mapped ladder with ideal transconductors against the passive ladder" \
        ".lib $kit_lib tt" "" $ladder ""]
    lappend lines ".subckt ota vdd vss inp inn outp outn vcm ibias vrefn vrefp" \
        [format "gm outn outp inp inn %.6e" $gm] \
        [format "cin inp inn %.6e" [expr {[dict get $map cin_ff] * 1e-15}]] \
        [format "cout outp outn %.6e" [expr {[dict get $map cout_ff] * 1e-15}]] \
        "emid mid vss poly(2) outp vss outn vss 0 0.5 0.5" \
        "gcmp outp vss mid vcm 1e-3" "gcmn outn vss mid vcm 1e-3" \
        "rbias ibias vss 1e6" "rrefn vrefn vss 1e6" "rrefp vrefp vss 1e6" ".ends" ""

    # Drive the mapped ladder differentially at vcm, with the bench load on each side
    set pins {vdd vss inp inn outp outn vcm vrefn vrefp}
    set ports [lindex [regexp -inline -nocase {^\.subckt\s+ladder\s+([^\n]*(?:\n\+[^\n]*)*)} $ladder] 1]
    set ports [string map {"\n+" " "} $ports]
    set call "xladder"
    foreach port $ports {
        lappend call [expr {$port in $pins ? $port : "vss"}]
    }
    lappend call ladder
    lappend lines "vdd vdd 0 1.2" "vss vss 0 0" "vcm vcm 0 0.6" \
        "vinp inp vcm dc 0 ac 0.5" "vinn inn vcm dc 0 ac -0.5" [join $call] \
        [format "cloadp outp 0 %.6e" $load] [format "cloadn outn 0 %.6e" $load] ""

    # Passive ladder at the same scale: R0 = 1/gm_u, C_u for capacitors and R0^2 C_u for inductors
    lappend lines "vs s 0 dc 0 ac 1" [format "rs s p1 %.6e" $r0]
    foreach node {1 3 5 7} {
        lappend lines [format "c%d p%d 0 %.9e" $node $node [expr {[dict get $elements C$node] * $unit}]]
    }
    foreach arm {2 4 6} {
        set left p[expr {$arm - 1}]
        set right p[expr {$arm + 1}]
        lappend lines [format "l%d %s %s %.9e" $arm $left $right [expr {[dict get $elements L$arm] * $unit * $r0 * $r0}]] \
            [format "c%d %s %s %.9e" $arm $left $right [expr {[dict get $elements C$arm] * $unit}]]
    }
    lappend lines [format "rl p7 0 %.6e" $r0] ""

    # Print both gains in dB over the band and around each notch, the passive one doubled for its terminations
    set print [list "let mapped = db(v(outp) - v(outn))" "let passive = db(2 * v(p7))" "let count = length(frequency)" \
        "let i = 0" "while i < count" "let f = real(frequency\[i\])" "let a = mapped\[i\]" "let b = passive\[i\]" \
        "echo TAG \$&f \$&a \$&b" "let i = i + 1" "end"]
    lappend lines .control "ac dec $points [format %.6e [expr {$low * $edge}]] [format %.6e [expr {$high * $edge}]]"
    lappend lines {*}[string map {TAG point} $print]
    set index 0
    foreach zero $zeros {
        incr index
        lappend lines [format "ac lin 201 %.6e %.6e" [expr {$zero * (1.0 - $window) * $edge}] [expr {$zero * (1.0 + $window) * $edge}]]
        lappend lines {*}[string map [list TAG "notch $index"] $print]
    }
    lappend lines .endc .end
    join $lines \n
}

# Read the ideal run's points and notch sweeps
# Returns a dict: points {f mapped passive ...} in band order and notches {index {f mapped passive ...}}.
proc ::bbs::map::read_run {output} {
    set points {}
    set notches [dict create]
    foreach line [split $output \n] {
        set fields [split [string trim $line]]
        switch -- [lindex $fields 0] {
            point {
                set values [lrange $fields 1 end]
                set key ""
            }
            notch {
                set key [lindex $fields 1]
                set values [lrange $fields 2 end]
                if {![string is entier -strict $key]} {
                    error "ideal ladder run: cannot read '$line'"
                }
            }
            default {
                continue
            }
        }
        if {[llength $values] != 3} {
            error "ideal ladder run: cannot read '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "ideal ladder run: '$value' is not a number in '$line'"
            }
        }
        if {$key eq ""} {
            lappend points {*}$values
        } else {
            dict lappend notches $key {*}$values
        }
    }
    if {![llength $points]} {
        error "ideal ladder run: no point printed"
    }
    dict create points $points notches $notches
}

# Compare the two responses: the gap in dB where the passive loss is at most floor_db, the least mapped loss
# beyond it, and the frequency of each notch's minimum in both
# Returns a dict: count, low_hz, high_hz, band_db, band_hz, stop_count, stop_db, stop_hz, gap_db, gap_hz, notches
# {index {mapped_hz passive_hz shift edge}}, where edge is 1 when a minimum lies at an end of its sweep.
proc ::bbs::map::compare {output {floor_db 65.0}} {
    set run [read_run $output]
    set points [dict get $run points]
    set result [dict create count [expr {[llength $points] / 3}] low_hz [lindex $points 0] high_hz [lindex $points end-2] \
        band_db -1.0 band_hz "" stop_count 0 stop_db "" stop_hz "" gap_db -1.0 gap_hz ""]
    foreach {f mapped passive} $points {
        set gap [expr {abs($mapped - $passive)}]
        if {$gap > [dict get $result gap_db]} {
            dict set result gap_db $gap
            dict set result gap_hz $f
        }
        if {-$passive <= $floor_db} {
            if {$gap > [dict get $result band_db]} {
                dict set result band_db $gap
                dict set result band_hz $f
            }
        } else {
            dict incr result stop_count
            if {[dict get $result stop_db] eq "" || -$mapped < [dict get $result stop_db]} {
                dict set result stop_db [expr {-$mapped}]
                dict set result stop_hz $f
            }
        }
    }

    # Find each notch's minimum in both responses
    dict set result notches {}
    dict for {index values} [dict get $run notches] {
        set last [expr {[llength $values] / 3 - 1}]
        foreach column {1 2} name {mapped passive} {
            set best 0
            for {set i 1} {$i <= $last} {incr i} {
                if {[lindex $values [expr {3 * $i + $column}]] < [lindex $values [expr {3 * $best + $column}]]} {
                    set best $i
                }
            }
            set $name [lindex $values [expr {3 * $best}]]
            set at_$name $best
        }
        set edge [expr {$at_mapped in [list 0 $last] || $at_passive in [list 0 $last]}]
        dict set result notches $index [list $mapped $passive [expr {double($mapped) / $passive - 1.0}] $edge]
    }
    return $result
}

# Verdict on a compared run: fail when it leaves part of the band out, a gap in the band exceeds the tolerance (dB),
# the mapped stopband comes above the floor, a notch is missing or a notch moves by more than its tolerance (relative)
proc ::bbs::map::verdict {result low_hz high_hz tolerance floor_db notches notch_tolerance} {
    if {[dict get $result low_hz] > $low_hz * 1.001 || [dict get $result high_hz] < $high_hz * 0.999} {
        return [format "FAIL: the run covers %.0f Hz to %.0f Hz, not %.0f Hz to %.0f Hz" [dict get $result low_hz] \
            [dict get $result high_hz] $low_hz $high_hz]
    }
    if {[dict get $result band_db] > $tolerance} {
        return [format "FAIL: %.5f dB apart at %.0f Hz, over %g dB" [dict get $result band_db] [dict get $result band_hz] $tolerance]
    }
    if {[dict get $result stop_count] && [dict get $result stop_db] <= $floor_db} {
        return [format "FAIL: the mapped ladder has %.2f dB of loss at %.0f Hz, where the passive one has more than %g dB" \
            [dict get $result stop_db] [dict get $result stop_hz] $floor_db]
    }
    if {[dict size [dict get $result notches]] != $notches} {
        return "FAIL: [dict size [dict get $result notches]] notch sweeps printed, $notches expected"
    }
    dict for {index notch} [dict get $result notches] {
        lassign $notch mapped passive shift edge
        if {$edge} {
            return [format "FAIL: notch %d has its minimum at an end of its sweep (%.0f Hz mapped, %.0f Hz passive)" $index $mapped $passive]
        }
        if {abs($shift) > $notch_tolerance} {
            return [format "FAIL: notch %d at %.0f Hz against %.0f Hz, %+.3f%% over %g%%" $index $mapped $passive \
                [expr {100 * $shift}] [expr {100 * $notch_tolerance}]]
        }
    }
    return pass
}

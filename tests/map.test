# gm-C map and ladder schematic tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib map.tcl]
source [file join $root lib devtable.tcl]
source [file join $root lib schematic.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory map_scratch]
set kit [bbs::dac::mim_kit]
set env(OMP_NUM_THREADS) 1

set setup [bbs::study::setup $root]
set setup [bbs::study::with_prototype $setup [bbs::prototype::read_spec [file join $root spec prototype.tsv]]]
set map [bbs::map::build $setup $kit]
set elements [dict get $setup design elements]

proc capacitor {map name} {
    foreach capacitor [dict get $map capacitors] {
        if {[dict get $capacitor name] eq $name} {
            return $capacitor
        }
    }
    error "no capacitor $name"
}

proc square_ff {side} {
    expr {2.0 * ($side + 0.15) ** 2}
}

# Units and fractions, against the kit's formula 2 fF/um2 (w + 0.15)(l + 0.15) at tt
test map-realise-hand {two units and a 10 um square take 2 x 812.045 fF + 206.045 fF} -body {
    lassign [bbs::map::realise [expr {(2 * [square_ff 20] + [square_ff 10]) * 1e-15}] $kit] units side drawn
    list $units $side [format %.3f [expr {$drawn * 1e15}]]
} -result {2 10.00 1830.135}

test map-realise-whole {a target one grid step short of a whole unit is drawn as that unit} -body {
    lassign [bbs::map::realise [expr {[square_ff 19.996] * 1e-15}] $kit] units side
    list $units $side
} -result {1 0.00}

test map-realise-least-below {a rest under half the 2 um square is dropped} -body {
    set rest [expr {0.49 * [square_ff 2]}]
    lassign [bbs::map::realise [expr {(3 * [square_ff 20] + $rest) * 1e-15}] $kit] units side
    list $units $side
} -result {3 0.00}

test map-realise-least-above {a rest just over half the 2 um square is drawn at 2 um} -body {
    set rest [expr {0.51 * [square_ff 2]}]
    lassign [bbs::map::realise [expr {(3 * [square_ff 20] + $rest) * 1e-15}] $kit] units side
    list $units $side
} -result {3 2.00}

test map-realise-negative {a node whose OTA capacitance exceeds its capacitor cannot be drawn} -body {
    bbs::map::realise -1e-15 $kit
} -returnCodes error -result {capacitance '-1e-15' is not positive, so it cannot be drawn}

# The map of the chosen prototype, by hand from C_u, the OTA figures and the load
test map-units {sixteen OTA units, the input OTA as two} -body {
    lmap ota [dict get $map otas] {lindex $ota 0}
} -result {gin1 gin2 grs g2a g2b g2c g2d g4a g4b g4c g4d g6a g6b g6c g6d grl}

test map-node1-parasitic {node 1 loses four OTA outputs and two OTA inputs} -body {
    set expected [expr {(4 * [dict get $map cout_ff] + 2 * [dict get $map cin_ff]) / 1000.0}]
    expr {abs([dict get $map parasitic_pf 1] - $expected) < 1e-9}
} -result 1

test map-node7-load {the output node also loses half of the 1 pF load on each side} -body {
    set expected [expr {(2 * [dict get $map cout_ff] + 2 * [dict get $map cin_ff]) / 1000.0 + 0.5}]
    expr {abs([dict get $map parasitic_pf 7] - $expected) < 1e-9}
} -result 1

test map-shunt-halves {the halves of C3, the node's OTA capacitance and half its grounded capacitance add up to C3 C_u} -body {
    set half [dict get [capacitor $map C3p] target_pf]
    set total [expr {2 * $half + [dict get $map parasitic_pf 3] + [dict get $map grounded_pf 3] / 2.0}]
    expr {abs($total - [dict get $elements C3] * [dict get $map c_u_pf]) < 1e-9}
} -result 1

# Grounded capacitance, by hand from 1.25 pF per OTA output on each side
test map-ground-per-output {node 1 with four OTA outputs gets 5 pF on each side, node 2 with two gets 2.5 pF} -body {
    list [dict get $map ground_pf] [format %.4f [dict get $map grounded_pf 1]] [format %.4f [dict get $map grounded_pf 2]] \
        [format %.4f [dict get $map grounded_pf 7]]
} -result {1.25 5.0000 2.5000 2.5000}

test map-ground-plates {each side of a node has its grounded capacitor, top plate on the node and bottom plate on vss} -body {
    set p [capacitor $map G7p]
    set n [capacitor $map G1n]
    list [dict get $p top] [dict get $p bottom] [format %.4f [dict get $p target_pf]] [dict get $n top] [dict get $n bottom] \
        [format %.4f [dict get $n target_pf]]
} -result {outp vss 2.5000 n1n vss 5.0000}

test map-ground-all-outputs {the grounded capacitance over every node is 1.25 pF per side for each of the 16 OTA units} -body {
    set total 0.0
    dict for {node value} [dict get $map grounded_pf] {
        set total [expr {$total + $value}]
    }
    format %.4f $total
} -result 20.0000

test map-bridge-double {each side of C4 is drawn at twice C4 C_u, with nothing taken off} -body {
    set side [dict get [capacitor $map C4n] target_pf]
    expr {abs($side - 2 * [dict get $elements C4] * [dict get $map c_u_pf]) < 1e-9}
} -result 1

test map-halves-opposite {the two halves of a node capacitor have their bottom plates on opposite sides} -body {
    set p [capacitor $map L4p]
    set n [capacitor $map L4n]
    list [dict get $p top] [dict get $p bottom] [dict get $n top] [dict get $n bottom]
} -result {n4p n4n n4n n4p}

test map-ratio-error {every drawn capacitor is within 0.1% of its target} -body {
    expr {abs([bbs::map::ratio_error $map]) < 1e-3}
} -result 1

test map-ratio-error-order {the largest ratio error is picked whichever capacitor comes first} -body {
    set a [dict create capacitors [list {target_pf 1.0 drawn_pf 1.002} {target_pf 1.0 drawn_pf 0.997}]]
    set b [dict create capacitors [list {target_pf 1.0 drawn_pf 0.997} {target_pf 1.0 drawn_pf 1.002}]]
    list [format %.4f [bbs::map::ratio_error $a]] [format %.4f [bbs::map::ratio_error $b]]
} -result {-0.0030 -0.0030}

test map-pins-sign {a negative OTA crosses its outputs, and the load OTA feeds its own node back} -body {
    list [bbs::map::pins {g2b 3 2 -1} 7] [bbs::map::pins {grl 7 7 -1} 7] [bbs::map::pins {gin1 0 1 1} 7]
} -result {{n3p n3n n2n n2p} {outp outn outn outp} {inp inn n1p n1n}}

# Map file
test map-file-roundtrip {a written map reads back with the same instances and units} -body {
    set path [file join $scratch roundtrip.tsv]
    bbs::map::write $path $map test
    set again [bbs::map::read $path]
    list [expr {[dict get $again otas] eq [dict get $map otas]}] \
        [lmap capacitor [dict get $again capacitors] {dict get $capacitor units}] \
        [expr {[lmap c [dict get $map capacitors] {dict get $c units}] eq [lmap c [dict get $again capacitors] {dict get $c units}]}]
} -match glob -result {1 * 1}

# Write the round-trip map with one line changed by a regular expression
proc map_with {pattern replacement} {
    set text [bbs::files::slurp [file join $::scratch roundtrip.tsv] map]
    if {![regsub -line $pattern $text $replacement text]} {
        error "test setup: '$pattern' matches no line of the map"
    }
    set path [file join $::scratch changed[incr ::serial].tsv]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}
set serial 0

test map-file-garbled {an OTA line with a sign of 2 fails} -body {
    bbs::map::read [map_with {^ota\tg4a\t3\t4\t1$} "ota\tg4a\t3\t4\t2"]
} -returnCodes error -match glob -result {gm-C map *: cannot read 'ota	g4a	3	4	2'}

test map-file-units {a capacitor with a fraction of a unit in its unit count fails} -body {
    bbs::map::read [map_with {^(cap\tC4p\t(?:[^\t]+\t){4})[0-9]+\t} "\\111.5\t"]
} -returnCodes error -match glob -result {gm-C map *: units '11.5' is not a whole number}

test map-file-target {a capacitor with a word for its target fails} -body {
    bbs::map::read [map_with {^(cap\tC4p\t(?:[^\t]+\t){3})[^\t]+\t} "\\1x9.5\t"]
} -returnCodes error -match glob -result {gm-C map *: target_pf 'x9.5' is not a number of at least 0}

test map-file-missing-key {a map without C_u fails} -body {
    bbs::map::read [map_with {^c_u_pf\t} "c_u_wrong\t"]
} -returnCodes error -match glob -result {gm-C map *: cannot read 'c_u_wrong*'}

test map-file-ground-roundtrip {the grounded capacitance per output and per node reads back} -body {
    set again [bbs::map::read [file join $scratch roundtrip.tsv]]
    list [dict get $again ground_pf] [format %.4f [dict get $again grounded_pf 1]] [format %.4f [dict get $again grounded_pf 4]]
} -result {1.25 5.0000 2.5000}

test map-file-ground-garbled {a grounded line with a negative capacitance fails} -body {
    bbs::map::read [map_with {^grounded\t3\t.*$} "grounded\t3\t-2.5"]
} -returnCodes error -match glob -result {gm-C map *: cannot read 'grounded	3	-2.5'}

test map-file-ground-missing {a map without the grounded capacitance per output fails} -body {
    bbs::map::read [map_with {^ground_pf\t.*\n} ""]
} -returnCodes error -match glob -result {gm-C map *: ground_pf is missing}

test map-file-missing {a missing map fails} -body {
    bbs::map::read [file join $scratch nothere.tsv]
} -returnCodes error -match glob -result {gm-C map *: cannot read}

# Reading the ideal run
proc notch_lines {index values} {
    set lines {}
    foreach {f a b} $values {
        lappend lines "notch $index $f $a $b"
    }
    join $lines \n
}

test map-compare-pick {the largest gap in the band is found whichever point comes first} -body {
    set a [bbs::map::compare "point 1e3 0.0 0.01\npoint 2e3 -1.0 -1.03\n"]
    set b [bbs::map::compare "point 1e3 -1.0 -1.03\npoint 2e3 0.0 0.01\n"]
    list [format %.3f [dict get $a band_db]] [dict get $a band_hz] [format %.3f [dict get $b band_db]] [dict get $b band_hz]
} -result {0.030 2e3 0.030 1e3}

test map-compare-stopband {beyond 65 dB of passive loss the least mapped loss is taken, and the gap is not judged} -body {
    set a [bbs::map::compare "point 1e3 0.0 0.0\npoint 2e3 -80.0 -90.0\npoint 3e3 -70.0 -70.5\n"]
    set b [bbs::map::compare "point 1e3 0.0 0.0\npoint 3e3 -70.0 -70.5\npoint 2e3 -80.0 -90.0\n"]
    list [dict get $a band_db] [dict get $a stop_count] [dict get $a stop_db] [dict get $a stop_hz] [dict get $b stop_db] [dict get $b stop_hz] \
        [dict get $a gap_db]
} -result {0.0 2 70.0 3e3 70.0 3e3 10.0}

test map-compare-notch {each notch's minimum is found in both responses} -body {
    set result [bbs::map::compare "point 1e3 0 0\n[notch_lines 1 {990 -80 -81 1000 -95 -90 1010 -90 -99 1020 -80 -80}]"]
    lassign [dict get $result notches 1] mapped passive shift edge
    list $mapped $passive [format %.4f $shift] $edge
} -result {1000 1010 -0.0099 0}

test map-compare-notch-edge {a notch whose minimum sits at an end of its sweep is marked} -body {
    set result [bbs::map::compare "point 1e3 0 0\n[notch_lines 1 {990 -99 -81 1000 -95 -90 1010 -90 -99}]"]
    lindex [dict get $result notches 1] 3
} -result 1

test map-compare-garbled {a point with a word for a number fails} -body {
    bbs::map::compare "point 1e3 0.0 0.01\npoint 2e3 nan(x) 0.0\n"
} -returnCodes error -result {ideal ladder run: 'nan(x)' is not a number in 'point 2e3 nan(x) 0.0'}

test map-compare-short {a notch line with a missing number fails} -body {
    bbs::map::compare "point 1e3 0.0 0.01\nnotch 1 990 -80\n"
} -returnCodes error -result {ideal ladder run: cannot read 'notch 1 990 -80'}

test map-compare-empty {a run that printed no point fails} -body {
    bbs::map::compare "Error: no such vector\n"
} -returnCodes error -result {ideal ladder run: no point printed}

# Verdict, with each limit just passed and just kept
set fine [dict create low_hz 1e3 high_hz 1e6 band_db 0.0499 band_hz 5e5 stop_count 3 stop_db 65.1 stop_hz 9e5 \
    notches {1 {1000.0 1000.0 0.00099 0}}]
proc judge {result} {
    bbs::map::verdict $result 1e3 1e6 0.05 65.0 1 0.001
}

test map-verdict-pass {a run just inside every limit passes} -body {
    judge $fine
} -result pass

test map-verdict-gap {a gap just over 0.05 dB fails} -body {
    judge [dict replace $fine band_db 0.0501]
} -result {FAIL: 0.05010 dB apart at 500000 Hz, over 0.05 dB}

test map-verdict-stopband {a mapped stopband at 65 dB of loss fails} -body {
    judge [dict replace $fine stop_db 64.99]
} -result {FAIL: the mapped ladder has 64.99 dB of loss at 900000 Hz, where the passive one has more than 65 dB}

test map-verdict-notch {a notch 0.101% off fails, in either direction} -body {
    list [judge [dict replace $fine notches {1 {1001.01 1000.0 0.00101 0}}]] \
        [judge [dict replace $fine notches {1 {998.99 1000.0 -0.00101 0}}]]
} -result {{FAIL: notch 1 at 1001 Hz against 1000 Hz, +0.101% over 0.1%} {FAIL: notch 1 at 999 Hz against 1000 Hz, -0.101% over 0.1%}}

test map-verdict-notch-edge {a notch found at an end of its sweep fails} -body {
    judge [dict replace $fine notches {1 {990.0 1000.0 -0.01 1}}]
} -result {FAIL: notch 1 has its minimum at an end of its sweep (990 Hz mapped, 1000 Hz passive)}

test map-verdict-notch-count {a run with a notch sweep missing fails} -body {
    judge [dict replace $fine notches {}]
} -result {FAIL: 0 notch sweeps printed, 1 expected}

test map-verdict-band {a run that stops short of the top of the band fails} -body {
    judge [dict replace $fine high_hz 9e5]
} -result {FAIL: the run covers 1000 Hz to 900000 Hz, not 1000 Hz to 1000000 Hz}

test map-subcircuit-cut {a netlist whose ladder has no .ends fails} -body {
    bbs::map::subcircuit ".subckt ladder a b\nC1 a b 1p\n" ladder
} -returnCodes error -result {netlist has no complete subcircuit 'ladder'}

# The ideal ladder check on a tree, the map written, netlisted and run as make design does
proc copy_tree {name {patch ""}} {
    set tree [file join $::scratch $name]
    file mkdir $tree [file join $tree build] [file join $tree signoff]
    foreach folder {bin lib spec benches} {
        file copy [file join $::root $folder] $tree
    }
    file copy [file join $::root signoff chanfilt.limits.toml] [file join $tree signoff]
    file link -symbolic [file join $tree build tables] [file join $::root build tables]

    # Take the bias cell's table as make design sized it, because bbs netlist writes the bias cell too
    set sized [file join $::root build size bias.tsv]
    file mkdir [file join $tree build size]
    if {[file exists $sized]} {
        file copy $sized [file join $tree build size]
    } else {
        exec sh -c "cd '$tree' && tclsh bin/bbs map && tclsh bin/bbs size --cell bias" 2>@1
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $tree -i [file join $::cases $patch]
    }
    return $tree
}

proc ladder_check {tree} {
    exec tclsh [file join $tree bin bbs] map
    exec tclsh [file join $tree bin bbs] netlist --cell ota,ladder --out build/xschem
    set home [file join $tree home]
    file mkdir [file join $home .xschem]
    set ::env(HOME) $home
    set folder [file join $tree build xschem]
    exec xschem -n -s -q -x --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$folder" \
        --rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        -o [file join $tree build netlist] -N ladder.spice [file join $folder ladder.sch] 2>@1
    set code [catch {exec tclsh [file join $tree benches ladder_ideal.tcl] [file join $tree build netlist ladder.spice] \
        [file join $tree build map ladder.tsv] 2>@1} output]
    puts $output
    regexp -line {^ladder_ideal_gap_db = (\S+)} $output -> gap
    list $code [expr {[info exists gap] ? $gap : "none"}]
}

test map-ideal-ladder {the mapped ladder with ideal transconductors matches the passive ladder to 0.05 dB} -body {
    lassign [ladder_check [copy_tree whole]] code gap
    list $code [expr {$gap < 0.05}]
} -result {0 1}

test map-ideal-bridge-half {bridges drawn at C_k C_u per side fail the check} -body {
    lassign [ladder_check [copy_tree bridge map_bridge_half.patch]] code gap
    list $code [expr {$gap > 1.0}]
} -result {1 1}

test map-ideal-no-parasitic {node capacitors left with the OTA capacitance fail the check} -body {
    lassign [ladder_check [copy_tree parasitic map_no_parasitic.patch]] code gap
    list $code [expr {$gap > 0.05}]
} -result {1 1}

test map-ideal-ground-kept {node capacitors that keep the differential half of the grounded capacitance fail the check} -body {
    lassign [ladder_check [copy_tree ground map_ground_kept.patch]] code gap
    list $code [expr {$gap > 0.05}]
} -result {1 1}

# Ladder schematic through xschem: instances and capacitor sizes as mapped
test map-schematic-netlist {the ladder netlist holds sixteen OTA units and every capacitor at its units} -body {
    set text [string map {"\n+" " "} [bbs::files::slurp [file join $scratch whole build netlist ladder.spice] netlist]]
    set ladder [bbs::map::subcircuit $text ladder]
    set otas [regexp -all -line {^x\S+ .* ota$} $ladder]
    set wrong {}
    foreach capacitor [dict get $map capacitors] {
        dict with capacitor {}
        set base [expr {[string match C* $name] ? $name : "C$name"}]
        if {$units > 0 && ![regexp -line "^X${base}_u $top $bottom sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=$units " $ladder]} {
            lappend wrong ${base}_u
        }
        if {$fraction_um > 0 && ![regexp -line "^X${base}_f $top $bottom sky130_fd_pr__cap_mim_m3_1 W=[bbs::schematic::number $fraction_um] " $ladder]} {
            lappend wrong ${base}_f
        }
    }
    list $otas $wrong
} -result {16 {}}

cleanupTests

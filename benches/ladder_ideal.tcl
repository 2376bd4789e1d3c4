#!/usr/bin/env tclsh
# Mapped ladder with ideal transconductors against the passive ladder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib map.tcl]

# Band of the check as multiples of the passband edge, and its tolerances
# The 0.05 dB gap is judged where the passive loss is 65 dB or less. Beyond that a gap in dB says little, because
# near a transmission zero a shift of a few ppm in the notch moves the loss by any amount, so there the mapped loss
# must also exceed 65 dB and each notch, swept over plus and minus 1%, must sit within 0.1% of the passive one.
set low 0.05
set high 4.0
set points 40
set tolerance 0.05
set floor 65.0
set window 0.01
set notch_tolerance 0.001

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh benches/ladder_ideal.tcl LADDER.spice MAP.tsv \[PROTOTYPE.tsv\]"
    exit 2
}
lassign $argv netlist mapfile spec
if {$spec eq ""} {
    set spec [file join $root spec prototype.tsv]
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "ladder check: PDK_ROOT is not set, so the MIM model cannot be read"
    exit 1
}

# Write the deck in its own folder and run it
set map [bbs::map::read $mapfile]
set design [bbs::prototype::build [bbs::prototype::read_spec $spec]]
set elements [dict get $design elements]
set zeros [dict get $design zeros]
set ladder [bbs::map::subcircuit [bbs::files::slurp $netlist "ladder netlist"] ladder]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder [file join $root build ladder_ideal]
file mkdir $folder
set deck [file join $folder ladder_ideal.sp]
set fh [open $deck w]
puts $fh [bbs::map::ideal_deck $ladder $map $elements $zeros $kit $low $high $points $window]
close $fh
puts "ladder check: ngspice on [file tail $deck], [format %.1f [expr {$low * [dict get $map f_unit_khz]}]] kHz to [format %.0f [expr {$high * [dict get $map f_unit_khz]}]] kHz"
set ::env(OMP_NUM_THREADS) 1
if {[catch {exec ngspice -b $deck 2>@1} output]} {
    puts stderr "ladder check: ngspice failed"
    puts stderr [join [lrange [split $output \n] end-20 end] \n]
    exit 1
}

# Judge the gap over the band, the stopband and the notches
set result [bbs::map::compare $output $floor]
set edge [expr {[dict get $map f_unit_khz] * 1e3}]
puts [format "ladder_ideal_points = %d" [dict get $result count]]
puts [format "ladder_ideal_gap_db = %.5f" [dict get $result band_db]]
puts [format "ladder_ideal_at_khz = %.3f" [expr {[dict get $result band_hz] / 1e3}]]
puts [format "ladder check: largest gap %.5f dB at %.3f kHz where the passive loss is %g dB or less, limit %g dB" \
    [dict get $result band_db] [expr {[dict get $result band_hz] / 1e3}] $floor $tolerance]
if {[dict get $result stop_count]} {
    puts [format "ladder check: least mapped loss %.2f dB at %.3f kHz over %d stopband points, limit %g dB" \
        [dict get $result stop_db] [expr {[dict get $result stop_hz] / 1e3}] [dict get $result stop_count] $floor]
}
puts [format "ladder check: largest gap over every point %.5f dB at %.3f kHz, not judged" \
    [dict get $result gap_db] [expr {[dict get $result gap_hz] / 1e3}]]
dict for {index notch} [dict get $result notches] {
    lassign $notch mapped passive shift
    puts [format "ladder_ideal_notch%d_shift_pct = %+.4f" $index [expr {100 * $shift}]]
    puts [format "ladder check: notch %d at %.3f kHz mapped, %.3f kHz passive" $index [expr {$mapped / 1e3}] [expr {$passive / 1e3}]]
}
set verdict [bbs::map::verdict $result [expr {$low * $edge}] [expr {$high * $edge}] $tolerance $floor \
    [llength $zeros] $notch_tolerance]
puts "ladder check: $verdict"
exit [expr {$verdict ne "pass"}]

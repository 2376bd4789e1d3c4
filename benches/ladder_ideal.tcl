#!/usr/bin/env tclsh
# Mapped ladder with ideal transconductors against the passive ladder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib map.tcl]

# Band and tolerance of the check, as multiples of the passband edge and in dB
set low 0.05
set high 4.0
set points 40
set tolerance 0.05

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
set elements [dict get [bbs::prototype::build [bbs::prototype::read_spec $spec]] elements]
set ladder [bbs::map::subcircuit [bbs::files::slurp $netlist "ladder netlist"] ladder]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder [file join $root build ladder_ideal]
file mkdir $folder
set deck [file join $folder ladder_ideal.sp]
set fh [open $deck w]
puts $fh [bbs::map::ideal_deck $ladder $map $elements $kit $low $high $points]
close $fh
puts "ladder check: ngspice on [file tail $deck], [format %.1f [expr {$low * [dict get $map f_unit_khz]}]] kHz to [format %.0f [expr {$high * [dict get $map f_unit_khz]}]] kHz"
set ::env(OMP_NUM_THREADS) 1
if {[catch {exec ngspice -b $deck 2>@1} output]} {
    puts stderr "ladder check: ngspice failed"
    puts stderr [join [lrange [split $output \n] end-20 end] \n]
    exit 1
}

# Judge the largest gap over the band
set result [bbs::map::compare $output]
set edge [expr {[dict get $map f_unit_khz] * 1e3}]
lassign [dict get $result gains] mapped passive
puts [format "ladder_ideal_points = %d" [dict get $result count]]
puts [format "ladder_ideal_gap_db = %.5f" [dict get $result worst_db]]
puts [format "ladder_ideal_at_khz = %.3f" [expr {[dict get $result at_hz] / 1e3}]]
puts [format "ladder check: largest gap %.5f dB at %.3f kHz (mapped %.3f dB, passive %.3f dB), limit %g dB" \
    [dict get $result worst_db] [expr {[dict get $result at_hz] / 1e3}] $mapped $passive $tolerance]
set verdict [bbs::map::verdict $result [expr {$low * $edge}] [expr {$high * $edge}] $tolerance]
puts "ladder check: $verdict"
exit [expr {$verdict ne "pass"}]

# MIM unit capacitor cell

set here [file dirname [file normalize [info script]]]
source [file join $here leaf.tcl]

set gds [expr {[info exists env(CAPUNIT_GDS)] ? $env(CAPUNIT_GDS) : "build/gds/capunit.gds"}]

# Draw the unit and place it in the top cell
drc off
snap internal
set unit [::leaf::mim 20 20]
::leaf::open_cell capunit
::leaf::place $unit 0 0

# Label the plates: top on metal4, bottom on the metal3 tab
box 1.0um 1.0um 1.4um 1.4um
label top c metal4
port make 1
box -0.9um 9.8um -0.5um 10.2um
label bot c metal3
port make 2

file mkdir [file dirname $gds]
select top cell
gds write $gds
puts "capunit: 20 x 20 um MIM unit, wrote $gds"
exit 0

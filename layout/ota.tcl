# OTA layout

set here [file dirname [file normalize [info script]]]
source [file join $here leaf.tcl]

set table [expr {[info exists env(OTA_TABLE)] ? $env(OTA_TABLE) : "spec/ota_hand.tsv"}]
set gds [expr {[info exists env(OTA_GDS)] ? $env(OTA_GDS) : "build/gds/ota.gds"}]
source [file join $here ota_plan.tcl]
set ports $::otaplan::ports
set twins $::otaplan::twins
set stack $::otaplan::stack
set first $::otaplan::first
set stub [expr {$::bbs::layoutplan::rule(stub) / 2.0}]
set track [expr {$::bbs::layoutplan::rule(track) / 2.0}]
set spine [expr {$::bbs::layoutplan::rule(spine) / 2.0}]

# Report and leave Magic
proc finish {code message} {
    puts $message
    flush stdout
    exit $code
}

# Name the leaf of a planned cell, drawing it the first time
proc leaf_of {kind cell} {
    if {[dict get $cell dummy]} {
        return [::leaf::dummy $kind [dict get $cell w] [dict get $cell l]]
    }
    return [::leaf::unit $kind [dict get $cell w] [dict get $cell l] [llength [dict get $cell gates]]]
}

# Plan from the device table
puts "ota: planning from $table"
if {[catch {
    set devices [::bbs::devtable::read $table]
    set plan [::bbs::layoutplan::plan $devices $ports $twins [dict create stack $stack first $first]]
} problem]} {
    finish 1 "ota: $problem"
}

# Draw the leaf cells
# Draw every leaf before the top cell is loaded, because each leaf is drawn as the edit cell.
drc off
snap internal
set ring $::bbs::layoutplan::rule(ring)
set margin $::bbs::layoutplan::rule(margin)
set leaves [dict create]
foreach row [dict get $plan rows] {
    set kind [dict get $row kind]
    lassign [dict get $row ring] x0 y0 x1 y1
    set tap [expr {$kind eq "pfet" ? "nwell" : "psub"}]
    dict set leaves [::leaf::ring $tap [expr {$x1 - $x0}] [expr {$y1 - $y0}] $ring $margin] 1
    foreach cell [dict get $row cells] {
        dict set leaves [leaf_of $kind $cell] 1
    }
}
puts "ota: [dict size $leaves] leaf cells: [lsort [dict keys $leaves]]"

# Start an empty top cell
# Clear the cell after loading it, because load reads an ota.mag if one lies in the working folder.
load ota
box -10000um -10000um 10000um 10000um
select area
delete
erase *

# Place rings and cells
set units 0
foreach row [dict get $plan rows] {
    set kind [dict get $row kind]
    lassign [dict get $row ring] x0 y0 x1 y1
    set tap [expr {$kind eq "pfet" ? "nwell" : "psub"}]
    ::leaf::place [::leaf::ring $tap [expr {$x1 - $x0}] [expr {$y1 - $y0}] $ring $margin] $x0 $y0
    foreach cell [dict get $row cells] {
        ::leaf::place [leaf_of $kind $cell] [dict get $cell x] [dict get $cell y]
        if {![dict get $cell dummy]} {
            incr units [llength [dict get $cell gates]]
        }
    }
    puts "ota: row [dict get $row name], [llength [dict get $row units]] units in [llength [dict get $row cells]] cells"
}

# Route stubs, tracks and spines
foreach tie [dict get $plan ties] {
    lassign $tie net x y
    ::leaf::via via1 $x $y
}
foreach item [dict get $plan stubs] {
    lassign $item net x y0 y1
    ::leaf::rect metal2 [expr {$x - $stub}] $y0 [expr {$x + $stub}] $y1
}
foreach item [dict get $plan tracks] {
    lassign $item net x0 x1 y
    ::leaf::rect metal3 $x0 [expr {$y - $track}] $x1 [expr {$y + $track}]
}
foreach item [dict get $plan spines] {
    lassign $item net x y0 y1
    ::leaf::rect metal4 [expr {$x - $spine}] $y0 [expr {$x + $spine}] $y1
}
foreach item [dict get $plan vias] {
    ::leaf::via {*}$item
}
puts "ota: [llength [dict get $plan stubs]] stubs, [llength [dict get $plan tracks]] tracks, [llength [dict get $plan spines]] spines"

# Label ports on their spines
proc label_port {net x y half index} {
    box [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - $half}]] \
        [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + $half}]]
    label $net c metal4
    port make $index
}
foreach item [dict get $plan spines] {
    lassign $item net x y0 y1
    if {$net in $ports} {
        label_port $net $x [expr {($y0 + $y1) / 2.0}] $spine [expr {[lsearch -exact $ports $net] + 1}]
    }
}

# Write the GDS
file mkdir [file dirname $gds]
select top cell
lassign [dict get $plan bbox] x0 y0 x1 y1
gds write $gds
finish 0 "ota: $units units, [format {%.1f x %.1f um, %.0f um2} [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]], wrote $gds"

# Half-width OTA from a device table

package require Tcl 8.6
package provide bbs::halving 1.0

source [file join [file dirname [file normalize [info script]]] devtable.tcl]

namespace eval ::bbs::halving {
    # Devices that stay whole: the bias input carries the reference current, not the OTA's width
    variable kept {MB0}

    # A finger drawn at half width comes out 8% to 12% short of half (MT at 2.5 um gives a ratio of 0.44
    # to 0.46), so an odd count is rounded down only where that loses less, one finger in 13 or more.
    variable round_down_from 13
}

# Halved form of one device, with the choice in words as its reason
# The rule is count, or floor to round every odd count down whatever it loses.
proc ::bbs::halving::device {device {rule count}} {
    variable kept
    variable round_down_from
    set name [dict get $device name]
    set m [dict get $device m]
    set w [dict get $device w]
    if {$name in $kept} {
        return [dict replace $device reason "kept, bias input"]
    }

    # Take half the fingers when the count allows
    if {$m % 2 == 0} {
        return [dict replace $device m [expr {$m / 2}] reason "half the fingers"]
    }
    if {$m > 1 && ($rule eq "floor" || $m >= $round_down_from)} {
        return [dict replace $device m [expr {$m / 2}] reason "odd, rounded down"]
    }

    # Otherwise halve the finger width where the kit has a model at that width
    set half [expr {$w / 2.0}]
    if {![catch {::bbs::devtable::check_size [dict get $device model] $half [dict get $device l]}]} {
        set reason [expr {$m == 1 ? "one finger, half width" : "odd, half width"}]
        return [dict replace $device w [format %.6g $half] reason $reason]
    }
    if {$m > 1} {
        return [dict replace $device m [expr {$m / 2}] reason "odd, rounded down, no model at W = [format %.6g $half] um"]
    }
    return [dict replace $device reason "kept, no model at W = [format %.6g $half] um"]
}

proc ::bbs::halving::table {devices {rule count}} {
    if {$rule ni {count floor}} {
        error "unknown halving rule '$rule'"
    }
    lmap device $devices {device $device $rule}
}

# Write a halved table in the device table's own format, each device's choice in the comments
proc ::bbs::halving::write {path devices source rule} {
    set columns $::bbs::devtable::columns
    set text "# Half-width OTA from $source by the $rule rule of lib/halving.tcl\n"
    foreach device $devices {
        append text [format "#   %-6s %s\n" [dict get $device name] [dict get $device reason]]
    }
    append text [join $columns \t]\n
    foreach device $devices {
        append text [join [lmap key $columns {dict get $device $key}] \t]\n
    }
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Layout planning

package require Tcl 8.6
package provide bbs::layoutplan 1.0

if {[info commands ::bbs::devtable::read] eq ""} {
    source [file join [file dirname [file normalize [info script]]] devtable.tcl]
}

namespace eval ::bbs::layoutplan {
    # Set geometry in um on the 5 nm grid
    variable rule
    array set rule {
        contact     0.28
        sdmin       0.56
        stubpitch   0.74
        endcap      0.15
        gaterise    0.40
        padhalf     0.165
        unitgap     0.60
        ring        0.60
        clearance   0.80
        margin      0.30
        stub        0.32
        stubtop     0.20
        channel     1.00
        track       0.34
        trackpitch  1.00
        strip       2.00
        spine       0.40
        spinepitch  1.40
    }
    variable kinds {nfet_01v8_lvt nfet pfet_01v8_lvt pfet nfet_03v3_nvt nvt}
    variable stacking {nvt nfet pfet}
}

# Round to the 5 nm grid
proc ::bbs::layoutplan::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Test a value against the 5 nm grid
proc ::bbs::layoutplan::on_grid {value} {
    return [expr {abs($value * 200.0 - round($value * 200.0)) < 1e-6}]
}

# Map a model to its unit kind
proc ::bbs::layoutplan::kind {model} {
    variable kinds
    if {![dict exists $kinds $model]} {
        error "no layout unit for model '$model'"
    }
    return [dict get $kinds $model]
}

# Check one device for drawing
proc ::bbs::layoutplan::check_device {device} {
    foreach key {name model d g s b w l m group} {
        if {![dict exists $device $key]} {
            error "device [expr {[dict exists $device name] ? [dict get $device name] : {?}}]: no $key"
        }
    }
    dict with device {
        kind $model
        foreach number [list $w $l] {
            if {![string is double -strict $number] || $number <= 0} {
                error "$name: bad size '$number'"
            }
        }
        if {![string is integer -strict $m] || $m < 1} {
            error "$name: bad finger count '$m'"
        }
        ::bbs::devtable::check_size $model $w $l
        foreach number [list $w $l] {
            if {![on_grid $number]} {
                error "$name: $number um is off the 5 nm grid"
            }
        }
    }
}

# Measure a unit from the lower left corner of its diffusion
proc ::bbs::layoutplan::unit_geometry {w l} {
    variable rule
    set sd [expr {max($rule(sdmin), ceil(($rule(stubpitch) - $l / 2.0) * 100.0 - 1e-6) / 100.0)}]
    set length [snap [expr {2 * $sd + $l}]]
    set gatey [snap [expr {$w + $rule(gaterise)}]]
    return [dict create w $w l $l sd $sd length $length \
        source $rule(contact) gate [snap [expr {$sd + $l / 2.0}]] drain [snap [expr {$length - $rule(contact)}]] \
        gatey $gatey top [snap [expr {$gatey + $rule(padhalf)}]] bottom [expr {-$rule(endcap)}] \
        anchor [snap [expr {$w - 0.33}]] gateanchor [snap [expr {$gatey - 0.16}]]]
}

# Group devices into rows by group, model and bulk, stacked nvt, nfet, pfet
proc ::bbs::layoutplan::rows {devices} {
    variable stacking
    set order {}
    set members [dict create]
    foreach device $devices {
        check_device $device
        set key [list [dict get $device group] [dict get $device model] [dict get $device b]]
        if {![dict exists $members $key]} {
            lappend order $key
        }
        dict lappend members $key $device
    }
    set groups {}
    foreach key $order {
        lappend groups [lindex $key 0]
    }
    set rows {}
    foreach wanted $stacking {
        foreach key $order {
            lassign $key group model bulk
            if {[kind $model] ne $wanted} {
                continue
            }
            set name $group
            if {[llength [lsearch -all -exact $groups $group]] > 1} {
                set name $group.$model.$bulk
            }
            lappend rows [dict create name $name kind $wanted model $model bulk $bulk devices [dict get $members $key]]
        }
    }
    return $rows
}

# Order units in common centroid for two devices of equal m, else mirrored about the middle
# where every device has a twin, else interdigitated
proc ::bbs::layoutplan::pattern {devices {twins {}}} {
    set names {}
    set counts {}
    foreach device $devices {
        lappend names [dict get $device name]
        lappend counts [dict get $device m]
    }
    if {[llength $names] == 2 && [lindex $counts 0] == [lindex $counts 1]} {
        return [centroid_pattern {*}$names [lindex $counts 0]]
    }
    set mirrored [mirror_pattern $devices $twins]
    if {[llength $mirrored]} {
        return $mirrored
    }
    return [interdigitate $names $counts]
}

# Pair each device with the one whose nets are its nets' twins, or return an empty list
proc ::bbs::layoutplan::device_twins {devices twins} {
    set left $devices
    set pairs {}
    while {[llength $left]} {
        set device [lindex $left 0]
        set left [lrange $left 1 end]
        set wanted {}
        foreach key {d g s b} {
            set net [dict get $device $key]
            set partner [twin $twins $net]
            lappend wanted [expr {$partner eq "" ? $net : $partner}]
        }
        set found -1
        foreach other $left {
            incr found
            set nets [lmap key {d g s b} {dict get $other $key}]
            set same 1
            foreach key {model w l m} {
                if {[dict get $other $key] != [dict get $device $key]} {
                    set same 0
                }
            }
            if {$same && $nets eq $wanted} {
                lappend pairs [list [dict get $device name] [dict get $other name] [dict get $device m]]
                set left [lreplace $left $found $found]
                set found -2
                break
            }
        }
        if {$found != -2} {
            return {}
        }
    }
    return $pairs
}

# Interdigitate the first device of each twin pair and mirror it with the second
proc ::bbs::layoutplan::mirror_pattern {devices twins} {
    set pairs [device_twins $devices $twins]
    if {[llength $pairs] < 2} {
        return {}
    }
    set partner [dict create]
    foreach pair $pairs {
        dict set partner [lindex $pair 0] [lindex $pair 1]
    }
    set half [interdigitate [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 2}]]
    return [concat $half [lreverse [lmap name $half {dict get $partner $name}]]]
}

# Alternate ABBA and BAAB blocks, with one A B pair in the middle for an odd m
proc ::bbs::layoutplan::centroid_pattern {a b m} {
    set blocks {}
    for {set index 0} {$index < $m / 2} {incr index} {
        lappend blocks [expr {$index % 2 ? [list $b $a $a $b] : [list $a $b $b $a]}]
    }
    if {$m % 2} {
        set middle [expr {[llength $blocks] / 2}]
        set blocks [linsert $blocks $middle [list $a $b]]
    }
    return [concat {*}$blocks]
}

# Spread each device's units evenly along the row
proc ::bbs::layoutplan::interdigitate {names counts} {
    set slots {}
    set order 0
    foreach name $names count $counts {
        incr order
        for {set index 0} {$index < $count} {incr index} {
            lappend slots [list [expr {($index + 0.5) / $count}] $order $name]
        }
    }
    set sequence {}
    foreach slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {
        lappend sequence [lindex $slot 2]
    }
    return $sequence
}

# Find the mean position of a device's units in a sequence
proc ::bbs::layoutplan::centroid {sequence name} {
    set places [lsearch -all -exact $sequence $name]
    if {![llength $places]} {
        error "$name is not in the sequence"
    }
    return [expr {[::tcl::mathop::+ {*}$places] / double([llength $places])}]
}

# List a row's units with a dummy tied to the bulk at each end
proc ::bbs::layoutplan::row_units {row {twins {}}} {
    set byname [dict create]
    foreach device [dict get $row devices] {
        dict set byname [dict get $device name] $device
    }
    # Swap source and drain on every second unit, so that neighbours face the same net.
    # A unit is symmetric, so only the nets change, and LVS permutes source and drain.
    set units {}
    foreach name [pattern [dict get $row devices] $twins] {
        set device [dict get $byname $name]
        lassign [list [dict get $device s] [dict get $device d]] s d
        if {[llength $units] % 2} {
            lassign [list $d $s] s d
        }
        lappend units [dict create device $name w [dict get $device w] l [dict get $device l] \
            s $s g [dict get $device g] d $d dummy 0]
    }
    set bulk [dict get $row bulk]
    foreach end {0 end} {
        set unit [lindex $units $end]
        dict set unit device dummy
        dict set unit dummy 1
        foreach terminal {s g d} {
            dict set unit $terminal $bulk
        }
        set units [expr {$end eq "end" ? [linsert $units end $unit] : [linsert $units 0 $unit]}]
    }
    return $units
}

# Measure a row from its well edge to its well edge
proc ::bbs::layoutplan::row_length {units} {
    variable rule
    set length [expr {2 * ($rule(margin) + $rule(ring) + $rule(clearance)) - $rule(unitgap)}]
    foreach unit $units {
        set length [expr {$length + [dict get [unit_geometry [dict get $unit w] [dict get $unit l]] length] + $rule(unitgap)}]
    }
    return [snap $length]
}

# Find a net's twin, or an empty string
proc ::bbs::layoutplan::twin {twins net} {
    foreach pair $twins {
        if {[lindex $pair 0] eq $net} {
            return [lindex $pair 1]
        }
        if {[lindex $pair 1] eq $net} {
            return [lindex $pair 0]
        }
    }
    return ""
}

# Check twin pairs against the nets of the table
proc ::bbs::layoutplan::check_twins {twins nets} {
    set seen {}
    foreach pair $twins {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            error "twin pair '$pair' is not two nets"
        }
        foreach net $pair {
            if {$net ni $nets} {
                error "twin $net has no net in the device table"
            }
            if {$net in $seen} {
                error "twin $net is in two pairs"
            }
            lappend seen $net
        }
    }
}

# Put the twin that has lain on top for less length on top of its pair
# The upper track of a channel sees more of the substrate and the next ring than the lower one.
# Balance maps a pair's first net to the length its first net has lain on top less that of its second.
proc ::bbs::layoutplan::stack_twins {sequence twins balance weights} {
    foreach pair $twins {
        lassign $pair a b
        set ia [lsearch -exact $sequence $a]
        set ib [lsearch -exact $sequence $b]
        if {$ia < 0 || $ib < 0} {
            continue
        }
        if {abs($ia - $ib) != 1} {
            error "twins $a and $b are not on neighbouring tracks"
        }
        set lead [expr {[dict exists $balance $a] ? [dict get $balance $a] : 0.0}]
        set weight [expr {max([dict get $weights $a], [dict get $weights $b])}]
        set low [expr {min($ia, $ib)}]
        if {$lead < 0} {
            set sequence [lreplace $sequence $low [expr {$low + 1}] $b $a]
            dict set balance $a [expr {$lead + $weight}]
        } else {
            set sequence [lreplace $sequence $low [expr {$low + 1}] $a $b]
            dict set balance $a [expr {$lead - $weight}]
        }
    }
    return [list $sequence $balance]
}

# Order nets for the spines, ports first and the rest sorted, each twin beside its pair
proc ::bbs::layoutplan::net_order {rows ports {twins {}}} {
    set nets {}
    foreach row $rows {
        lappend nets [dict get $row bulk]
        foreach unit [dict get $row units] {
            lappend nets [dict get $unit s] [dict get $unit g] [dict get $unit d]
        }
    }
    set order {}
    foreach port $ports {
        if {$port ni $order} {
            lappend order $port
        }
    }
    foreach net [lsort -unique $nets] {
        if {$net ni $order} {
            lappend order $net
        }
    }
    check_twins $twins $order
    set paired {}
    foreach net $order {
        if {$net in $paired} {
            continue
        }
        lappend paired $net
        set partner [twin $twins $net]
        if {$partner ne "" && $partner ni $paired} {
            lappend paired $partner
        }
    }
    return $paired
}

# Plan rows, units, rings, wells, tracks, stubs, spines and vias
proc ::bbs::layoutplan::plan {devices ports {twins {}}} {
    variable rule
    if {![llength $devices]} {
        error "no devices to place"
    }
    set rows {}
    foreach row [rows $devices] {
        dict set row units [row_units $row $twins]
        lappend rows $row
    }
    set nets [net_order $rows $ports $twins]

    # Right-align the rows against the spine strip to keep tracks short
    set right 0.0
    foreach row $rows {
        set right [expr {max($right, [row_length [dict get $row units]])}]
    }

    # Place units and rings row by row, bottom up
    set base 0.0
    set balance [dict create]
    set placed {}
    set stubs {}
    set ties {}
    set tracks {}
    set vias {}
    set reach [dict create]
    foreach row $rows {
        set left [snap [expr {$right - [row_length [dict get $row units]]}]]
        set ringx [snap [expr {$left + $rule(margin)}]]
        set ringy [expr {$base + $rule(margin)}]
        set inner [expr {$ringy + $rule(ring) + $rule(clearance)}]
        set diffy [snap [expr {$inner + $rule(endcap)}]]
        set x [snap [expr {$ringx + $rule(ring) + $rule(clearance)}]]
        set top $diffy
        set units {}
        foreach unit [dict get $row units] {
            set shape [unit_geometry [dict get $unit w] [dict get $unit l]]
            dict set unit x $x
            dict set unit y $diffy
            dict set unit shape $shape
            lappend units $unit
            set top [expr {max($top, $diffy + [dict get $shape top])}]
            set x [snap [expr {$x + [dict get $shape length] + $rule(unitgap)}]]
        }
        set ringx1 [snap [expr {$x - $rule(unitgap) + $rule(clearance) + $rule(ring)}]]
        set ringy1 [snap [expr {$top + $rule(clearance) + $rule(ring)}]]
        set box [list $left $base [snap [expr {$ringx1 + $rule(margin)}]] [snap [expr {$ringy1 + $rule(margin)}]]]
        dict set row units $units
        dict set row ring [list $ringx $ringy $ringx1 $ringy1]
        dict set row box $box
        dict set row well [expr {[dict get $row kind] eq "pfet" ? $box : {}}]

        # Collect the row's terminals as stub feet
        set feet {}
        set tiex [snap [expr {$ringx + $rule(ring) / 2.0}]]
        set tiey [snap [expr {$ringy1 - $rule(ring) / 2.0}]]
        lappend ties [list [dict get $row bulk] $tiex $tiey]
        lappend feet [list [dict get $row bulk] $tiex [snap [expr {$tiey - 0.16}]]]
        foreach unit $units {
            set shape [dict get $unit shape]
            set ux [dict get $unit x]
            set uy [dict get $unit y]
            if {[dict get $unit dummy]} {
                # Bring up only the gate, because the dummy cell ties its source and drain to it
                lappend feet [list [dict get $unit g] [snap [expr {$ux + [dict get $shape gate]}]] [snap [expr {$uy + [dict get $shape gateanchor]}]]]
                continue
            }
            lappend feet [list [dict get $unit s] [snap [expr {$ux + [dict get $shape source]}]] [snap [expr {$uy + [dict get $shape anchor]}]]]
            lappend feet [list [dict get $unit g] [snap [expr {$ux + [dict get $shape gate]}]] [snap [expr {$uy + [dict get $shape gateanchor]}]]]
            lappend feet [list [dict get $unit d] [snap [expr {$ux + [dict get $shape drain]}]] [snap [expr {$uy + [dict get $shape anchor]}]]]
        }

        # Find where each net's feet start
        set first [dict create]
        foreach foot $feet {
            lassign $foot net fx
            if {![dict exists $first $net] || $fx < [dict get $first $net]} {
                dict set first $net $fx
            }
        }

        # Give each net of the row one track above it, in spine order with twins swapped to balance
        set sequence {}
        set weights [dict create]
        foreach net $nets {
            if {[dict exists $first $net]} {
                lappend sequence $net
                dict set weights $net [expr {$right - [dict get $first $net]}]
            }
        }
        lassign [stack_twins $sequence $twins $balance $weights] sequence balance
        set channel {}
        set y [snap [expr {[lindex $box 3] + $rule(channel) + $rule(track) / 2.0}]]
        foreach net $sequence {
            dict set channel $net $y
            set y [snap [expr {$y + $rule(trackpitch)}]]
        }
        foreach foot $feet {
            lassign $foot net fx fy
            set ty [dict get $channel $net]
            lappend stubs [list $net $fx $fy [snap [expr {$ty + $rule(stubtop)}]]]
            lappend vias [list via2 $fx $ty]
        }
        # Start a twin's track where the first of the pair starts in this channel
        dict for {net ty} $channel {
            set x0 [dict get $first $net]
            set partner [twin $twins $net]
            if {$partner ne "" && [dict exists $first $partner]} {
                set x0 [expr {min($x0, [dict get $first $partner])}]
            }
            lappend tracks [list $net [snap [expr {$x0 - $rule(stub) / 2.0}]] $ty]
            dict lappend reach $net $ty
        }
        dict set row channel $channel
        lappend placed $row
        set base [snap [expr {$y - $rule(trackpitch) + $rule(track) / 2.0 + $rule(channel)}]]
    }

    # Join each net's tracks with a spine beside the rows
    set spines {}
    set column [snap [expr {$right + $rule(strip) + $rule(spine) / 2.0}]]
    set spinex [dict create]
    foreach net $nets {
        if {![dict exists $reach $net]} {
            continue
        }
        dict set spinex $net $column
        set ys [dict get $reach $net]
        set span $ys
        set partner [twin $twins $net]
        if {$partner ne "" && [dict exists $reach $partner]} {
            lappend span {*}[dict get $reach $partner]
        }
        lappend spines [list $net $column [snap [expr {[::tcl::mathfunc::min {*}$span] - $rule(track) / 2.0 - 0.2}]] \
            [snap [expr {[::tcl::mathfunc::max {*}$span] + $rule(track) / 2.0 + 0.2}]]]
        foreach ty $ys {
            lappend vias [list via3 $column $ty]
        }
        set column [snap [expr {$column + $rule(spinepitch)}]]
    }
    # End a twin's track at the far spine of the pair
    set wired {}
    foreach track $tracks {
        lassign $track net x0 ty
        set x1 [dict get $spinex $net]
        set partner [twin $twins $net]
        if {$partner ne "" && [dict exists $spinex $partner]} {
            set x1 [expr {max($x1, [dict get $spinex $partner])}]
        }
        lappend wired [list $net $x0 [snap [expr {$x1 + $rule(spine) / 2.0}]] $ty]
    }
    foreach port $ports {
        if {![dict exists $spinex $port]} {
            error "port $port has no net in the device table"
        }
    }
    set width [snap [expr {$column - $rule(spinepitch) + $rule(spine) / 2.0 + $rule(margin)}]]
    return [dict create rows $placed nets $nets stubs $stubs ties $ties tracks $wired vias $vias \
        spines $spines bbox [list 0.0 0.0 $width $base]]
}

# Read a device table and plan it
proc ::bbs::layoutplan::plan_table {path ports {twins {}}} {
    return [plan [::bbs::devtable::read $path] $ports $twins]
}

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
        stubgap     0.46
        inner       0.46
        fingers     4
        rowmax      80.0
        endcap      0.15
        gaterise    0.40
        padhalf     0.165
        unitgap     0.60
        ring        0.60
        clearance   0.40
        rowgap      1.40
        margin      0.30
        stub        0.32
        stubtop     0.20
        channel     0.40
        track       0.34
        trackpitch  1.00
        spine       0.40
        spinepitch  1.40
        spinegap    0.40
        trackmin    1.00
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

# Measure a cell of shared diffusion from the lower left corner of its diffusion
# Inner columns sit between two gates and are just wide enough to keep the stubs apart.
# Gates are contacted below the diffusion, so that gate stubs never run beside source and drain stubs.
proc ::bbs::layoutplan::cell_geometry {w l {fingers 1}} {
    variable rule
    set sd [expr {max($rule(sdmin), ceil(($rule(stubpitch) - $l / 2.0) * 100.0 - 1e-6) / 100.0)}]
    set inner [expr {max($rule(inner), ceil((2 * $rule(stubgap) - $l) * 100.0 - 1e-6) / 100.0)}]
    set length [snap [expr {2 * $sd + $fingers * $l + ($fingers - 1) * $inner}]]
    set columns [list $rule(contact)]
    set gates {}
    for {set index 0} {$index < $fingers} {incr index} {
        set start [expr {$sd + $index * ($l + $inner)}]
        lappend gates [snap [expr {$start + $l / 2.0}]]
        if {$index > 0} {
            lappend columns [snap [expr {$start - $inner / 2.0}]]
        }
    }
    lappend columns [snap [expr {$length - $rule(contact)}]]
    set gatey [expr {-$rule(gaterise)}]
    return [dict create w $w l $l fingers $fingers sd $sd inner $inner length $length \
        columns $columns gates $gates \
        source [lindex $columns 0] gate [lindex $gates 0] drain [lindex $columns end] \
        gatey $gatey top [snap [expr {$w + $rule(endcap)}]] bottom [snap [expr {$gatey - $rule(padhalf)}]] \
        anchor [snap [expr {$w - 0.33}]] gateanchor [snap [expr {$gatey + 0.16}]]]
}

# Measure a single unit from the lower left corner of its diffusion
proc ::bbs::layoutplan::unit_geometry {w l} {
    return [cell_geometry $w $l 1]
}

# Group devices into rows by group, model and bulk
# Rows of the groups in the stack come first, bottom up in its order, and the rest follow as nvt, nfet, pfet.
proc ::bbs::layoutplan::rows {devices {stack {}}} {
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
    foreach group $stack {
        if {$group ni $groups} {
            error "stack group $group has no device in the table"
        }
    }
    set sorted {}
    foreach group $stack {
        foreach wanted $stacking {
            foreach key $order {
                if {[lindex $key 0] eq $group && [kind [lindex $key 1]] eq $wanted} {
                    lappend sorted $key
                }
            }
        }
    }
    foreach wanted $stacking {
        foreach key $order {
            if {[lindex $key 0] ni $stack && [kind [lindex $key 1]] eq $wanted} {
                lappend sorted $key
            }
        }
    }
    set rows {}
    foreach key $sorted {
        lassign $key group model bulk
        set name $group
        if {[llength [lsearch -all -exact $groups $group]] > 1} {
            set name $group.$model.$bulk
        }
        lappend rows [dict create name $name kind [kind $model] model $model bulk $bulk devices [dict get $members $key]]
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

# List a row's units in pattern order, each turned so that neighbours face the same net where they can
# A unit is symmetric, so turning it only swaps its source and drain nets, and LVS permutes them.
proc ::bbs::layoutplan::orient {units} {
    set turned {}
    set count [llength $units]
    for {set index 0} {$index < $count} {incr index} {
        set unit [lindex $units $index]
        set s [dict get $unit s]
        set d [dict get $unit d]
        set flip 0
        set previous [lindex $turned end]
        set next [lindex $units [expr {$index + 1}]]
        if {[llength $previous] && [same_size $previous $unit]
            && [dict get $previous d] in [list $s $d]} {
            set flip [expr {[dict get $previous d] ne $s}]
        } elseif {[llength $next] && [same_size $next $unit]} {
            set ahead [list [dict get $next s] [dict get $next d]]
            set flip [expr {$d ni $ahead && $s in $ahead}]
        }
        if {$flip} {
            dict set unit s $d
            dict set unit d $s
        }
        lappend turned $unit
    }
    return $turned
}

# Test two units for the same width and length
proc ::bbs::layoutplan::same_size {a b} {
    return [expr {[dict get $a w] == [dict get $b w] && [dict get $a l] == [dict get $b l]}]
}

# Add a dummy tied to the bulk at each end of a list of units
proc ::bbs::layoutplan::add_dummies {units bulk} {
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

# Turn a row's pattern into units of its devices
proc ::bbs::layoutplan::pattern_units {row twins} {
    set byname [dict create]
    foreach device [dict get $row devices] {
        dict set byname [dict get $device name] $device
    }
    set units {}
    foreach name [pattern [dict get $row devices] $twins] {
        set device [dict get $byname $name]
        lappend units [dict create device $name w [dict get $device w] l [dict get $device l] \
            s [dict get $device s] g [dict get $device g] d [dict get $device d] dummy 0]
    }
    return $units
}

# List a row's units, turned, with a dummy tied to the bulk at each end
proc ::bbs::layoutplan::row_units {row {twins {}}} {
    return [add_dummies [orient [pattern_units $row $twins]] [dict get $row bulk]]
}

# Merge neighbouring units of one size that face the same net into cells of shared diffusion
# A cell lists the nets of its diffusion columns, left to right, and of its gates.
proc ::bbs::layoutplan::merge {units} {
    variable rule
    set cells {}
    set cell {}
    foreach unit $units {
        if {[llength $cell] && ![dict get $unit dummy] && ![dict get $cell dummy]
            && [same_size $cell $unit] && [llength [dict get $cell gates]] < $rule(fingers)
            && [lindex [dict get $cell columns] end] eq [dict get $unit s]} {
            dict lappend cell columns [dict get $unit d]
            dict lappend cell gates [dict get $unit g]
            dict lappend cell devices [dict get $unit device]
            continue
        }
        if {[llength $cell]} {
            lappend cells $cell
        }
        set cell [dict create w [dict get $unit w] l [dict get $unit l] dummy [dict get $unit dummy] \
            columns [list [dict get $unit s] [dict get $unit d]] gates [list [dict get $unit g]] \
            devices [list [dict get $unit device]]]
    }
    if {[llength $cell]} {
        lappend cells $cell
    }
    return $cells
}

# Measure a row of cells from its well edge to its well edge
proc ::bbs::layoutplan::cells_length {cells} {
    variable rule
    set length [expr {2 * ($rule(margin) + $rule(ring) + $rule(clearance)) - $rule(unitgap)}]
    foreach cell $cells {
        set shape [cell_geometry [dict get $cell w] [dict get $cell l] [llength [dict get $cell gates]]]
        set length [expr {$length + [dict get $shape length] + $rule(unitgap)}]
    }
    return [snap $length]
}

# Test two units for twins, of one size with each terminal's nets equal or twins and one pair of twins
proc ::bbs::layoutplan::twin_units {a b twins} {
    if {![same_size $a $b]} {
        return 0
    }
    set paired 0
    foreach terminal {s g d} {
        set net [dict get $a $terminal]
        set other [dict get $b $terminal]
        if {$net ne $other} {
            if {[twin $twins $net] ne $other} {
                return 0
            }
            set paired 1
        }
    }
    return $paired
}

# Cut a list of units into parts of about equal length, never between two twin units
proc ::bbs::layoutplan::cut {units parts {twins {}}} {
    set lengths [lmap unit $units {dict get [unit_geometry [dict get $unit w] [dict get $unit l]] length}]
    set total [::tcl::mathop::+ 0.0 {*}$lengths]
    set pieces [lrepeat $parts {}]
    set sum 0.0
    set previous {}
    set last -1
    foreach unit $units length $lengths {
        set index [expr {min($parts - 1, int(($sum + $length / 2.0) / $total * $parts))}]
        if {$last >= 0 && $index != $last && [twin_units $previous $unit $twins]} {
            set index $last
        }
        lset pieces $index [concat [lindex $pieces $index] [list $unit]]
        set sum [expr {$sum + $length}]
        set previous $unit
        set last $index
    }
    set filled {}
    foreach piece $pieces {
        if {[llength $piece]} {
            lappend filled $piece
        }
    }
    return $filled
}

# Fold a row into as few rows as keep every one within the longest row allowed
proc ::bbs::layoutplan::fold {row twins limit} {
    set units [pattern_units $row $twins]
    set bulk [dict get $row bulk]
    for {set parts 1} {$parts <= [llength $units]} {incr parts} {
        set folded {}
        set fits 1
        foreach piece [cut $units $parts $twins] {
            set piece [add_dummies [orient $piece] $bulk]
            set cells [merge $piece]
            if {[cells_length $cells] > $limit + 1e-9} {
                set fits 0
                break
            }
            lappend folded [list $piece $cells]
        }
        if {$fits} {
            break
        }
    }
    if {!$fits} {
        error "row [dict get $row name] does not fit in $limit um"
    }
    set rows {}
    set index 0
    foreach part $folded {
        set sub $row
        if {[llength $folded] > 1} {
            dict set sub name [dict get $row name].[incr index]
        }
        dict set sub units [lindex $part 0]
        dict set sub cells [lindex $part 1]
        lappend rows $sub
    }
    return $rows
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

# Find the median of a list of numbers
proc ::bbs::layoutplan::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {!$count} {
        error "no values for a median"
    }
    return [expr {([lindex $sorted [expr {($count - 1) / 2}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Find the free column nearest to a wanted x for a spine of width columns over y0 y1
# Placed lists x y0 y1 for every spine so far, and columns are one spine pitch apart.
proc ::bbs::layoutplan::free_column {wanted width y0 y1 placed} {
    variable rule
    set pitch $rule(spinepitch)
    set gap $rule(spinegap)
    set blocking {}
    foreach spine $placed {
        lassign $spine px py0 py1
        if {$py0 < $y1 + $gap && $y0 < $py1 + $gap} {
            lappend blocking $px
        }
    }
    set reach [expr {($width - 1) * $pitch}]
    set candidates [list [snap $wanted]]
    foreach px $blocking {
        lappend candidates [snap [expr {$px + $pitch}]] [snap [expr {$px - $pitch - $reach}]]
    }
    set best {}
    foreach x $candidates {
        set free 1
        foreach px $blocking {
            if {$px > $x - $pitch + 1e-6 && $px < $x + $reach + $pitch - 1e-6} {
                set free 0
                break
            }
        }
        if {$free && (![llength $best] || abs($x - $wanted) < abs($best - $wanted) - 1e-9
                || (abs(abs($x - $wanted) - abs($best - $wanted)) < 1e-9 && $x < $best))} {
            set best $x
        }
    }
    return $best
}

# Give each net of a list of feet one track, in net order with twins swapped to balance
# The first track lies one track gap above the cursor, and the cursor returns above the last.
proc ::bbs::layoutplan::band {feet nets twins balance cursor {order {}}} {
    variable rule
    set spread [dict create]
    foreach foot $feet {
        dict lappend spread [lindex $foot 0] [lindex $foot 1]
    }
    set sequence {}
    set weights [dict create]
    foreach net [expr {[llength $order] ? $order : $nets}] {
        if {[dict exists $spread $net]} {
            lappend sequence $net
            set xs [dict get $spread $net]
            dict set weights $net [expr {[::tcl::mathfunc::max {*}$xs] - [::tcl::mathfunc::min {*}$xs]}]
        }
    }
    lassign [stack_twins $sequence $twins $balance $weights] sequence balance
    set channel [dict create]
    set y [snap [expr {$cursor + $rule(trackpitch) - $rule(track) / 2.0}]]
    foreach net $sequence {
        dict set channel $net $y
        set cursor [snap [expr {$y + $rule(track) / 2.0}]]
        set y [snap [expr {$y + $rule(trackpitch)}]]
    }
    return [list [dict create channel $channel spread $spread feet $feet] $balance $cursor]
}

# Plan rows, cells, rings, wells, tracks, stubs, spines and vias
# Options: stack lists groups bottom up, first lists nets whose spines are placed first.
proc ::bbs::layoutplan::plan {devices ports {twins {}} {options {}}} {
    variable rule
    if {![llength $devices]} {
        error "no devices to place"
    }
    foreach key [dict keys $options] {
        if {$key ni {stack first}} {
            error "unknown plan option '$key'"
        }
    }
    set stack [expr {[dict exists $options stack] ? [dict get $options stack] : {}}]
    set first [expr {[dict exists $options first] ? [dict get $options first] : {}}]
    set rows {}
    foreach row [rows $devices $stack] {
        lappend rows {*}[fold $row $twins $rule(rowmax)]
    }
    set nets [net_order $rows $ports $twins]
    foreach net $first {
        if {$net ni $nets} {
            error "first net $net has no net in the device table"
        }
    }

    # Centre the rows on one axis
    set width 0.0
    foreach row $rows {
        set width [expr {max($width, [cells_length [dict get $row cells]])}]
    }

    # Place each row between a band of its gate tracks below and a band of its source and drain tracks above
    # The first nets take the tracks nearest the row, so that their stubs are the shortest.
    set rank {}
    foreach net [concat $first $nets] {
        foreach member [list $net [twin $twins $net]] {
            if {$member ne "" && $member ni $rank} {
                lappend rank $member
            }
        }
    }
    set cursor 0.0
    set floor [expr {-$rule(rowgap)}]
    set balance [dict create]
    set placed {}
    set ties {}
    set vias {}
    set bands {}
    foreach row $rows {
        set left [snap [expr {($width - [cells_length [dict get $row cells]]) / 2.0}]]
        set ringx [snap [expr {$left + $rule(margin)}]]
        set x [snap [expr {$ringx + $rule(ring) + $rule(clearance)}]]
        set cells {}
        set low 0.0
        set high 0.0
        foreach cell [dict get $row cells] {
            set shape [cell_geometry [dict get $cell w] [dict get $cell l] [llength [dict get $cell gates]]]
            dict set cell x $x
            dict set cell shape $shape
            lappend cells $cell
            set low [expr {min($low, [dict get $shape bottom])}]
            set high [expr {max($high, [dict get $shape top])}]
            set x [snap [expr {$x + [dict get $shape length] + $rule(unitgap)}]]
        }
        set ringx1 [snap [expr {$x - $rule(unitgap) + $rule(clearance) + $rule(ring)}]]

        # Collect gate feet below and source, drain, tie and dummy feet above, at heights from the diffusion
        # A dummy is brought up from its source, because the cell ties its drain and gate to it.
        set down {}
        set up {}
        foreach cell $cells {
            set shape [dict get $cell shape]
            set cx [dict get $cell x]
            if {[dict get $cell dummy]} {
                lappend up [list [lindex [dict get $cell columns] 0] [snap [expr {$cx + [dict get $shape source]}]] [dict get $shape anchor]]
                continue
            }
            foreach net [dict get $cell columns] offset [dict get $shape columns] {
                lappend up [list $net [snap [expr {$cx + $offset}]] [dict get $shape anchor]]
            }
            foreach net [dict get $cell gates] offset [dict get $shape gates] {
                lappend down [list $net [snap [expr {$cx + $offset}]] [dict get $shape gateanchor]]
            }
        }
        set tiex [snap [expr {$ringx + $rule(ring) / 2.0}]]

        # Lay the gate band, then the row, then the source and drain band
        lassign [band $down $nets $twins $balance $cursor [lreverse $rank]] gates balance cursor
        set ringy [snap [expr {max($cursor + $rule(channel), $floor + $rule(rowgap)) + $rule(margin)}]]
        set diffy [snap [expr {$ringy + $rule(ring) + $rule(clearance) - $low}]]
        set ringy1 [snap [expr {$diffy + $high + $rule(clearance) + $rule(ring)}]]
        set tiey [snap [expr {$ringy1 - $rule(ring) / 2.0}]]
        lappend ties [list [dict get $row bulk] $tiex $tiey]
        set box [list $left [snap [expr {$ringy - $rule(margin)}]] [snap [expr {$ringx1 + $rule(margin)}]] [snap [expr {$ringy1 + $rule(margin)}]]]
        lappend up [list [dict get $row bulk] $tiex [snap [expr {$tiey - 0.16 - $diffy}]]]
        set floor [lindex $box 3]
        lassign [band $up $nets $twins $balance [expr {$floor + $rule(channel) - ($rule(trackpitch) - $rule(track))}] $rank] sources balance cursor
        foreach part {gates sources} direction {down up} {
            set feet {}
            foreach foot [dict get [set $part] feet] {
                lassign $foot net fx fy
                lappend feet [list $net $fx [snap [expr {$diffy + $fy}]] $direction]
            }
            dict set $part feet $feet
            lappend bands [set $part]
        }
        set cells [lmap cell $cells {dict set cell y $diffy}]
        dict set row cells $cells
        dict set row ring [list $ringx $ringy $ringx1 $ringy1]
        dict set row box $box
        dict set row well [expr {[dict get $row kind] eq "pfet" ? $box : {}}]
        dict set row gates [dict get $gates channel]
        dict set row channel [dict get $sources channel]
        lappend placed $row
    }
    set base [snap [expr {$cursor + $rule(margin)}]]

    # Gather each net's channels and feet
    set reach [dict create]
    set xs [dict create]
    foreach band $bands {
        dict for {net ty} [dict get $band channel] {
            dict lappend reach $net $ty
            dict lappend xs $net {*}[dict get $band spread $net]
        }
    }

    # Stand each spine near the median of its net's feet, a twin pair as two neighbouring columns
    set order {}
    foreach net [concat $first $nets] {
        if {$net ni $order && [dict exists $reach $net]} {
            lappend order $net
        }
    }
    set spines {}
    set spinex [dict create]
    set columns {}
    foreach net $order {
        if {[dict exists $spinex $net]} {
            continue
        }
        set partner [twin $twins $net]
        set group [list $net]
        if {$partner ne "" && [dict exists $reach $partner]} {
            lappend group $partner
        }
        set ys {}
        set feetx {}
        set needed 0
        foreach member $group {
            lappend ys {*}[dict get $reach $member]
            lappend feetx {*}[dict get $xs $member]
            if {$member in $ports || [llength [dict get $reach $member]] > 1} {
                set needed 1
            }
        }
        if {!$needed && [llength [lsort -unique $ys]] < 2} {
            continue
        }
        set y0 [snap [expr {[::tcl::mathfunc::min {*}$ys] - $rule(track) / 2.0 - 0.2}]]
        set y1 [snap [expr {[::tcl::mathfunc::max {*}$ys] + $rule(track) / 2.0 + 0.2}]]
        set reachx [expr {([llength $group] - 1) * $rule(spinepitch)}]
        set x [free_column [expr {[median $feetx] - $reachx / 2.0}] [llength $group] $y0 $y1 $columns]
        foreach member $group {
            dict set spinex $member $x
            lappend columns [list $x $y0 $y1]
            lappend spines [list $member $x $y0 $y1]
            foreach ty [dict get $reach $member] {
                lappend vias [list via3 $x $ty]
            }
            set x [snap [expr {$x + $rule(spinepitch)}]]
        }
    }
    foreach port $ports {
        if {![dict exists $spinex $port]} {
            error "port $port has no net in the device table"
        }
    }

    # Run each track over its feet and spine, and over its twin's where the twin shares the channel
    set stubs {}
    set tracks {}
    set pad [expr {max($rule(stub), $rule(spine)) / 2.0}]
    foreach band $bands {
        set channel [dict get $band channel]
        foreach foot [dict get $band feet] {
            lassign $foot net fx fy direction
            set ty [dict get $channel $net]
            if {$direction eq "up"} {
                lappend stubs [list $net $fx $fy [snap [expr {$ty + $rule(stubtop)}]]]
            } else {
                lappend stubs [list $net $fx [snap [expr {$ty - $rule(stubtop)}]] $fy]
            }
            lappend vias [list via2 $fx $ty]
        }
        dict for {net ty} $channel {
            set partner [twin $twins $net]
            set span [dict get $band spread $net]
            if {$partner ne "" && [dict exists $channel $partner]} {
                lappend span {*}[dict get $band spread $partner]
            }
            foreach member [list $net $partner] {
                if {[dict exists $spinex $member]} {
                    lappend span [dict get $spinex $member]
                }
            }
            set x0 [expr {[::tcl::mathfunc::min {*}$span] - $pad}]
            set x1 [expr {[::tcl::mathfunc::max {*}$span] + $pad}]
            set short [expr {$rule(trackmin) - ($x1 - $x0)}]
            if {$short > 0} {
                set x0 [expr {$x0 - $short / 2.0}]
                set x1 [expr {$x1 + $short / 2.0}]
            }
            lappend tracks [list $net [snap $x0] [snap $x1] $ty]
        }
    }

    # Bound the rows and the spines
    set x0 0.0
    set x1 $width
    foreach spine $spines {
        set x0 [expr {min($x0, [lindex $spine 1] - $rule(spine) / 2.0 - $rule(margin))}]
        set x1 [expr {max($x1, [lindex $spine 1] + $rule(spine) / 2.0 + $rule(margin))}]
    }
    return [dict create rows $placed nets $nets stubs $stubs ties $ties tracks $tracks vias $vias \
        spines $spines bbox [list [snap $x0] 0.0 [snap $x1] $base]]
}

# Read a device table and plan it
proc ::bbs::layoutplan::plan_table {path ports {twins {}} {options {}}} {
    return [plan [::bbs::devtable::read $path] $ports $twins $options]
}

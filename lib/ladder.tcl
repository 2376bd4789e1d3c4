# gm-C ladder model

package require Tcl 8.6
package provide bbs::ladder 1.0

namespace eval ::bbs::ladder {
    variable pi 3.14159265358979323846
}

# Instances of the seventh-order ladder: capacitors on nodes 1 to 7 and OTAs
# Each OTA is {name input output sign units}; input 0 is the filter input.
proc ::bbs::ladder::circuit {elements} {
    set capacitors {}
    foreach node {1 2 3 4 5 6 7} {
        set name [expr {$node % 2 ? "C$node" : "L$node"}]
        if {![dict exists $elements $name]} {
            error "ladder element $name is missing"
        }
        lappend capacitors [list $name $node $node [dict get $elements $name]]
    }
    foreach {name from to} {C2 1 3 C4 3 5 C6 5 7} {
        if {![dict exists $elements $name]} {
            error "ladder element $name is missing"
        }
        lappend capacitors [list $name $from $to [dict get $elements $name]]
    }

    set otas {{gin 0 1 1 2} {grs 1 1 -1 1}}
    foreach arm {2 4 6} {
        set left [expr {$arm - 1}]
        set right [expr {$arm + 1}]
        lappend otas [list g${arm}a $left $arm 1 1] [list g${arm}b $right $arm -1 1] \
            [list g${arm}c $arm $left -1 1] [list g${arm}d $arm $right 1 1]
    }
    lappend otas {grl 7 7 -1 1}
    dict create capacitors $capacitors otas $otas nodes 7
}

# Names of the twelve resonator OTAs
proc ::bbs::ladder::resonators {} {
    set names {}
    foreach arm {2 4 6} {
        foreach side {a b c d} {
            lappend names g$arm$side
        }
    }
    return $names
}

# Solve the complex nodal equations Y V = J by elimination with partial pivoting
proc ::bbs::ladder::solve {size yre yim jre jim} {
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        set best -1.0
        for {set row $col} {$row < $size} {incr row} {
            set index [expr {$row * $size + $col}]
            set m [expr {abs([lindex $yre $index]) + abs([lindex $yim $index])}]
            if {$m > $best} {
                set best $m
                set pivot $row
            }
        }
        if {$best == 0.0} {
            error "the ladder's nodal matrix is singular"
        }
        if {$pivot != $col} {
            for {set k 0} {$k < $size} {incr k} {
                set a [expr {$col * $size + $k}]
                set b [expr {$pivot * $size + $k}]
                set t [lindex $yre $a]; lset yre $a [lindex $yre $b]; lset yre $b $t
                set t [lindex $yim $a]; lset yim $a [lindex $yim $b]; lset yim $b $t
            }
            set t [lindex $jre $col]; lset jre $col [lindex $jre $pivot]; lset jre $pivot $t
            set t [lindex $jim $col]; lset jim $col [lindex $jim $pivot]; lset jim $pivot $t
        }
        set index [expr {$col * $size + $col}]
        set pr [lindex $yre $index]
        set pi [lindex $yim $index]
        set norm [expr {$pr * $pr + $pi * $pi}]
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set index [expr {$row * $size + $col}]
            set ar [lindex $yre $index]
            set ai [lindex $yim $index]
            if {$ar == 0.0 && $ai == 0.0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pi) / $norm}]
            set fi [expr {($ai * $pr - $ar * $pi) / $norm}]
            for {set k $col} {$k < $size} {incr k} {
                set a [expr {$row * $size + $k}]
                set b [expr {$col * $size + $k}]
                set br [lindex $yre $b]
                set bi [lindex $yim $b]
                lset yre $a [expr {[lindex $yre $a] - ($fr * $br - $fi * $bi)}]
                lset yim $a [expr {[lindex $yim $a] - ($fr * $bi + $fi * $br)}]
            }
            set br [lindex $jre $col]
            set bi [lindex $jim $col]
            lset jre $row [expr {[lindex $jre $row] - ($fr * $br - $fi * $bi)}]
            lset jim $row [expr {[lindex $jim $row] - ($fr * $bi + $fi * $br)}]
        }
    }

    # Substitute back
    set vre [lrepeat $size 0.0]
    set vim [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sr [lindex $jre $row]
        set si [lindex $jim $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set index [expr {$row * $size + $k}]
            set ar [lindex $yre $index]
            set ai [lindex $yim $index]
            set xr [lindex $vre $k]
            set xi [lindex $vim $k]
            set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
            set si [expr {$si - ($ar * $xi + $ai * $xr)}]
        }
        set index [expr {$row * $size + $row}]
        set pr [lindex $yre $index]
        set pi [lindex $yim $index]
        set norm [expr {$pr * $pr + $pi * $pi}]
        lset vre $row [expr {($sr * $pr + $si * $pi) / $norm}]
        lset vim $row [expr {($si * $pr - $sr * $pi) / $norm}]
    }
    list $vre $vim
}

# Nodal matrix and input currents for a unit input at normalised frequency w
# The OTA model is a dict: gm {re im} and yout {re im}, per unit, already at this frequency.
# Options: gm_scale, cap_scale, errors (dict of instance name to relative error), ota (the model),
# out_errors (instance to relative error of its output admittance alone, in place of its errors entry there),
# out_caps (instance to a capacitance added at its output, in units of C_u, outside cap_scale).
proc ::bbs::ladder::matrix {circuit w args} {
    set options [dict merge {gm_scale 1.0 cap_scale 1.0 errors {} out_errors {} out_caps {} ota {gm {1.0 0.0} yout {0.0 0.0}}} $args]
    set size [dict get $circuit nodes]
    set yre [lrepeat [expr {$size * $size}] 0.0]
    set yim $yre
    set jre [lrepeat $size 0.0]
    set jim $jre
    set errors [dict get $options errors]
    set out_errors [dict get $options out_errors]
    set out_caps [dict get $options out_caps]
    set scale [dict get $options cap_scale]

    # Stamp the capacitors
    foreach capacitor [dict get $circuit capacitors] {
        lassign $capacitor name from to value
        set value [expr {$value * $scale}]
        if {[dict exists $errors $name]} {
            set value [expr {$value * (1.0 + [dict get $errors $name])}]
        }
        set b [expr {$w * $value}]
        set i [expr {$from - 1}]
        set j [expr {$to - 1}]
        set index [expr {$i * $size + $i}]
        lset yim $index [expr {[lindex $yim $index] + $b}]
        if {$from != $to} {
            set index [expr {$j * $size + $j}]
            lset yim $index [expr {[lindex $yim $index] + $b}]
            set index [expr {$i * $size + $j}]
            lset yim $index [expr {[lindex $yim $index] - $b}]
            set index [expr {$j * $size + $i}]
            lset yim $index [expr {[lindex $yim $index] - $b}]
        }
    }

    # Stamp the OTAs: sign * gm * v(input) into the output, and the output admittance
    lassign [dict get $options ota gm] gr gi
    lassign [dict get $options ota yout] or oi
    set g0 [dict get $options gm_scale]
    foreach ota [dict get $circuit otas] {
        lassign $ota name input output sign units
        set factor [expr {$g0 * $units}]
        set out_factor $factor
        if {[dict exists $errors $name]} {
            set factor [expr {$factor * (1.0 + [dict get $errors $name])}]
            set out_factor $factor
        }
        if {[dict exists $out_errors $name]} {
            set out_factor [expr {$g0 * $units * (1.0 + [dict get $out_errors $name])}]
        }
        set o [expr {$output - 1}]
        set index [expr {$o * $size + $o}]
        lset yre $index [expr {[lindex $yre $index] + $out_factor * $or}]
        lset yim $index [expr {[lindex $yim $index] + $out_factor * $oi}]
        if {[dict exists $out_caps $name]} {
            lset yim $index [expr {[lindex $yim $index] + $w * [dict get $out_caps $name]}]
        }
        set tr [expr {$sign * $factor * $gr}]
        set ti [expr {$sign * $factor * $gi}]
        if {$input == 0} {
            lset jre $o [expr {[lindex $jre $o] + $tr}]
            lset jim $o [expr {[lindex $jim $o] + $ti}]
        } else {
            set index [expr {$o * $size + $input - 1}]
            lset yre $index [expr {[lindex $yre $index] - $tr}]
            lset yim $index [expr {[lindex $yim $index] - $ti}]
        }
    }
    list $size $yre $yim $jre $jim
}

# Node voltages for a unit input
proc ::bbs::ladder::voltages {circuit w args} {
    solve {*}[matrix $circuit $w {*}$args]
}

# Transimpedance from a unit current into each node to the output, by the transposed equations
proc ::bbs::ladder::transfers {circuit w args} {
    lassign [matrix $circuit $w {*}$args] size yre yim
    set tre {}
    set tim {}
    for {set row 0} {$row < $size} {incr row} {
        for {set col 0} {$col < $size} {incr col} {
            lappend tre [lindex $yre [expr {$col * $size + $row}]]
            lappend tim [lindex $yim [expr {$col * $size + $row}]]
        }
    }
    set unit [lrepeat $size 0.0]
    lset unit end 1.0
    solve $size $tre $tim $unit [lrepeat $size 0.0]
}

# Output over input, as {re im}
proc ::bbs::ladder::response {circuit w args} {
    lassign [voltages $circuit $w {*}$args] vre vim
    list [lindex $vre end] [lindex $vim end]
}

proc ::bbs::ladder::gain_db {circuit w args} {
    lassign [response $circuit $w {*}$args] re im
    expr {20.0 * log10(hypot($re, $im))}
}

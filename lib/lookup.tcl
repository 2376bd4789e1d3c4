# Device table lookup

package require Tcl 8.6
package provide bbs::lookup 1.0

source [file join [file dirname [file normalize [info script]]] devtable.tcl]
source [file join [file dirname [file normalize [info script]]] tables.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval ::bbs::lookup {
    variable quantities {id gm gds gmb cgg cgs cgd cdd vth}
    variable logarithmic {1 1 1 1 0 0 0 0 0}
    variable pi 3.14159265358979
    variable printed {vgs id_w gm_id gm_gds ft cgg_w}
    variable limits signoff/chanfilt.limits.toml
}

# Find the grid interval holding a value: {index weight}, weight 0 at index, 1 at index + 1
proc ::bbs::lookup::bracket {values x log name unit} {
    set count [llength $values]
    set low [lindex $values 0]
    set high [lindex $values end]
    set slack [expr {1e-9 * max(1.0, abs($low), abs($high))}]
    if {$x < $low - $slack || $x > $high + $slack} {
        error "$name = $x $unit is outside the table ([format %g $low] $unit to [format %g $high] $unit)"
    }
    if {$count == 1} {
        return {0 0.0}
    }
    set index 0
    while {$index < $count - 2 && $x >= [lindex $values $index+1]} {
        incr index
    }
    set left [lindex $values $index]
    set right [lindex $values $index+1]
    if {$log} {
        set weight [expr {log($x / $left) / log($right / $left)}]
    } else {
        set weight [expr {($x - $left) / ($right - $left)}]
    }
    return [list $index [expr {min(1.0, max(0.0, $weight))}]]
}

# Blend rows of quantities with weights, logarithmically where the quantity is positive
proc ::bbs::lookup::blend {rows weights} {
    variable logarithmic
    set result {}
    foreach log $logarithmic position {0 1 2 3 4 5 6 7 8} {
        set sum 0.0
        foreach row $rows weight $weights {
            set value [lindex $row $position]
            if {$log} {
                set sum [expr {$sum + $weight * log($value)}]
            } else {
                set sum [expr {$sum + $weight * $value}]
            }
        }
        lappend result [expr {$log ? exp($sum) : $sum}]
    }
    return $result
}

# Look up one finger at one bias
# Returns a dict: vgs (V), id_w (A/um), gm_id (1/V), gm_gds, ft (Hz), cgg_w (F/um), the per-finger
# id gm gds gmb cgg cgs cgd cdd vth, and the point itself (device corner l w vds vsb).
proc ::bbs::lookup::point {table args} {
    variable quantities
    variable pi

    # Read the options
    set options [dict create -w 5]
    set biases {}
    if {[llength $args] % 2} {
        error "lookup options come in pairs: $args"
    }
    foreach {option value} $args {
        if {$option ni {-l -w -vds -vsb -gmid -vgs -id_w}} {
            error "unknown lookup option '$option'"
        }
        if {![string is double -strict $value]} {
            error "lookup option $option needs a number, not '$value'"
        }
        if {$option in {-gmid -vgs -id_w}} {
            lappend biases $option
        }
        dict set options $option $value
    }
    foreach option {-l -vds -vsb} {
        if {![dict exists $options $option]} {
            error "lookup needs $option"
        }
    }
    if {[llength $biases] != 1} {
        error "lookup needs exactly one of -gmid, -vgs and -id_w"
    }
    set bias [lindex $biases 0]
    set target [dict get $options $bias]
    set l [dict get $options -l]
    set w [dict get $options -w]
    set vds [dict get $options -vds]
    set vsb [dict get $options -vsb]

    set header [dict get $table header]
    set device [dict get $header device]
    set corner [dict get $header corner]
    set grid [dict get $table grid]

    # Check the model bins before the table range
    ::bbs::devtable::check_size $device $w $l

    if {[catch {
        # Pick the finger width, never interpolated
        set iw [lsearch -exact -real [dict get $grid w] $w]
        if {$iw < 0} {
            error "finger width w = $w um is not in the table ([join [lmap v [dict get $grid w] {format %g $v}] {, }] um)"
        }

        # Place the point between grid values of L, VSB and VDS
        lassign [bracket [dict get $grid l] $l 1 l um] il tl
        lassign [bracket [dict get $grid vsb] $vsb 0 vsb V] ivsb tvsb
        lassign [bracket [dict get $grid vds] $vds 0 vds V] ivds tvds
        set curves {}
        set weights {}
        foreach {dl wl} [list 0 [expr {1 - $tl}] 1 $tl] {
            foreach {dvsb wvsb} [list 0 [expr {1 - $tvsb}] 1 $tvsb] {
                foreach {dvds wvds} [list 0 [expr {1 - $tvds}] 1 $tvds] {
                    set weight [expr {$wl * $wvsb * $wvds}]
                    if {$weight > 0} {
                        lappend curves [::bbs::tables::curve $table [expr {$il + $dl}] $iw \
                            [expr {$ivsb + $dvsb}] [expr {$ivds + $dvds}]]
                        lappend weights $weight
                    }
                }
            }
        }

        # Blend id and gm along VGS, which is all the solve for the gate needs
        set count [llength [dict get $grid vgs]]
        set gates [dict get $grid vgs]
        set sweep {}
        if {$bias ne "-vgs"} {
            for {set k 0} {$k < $count} {incr k} {
                set id 0.0
                set gm 0.0
                foreach curve $curves weight $weights {
                    lassign [lindex $curve $k] - current transconductance
                    set id [expr {$id + $weight * log($current)}]
                    set gm [expr {$gm + $weight * log($transconductance)}]
                }
                lappend sweep [list [expr {exp($id)}] [expr {exp($gm)}]]
            }
        }

        # Solve for the gate voltage along VGS
        switch -- $bias {
            -vgs {
                lassign [bracket $gates $target 0 vgs V] k t
            }
            -gmid {
                lassign [solve_gmid $sweep $gates $target] k t
            }
            -id_w {
                lassign [solve_current $sweep $gates $target $w] k t
            }
        }

        # Blend every quantity at the grid gates on either side
        if {$count == 1} {
            set values [blend [lmap curve $curves {lrange [lindex $curve 0] 1 end}] $weights]
            set vgs [lindex $gates 0]
        } else {
            if {$k == $count - 1} {
                set k [expr {$count - 2}]
                set t 1.0
            }
            set pair {}
            foreach index [list $k [expr {$k + 1}]] {
                lappend pair [blend [lmap curve $curves {lrange [lindex $curve $index] 1 end}] $weights]
            }
            set values [blend $pair [list [expr {1 - $t}] $t]]
            set vgs [expr {(1 - $t) * [lindex $gates $k] + $t * [lindex $gates $k+1]}]
        }
    } message]} {
        error "$device $corner: $message"
    }

    # Collect the figures
    set result [dict create device $device corner $corner l $l w $w vds $vds vsb $vsb vgs $vgs]
    foreach name $quantities value $values {
        dict set result $name $value
    }
    lassign $values id gm gds gmb cgg
    dict set result id_w [expr {$id / $w}]
    dict set result gm_id [expr {$gm / $id}]
    dict set result gm_gds [expr {$gm / $gds}]
    dict set result ft [expr {$gm / (2 * $pi * $cgg)}]
    dict set result cgg_w [expr {$cgg / $w}]
    return $result
}

# Find the gate voltage of a gm/id on the branch above the gm/id peak: {index weight}
# ln(gm/id) is linear between grid points, because id and gm both blend logarithmically.
proc ::bbs::lookup::solve_gmid {sweep gates target} {
    set ratios [lmap row $sweep {expr {[lindex $row 1] / [lindex $row 0]}}]
    set peak 0
    for {set k 1} {$k < [llength $ratios]} {incr k} {
        if {[lindex $ratios $k] > [lindex $ratios $peak]} {
            set peak $k
        }
    }
    set largest [lindex $ratios $peak]
    set smallest [::tcl::mathfunc::min {*}[lrange $ratios $peak end]]
    set slack [expr {1e-9 * $largest}]
    if {$target > $largest + $slack} {
        error "gm/id = $target /V is above the largest the device reaches at this point\
            ([format %.4g $largest] /V at vgs = [format %g [lindex $gates $peak]] V)"
    }
    if {$target < $smallest - $slack} {
        error "gm/id = $target /V is below the smallest in the table at this point\
            ([format %.4g $smallest] /V)"
    }
    for {set k $peak} {$k < [llength $ratios] - 1} {incr k} {
        set upper [lindex $ratios $k]
        set lower [lindex $ratios $k+1]
        if {$target <= $upper + $slack && $target >= $lower - $slack} {
            if {$upper == $lower} {
                return [list $k 0.0]
            }
            set t [expr {log($upper / $target) / log($upper / $lower)}]
            return [list $k [expr {min(1.0, max(0.0, $t))}]]
        }
    }
    return [list $peak 0.0]
}

# Find the gate voltage of a current per um of width: {index weight}
proc ::bbs::lookup::solve_current {sweep gates target w} {
    set currents [lmap row $sweep {expr {[lindex $row 0] / $w}}]
    set low [lindex $currents 0]
    set high [lindex $currents end]
    set slack [expr {1e-9 * $target}]
    if {$target < $low - $slack || $target > $high + $slack} {
        error "id_w = $target A/um is outside the table at this point ([format %.4g $low] A/um to [format %.4g $high] A/um)"
    }
    for {set k 0} {$k < [llength $currents] - 1} {incr k} {
        set left [lindex $currents $k]
        set right [lindex $currents $k+1]
        if {$target >= $left - $slack && $target <= $right + $slack} {
            if {$left == $right} {
                return [list $k 0.0]
            }
            set t [expr {log($target / $left) / log($right / $left)}]
            return [list $k [expr {min(1.0, max(0.0, $t))}]]
        }
    }
    error "id_w = $target A/um is not reached at this point, the current does not rise with vgs"
}

proc ::bbs::lookup::usage {} {
    return "usage: bbs lookup DEVICE --corner C --l L --vds V --vsb V \[--w FINGER\] (--gmid X | --vgs V | --id_w X) \[--limits FILE\]"
}

# Command line: look up one point and print its figures
proc ::bbs::lookup::main {root arguments} {
    variable printed
    variable limits
    if {![llength $arguments]} {
        error "no device given. [usage]"
    }
    set device [lindex $arguments 0]
    if {[string match -* $device]} {
        error "the device comes first, not '$device'. [usage]"
    }
    if {$device ni $::bbs::devtable::models} {
        error "unknown device '$device', one of [join $::bbs::devtable::models {, }] expected"
    }

    # Read the options
    set values [dict create]
    set rest [lrange $arguments 1 end]
    for {set index 0} {$index < [llength $rest]} {incr index} {
        set option [lindex $rest $index]
        if {$option ni {--corner --l --w --vds --vsb --gmid --vgs --id_w --limits}} {
            error "unknown argument '$option'. [usage]"
        }
        if {[dict exists $values $option]} {
            error "$option is given twice"
        }
        incr index
        if {$index >= [llength $rest] || [string match --* [lindex $rest $index]]} {
            error "$option needs a value"
        }
        set value [lindex $rest $index]
        if {$option eq "--corner"} {
            if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                error "bad corner name '$value'"
            }
        } elseif {$option ne "--limits" && ![string is double -strict $value]} {
            error "$option needs a number, not '$value'"
        }
        dict set values $option $value
    }
    foreach option {--corner --l --vds --vsb} {
        if {![dict exists $values $option]} {
            error "$option is missing. [usage]"
        }
    }
    set biases [lmap option {--gmid --vgs --id_w} {
        if {[dict exists $values $option]} {set option} else continue
    }]
    if {[llength $biases] != 1} {
        error "exactly one of --gmid, --vgs and --id_w is needed, [llength $biases] given"
    }

    # Take only a corner of the limits file, whose tables bbs tables builds
    set file [expr {[dict exists $values --limits] ? [dict get $values --limits] : $limits}]
    set names [::bbs::corners::names [::bbs::corners::read [file join $root $file]]]
    set corner [dict get $values --corner]
    if {$corner ni $names} {
        error "corner '$corner' is not in $file, whose corners are [join $names {, }]"
    }
    if {$file ne $limits && ![file exists [file join $root build tables $corner $device.tsv]]} {
        error "no table for $device at corner $corner, run 'tclsh bin/bbs tables --limits $file --corner $corner --device $device' first"
    }

    # Look up and print
    set table [::bbs::tables::load $root $device $corner]
    set request [list -l [dict get $values --l] -vds [dict get $values --vds] -vsb [dict get $values --vsb]]
    if {[dict exists $values --w]} {
        lappend request -w [dict get $values --w]
    }
    set bias [lindex $biases 0]
    lappend request [string range $bias 1 end] [dict get $values $bias]
    set result [point $table {*}$request]
    foreach name $printed {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

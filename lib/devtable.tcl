# Device table reader

package require Tcl 8.6
package provide bbs::devtable 1.0

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval ::bbs::devtable {
    variable columns {name model d g s b w l m group}
    variable models {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}
}

# Size limits per model: W and L in um, the outer edges of the bins in the kit's continuous models
proc ::bbs::devtable::limits {model} {
    switch -- $model {
        nfet_01v8_lvt {return {wmin 0.42 wmax 1010 lmin 0.15 lmax 20.2}}
        pfet_01v8_lvt {return {wmin 0.42 wmax 1010 lmin 0.35 lmax 20.2}}
        nfet_03v3_nvt {return {wmin 0.42 wmax 101 lmin 0.5 lmax 0.9}}
    }
    error "unknown model '$model'"
}

proc ::bbs::devtable::check_size {model w l} {
    set lim [limits $model]
    if {$w < [dict get $lim wmin] || $w > [dict get $lim wmax]} {
        error "$model: W = $w um has no model bin"
    }
    if {$l < [dict get $lim lmin] - 1e-9 || $l > [dict get $lim lmax] + 1e-9} {
        error "$model: L = $l um has no model bin"
    }
}

# Read a table into a list of dicts, one per device, in file order
proc ::bbs::devtable::read {path} {
    variable columns
    variable models
    set devices {}
    set names {}
    set header 0
    foreach {lineno line} [::bbs::files::lines $path "device table"] {
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} {
                error "device table $path:$lineno: header must be '[join $columns { }]'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "device table $path:$lineno: [llength $fields] fields, [llength $columns] expected"
        }
        set device {}
        foreach key $columns value $fields {
            dict set device $key $value
        }
        dict with device {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                error "device table $path:$lineno: bad name '$name'"
            }
            if {$name in $names} {
                error "device table $path:$lineno: $name appears twice"
            }
            if {$model ni $models} {
                error "device table $path:$lineno: unknown model '$model'"
            }
            foreach net [list $d $g $s $b] {
                if {![regexp {^[a-z][a-z0-9_]*(\[[0-9]+\])?$} $net]} {
                    error "device table $path:$lineno: bad net name '$net'"
                }
            }
            foreach number [list $w $l] {
                if {![string is double -strict $number] || $number <= 0} {
                    error "device table $path:$lineno: bad size '$number'"
                }
            }
            if {![string is integer -strict $m] || $m < 1} {
                error "device table $path:$lineno: bad finger count '$m'"
            }
        }
        if {[catch {check_size [dict get $device model] [dict get $device w] [dict get $device l]} message]} {
            error "device table $path:$lineno: $message"
        }
        lappend names [dict get $device name]
        lappend devices $device
    }
    if {!$header} {
        error "device table $path: no header line"
    }
    if {[llength $devices] == 0} {
        error "device table $path: no devices"
    }
    return $devices
}

# Nets of a table, sorted
proc ::bbs::devtable::nets {devices} {
    set nets {}
    foreach device $devices {
        foreach key {d g s b} {
            lappend nets [dict get $device $key]
        }
    }
    return [lsort -unique $nets]
}

# Corner reader for the locked limits file

package require Tcl 8.6
package provide bbs::corners 1.0

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval ::bbs::corners {
    variable keys {name process vdd temp}
}

# Read every [[corner]] table of a limits file into a list of dicts, in file order
proc ::bbs::corners::read {path} {
    set text [::bbs::files::slurp $path "limits file"]

    set corners {}
    set current ""
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Start or end a corner table
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend corners [finish $path $current]
            }
            set current [expr {$line eq "\[\[corner\]\]" ? [dict create line $lineno] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }

        # Take one key of a corner
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "limits file $path:$lineno: cannot read '$line'"
        }
        set value [string trim $value]
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {[string index $value 0] eq "\{"} {
            set value [inline $path $lineno $value]
        } elseif {![string is double -strict $value]} {
            error "limits file $path:$lineno: cannot read value '$value' of $key"
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend corners [finish $path $current]
    }
    if {![llength $corners]} {
        error "limits file $path: no \[\[corner\]\] tables"
    }
    return $corners
}

# Check that a corner has every key the tool needs
proc ::bbs::corners::finish {path corner} {
    variable keys
    foreach key $keys {
        if {![dict exists $corner $key]} {
            error "limits file $path:[dict get $corner line]: corner without '$key'"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "limits file $path:[dict get $corner line]: $key is not a number"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "limits file $path:[dict get $corner line]: unknown process '[dict get $corner process]'"
    }
    return $corner
}

# Read an inline table such as {iptat_ua = 25.0, iconst_ua = 50.0}
proc ::bbs::corners::inline {path lineno value} {
    if {![regexp {^\{(.*)\}$} $value -> body]} {
        error "limits file $path:$lineno: cannot read '$value'"
    }
    set result {}
    foreach item [split $body ,] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $item -> key number]
            || ![string is double -strict $number]} {
            error "limits file $path:$lineno: cannot read '$item'"
        }
        dict set result $key $number
    }
    return $result
}

# One corner by name
proc ::bbs::corners::get {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner '$name' in the specification (corners: [join [names $corners] {, }])"
}

proc ::bbs::corners::names {corners} {
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    return $names
}

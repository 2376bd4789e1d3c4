# Device table reader

package require Tcl 8.6
package provide bbs::tables 1.0

source [file join [file dirname [file normalize [info script]]] files.tcl]

# A table value is a dict:
#   path    the file it was read from
#   serial  a number unique to this read, for caches keyed on the table
#   header  dict of the header keys, values as written
#   grid    dict with l, w, vsb, vds and vgs, each a list of numbers (w is the finger width)
#   rows    the data lines in file order, unsplit
# Rows stay as text until a sweep is asked for (see curve), because 230,000 split rows
# would take several hundred MB of Tcl objects.
namespace eval ::bbs::tables {
    variable keys {device corner process temp vdd kit library ngspice finger_width l vsb vds vgs diffusion rows}
    variable columns {l w vsb vds vgs id gm gds gmb cgg cgs cgd cdd vth}
    variable axes {l finger_width vsb vds vgs}
    variable kit sky130A

    # Keep the caches when this file is sourced again
    variable serial
    variable loaded
    variable curves
    if {![info exists serial]} {
        set serial 0
        array set loaded {}
        array set curves {}
    }
}

# Read and check one table file
proc ::bbs::tables::read {path {expect {}}} {
    variable keys
    variable columns
    variable axes
    variable kit
    variable serial

    if {![file exists $path]} {
        error "table $path: no such file"
    }
    set text [::bbs::files::slurp $path table]
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set count [llength $lines]

    # Skip title comments above the first key
    set index 0
    while {$index < $count} {
        set line [lindex $lines $index]
        if {![string match "#*" $line] || [string first \t $line] >= 0} {
            break
        }
        incr index
    }

    # Take the header keys in order
    set header [dict create]
    foreach key $keys {
        set lineno [expr {$index + 1}]
        if {$index >= $count} {
            error "table $path:$lineno: file ends before header key '$key'"
        }
        set line [lindex $lines $index]
        if {![regexp {^# ([A-Za-z_]+)\t(.*)$} $line -> found value] || $found ne $key} {
            header_order $path $lines $index $key
        }
        dict set header $key $value
        set keyline($key) $lineno
        incr index
    }

    # Compare with the expected device, corner and kit
    if {[dict get $header kit] ne $kit} {
        error "table $path:$keyline(kit): kit is '[dict get $header kit]', only $kit tables are read"
    }
    foreach key {device corner kit} {
        if {[dict exists $expect $key] && [dict get $header $key] ne [dict get $expect $key]} {
            error "table $path:$keyline($key): $key is '[dict get $header $key]', '[dict get $expect $key]' expected"
        }
    }
    foreach key {temp vdd} {
        if {![string is double -strict [dict get $header $key]]} {
            error "table $path:$keyline($key): $key '[dict get $header $key]' is not a number"
        }
    }

    # Check each grid axis: numbers, ascending
    set grid [dict create]
    set spelling [dict create]
    set size 1
    foreach key $axes {
        set values [dict get $header $key]
        if {[catch {llength $values}] || [llength $values] == 0} {
            error "table $path:$keyline($key): $key grid is empty or not a list"
        }
        set previous ""
        foreach value $values {
            if {![string is double -strict $value]} {
                error "table $path:$keyline($key): $key grid value '$value' is not a number"
            }
            if {$previous ne "" && $value <= $previous} {
                error "table $path:$keyline($key): $key grid is not ascending at '$value'"
            }
            set previous $value
        }
        dict set spelling $key $values
        dict set grid [expr {$key eq "finger_width" ? "w" : $key}] [lmap value $values {expr {double($value)}}]
        set size [expr {$size * [llength $values]}]
    }
    set rows [dict get $header rows]
    if {![string is entier -strict $rows] || $rows < 0} {
        error "table $path:$keyline(rows): rows '$rows' is not a count"
    }
    if {$rows != $size} {
        error "table $path:$keyline(rows): rows is $rows, the grid has $size combinations"
    }

    # Check the column line
    set lineno [expr {$index + 1}]
    if {[lindex $lines $index] ne [join $columns \t]} {
        if {$index >= $count} {
            error "table $path:$lineno: file ends before the column line"
        }
        error "table $path:$lineno: column line must be '[join $columns { }]', tab separated"
    }
    incr index
    set first $index

    # Walk the grid in file order, one row per combination
    # Each line is matched against its expected grid fields followed by at least nine more
    # tabs, and the exact field count is settled per block below.
    set width [llength $columns]
    set more [string repeat "\t*" [expr {$width - 5}]]
    set vgsTails [lmap value [dict get $spelling vgs] {string cat $value $more}]
    foreach l [dict get $spelling l] {
        foreach w [dict get $spelling finger_width] {
            foreach vsb [dict get $spelling vsb] {
                foreach vds [dict get $spelling vds] {
                    set prefix "$l\t$w\t$vsb\t$vds\t"
                    foreach tail $vgsTails {
                        if {![string match $prefix$tail [lindex $lines $index]]} {
                            check_row $path $index $count [lindex $lines $index] $rows [expr {$index - $first}] \
                                [list $l $w $vsb $vds [string range $tail 0 end-[string length $more]]]
                        }
                        incr index
                    }
                }
            }
        }
    }

    # Check numbers and signs a block of rows at a time
    set block 1000
    for {set start $first} {$start < $index} {incr start $block} {
        set stop [expr {min($start + $block, $index) - 1}]
        set fields [split [join [lrange $lines $start $stop] \t] \t]
        if {[llength $fields] != ($stop - $start + 1) * $width
            || [catch {::tcl::mathop::+ {*}$fields} sum] || !($sum > -1e300 && $sum < 1e300)} {
            check_block $path $lines $start $stop
        }
        foreach {- - - - - id gm gds gmb - - - - -} $fields {
            if {$id <= 0 || $gm <= 0 || $gds <= 0 || $gmb <= 0} {
                check_block $path $lines $start $stop
            }
        }
    }

    # Check the end line against the row count
    set lineno [expr {$index + 1}]
    set line [lindex $lines $index]
    if {$index >= $count} {
        error "table $path:$lineno: no '# end' line, the file is truncated"
    }
    if {![regexp {^# end\t(\d+)$} $line -> ended]} {
        if {[string match "#*" $line]} {
            error "table $path:$lineno: '# end<tab>$rows' expected, found '$line'"
        }
        error "table $path:$lineno: more data rows than the $rows the header states"
    }
    if {$ended != $rows} {
        error "table $path:$lineno: end line says $ended rows, the header states $rows"
    }
    if {$index + 1 < $count} {
        error "table $path:[expr {$lineno + 1}]: text after the end line"
    }

    return [dict create path $path serial [incr serial] header $header grid $grid \
        rows [lrange $lines $first [expr {$first + $rows - 1}]]]
}

# Explain a header line that is not the key expected there
proc ::bbs::tables::header_order {path lines index key} {
    set lineno [expr {$index + 1}]
    set line [lindex $lines $index]
    set later [lsearch -glob [lrange $lines $index [expr {$index + 20}]] "# $key\t*"]
    if {$later > 0} {
        error "table $path:$lineno: header key '$key' out of order, found at line [expr {$lineno + $later}]"
    }
    if {[regexp {^# ([A-Za-z_]+)\t} $line -> found]} {
        error "table $path:$lineno: header key '$key' missing, '$found' found in its place"
    }
    error "table $path:$lineno: header key '$key' missing"
}

# Explain a row that does not start with the expected grid fields
proc ::bbs::tables::check_row {path index count line rows done expected} {
    variable columns
    set lineno [expr {$index + 1}]
    if {$index >= $count} {
        error "table $path:$lineno: file ends after $done of $rows rows, it is truncated"
    }
    if {[string match "# end*" $line]} {
        error "table $path:$lineno: end line after $done of $rows rows, the table is short"
    }
    set fields [split $line \t]
    if {[llength $fields] < [llength $columns] && $index == $count - 1} {
        error "table $path:$lineno: file ends inside row [expr {$done + 1}] of $rows, it is truncated"
    }
    if {[llength $fields] != [llength $columns]} {
        error "table $path:$lineno: [llength $fields] fields, [llength $columns] expected"
    }

    # Compare numerically, for tables spelt unlike their header
    foreach name {l w vsb vds vgs} field [lrange $fields 0 4] value $expected {
        if {![string is double -strict $field]
            || abs($field - $value) > 1e-9 * max(1.0, abs($value))} {
            set next [join [lmap n {l w vsb vds vgs} v $expected {string cat "$n " $v}] {, }]
            error "table $path:$lineno: row at $name = $field, the grid expects $next here"
        }
    }
}

# Find the first bad row of a block: field count, number or sign
proc ::bbs::tables::check_block {path lines start stop} {
    variable columns
    for {set index $start} {$index <= $stop} {incr index} {
        set lineno [expr {$index + 1}]
        set fields [split [lindex $lines $index] \t]
        if {[llength $fields] != [llength $columns]} {
            error "table $path:$lineno: [llength $fields] fields, [llength $columns] expected"
        }
        foreach name $columns field $fields {
            if {![string is double -strict $field] || [catch {expr {$field * 1.0}} value]
                || !($value > -1e300 && $value < 1e300)} {
                error "table $path:$lineno: $name '$field' is not a number"
            }
        }
        foreach name {id gm gds gmb} field [lrange $fields 5 8] {
            if {$field <= 0} {
                error "table $path:$lineno: $name '$field' is not positive"
            }
        }
    }
    error "table $path:[expr {$start + 1}]-[expr {$stop + 1}]: rows are not numbers"
}

# Load the table of a device and corner from the build folder, once per process
proc ::bbs::tables::load {root device corner} {
    variable loaded
    variable kit
    set path [file normalize [file join $root build tables $corner $device.tsv]]
    if {[info exists loaded($path)]} {
        return $loaded($path)
    }
    if {![file exists $path]} {
        error "no table for $device at corner $corner ($path), run 'tclsh bin/bbs tables --corner $corner' first"
    }
    set loaded($path) [read $path [dict create device $device corner $corner kit $kit]]
    return $loaded($path)
}

# Return one VGS sweep as a list of rows {vgs id gm gds gmb cgg cgs cgd cdd vth}, by axis indices
proc ::bbs::tables::curve {table il iw ivsb ivds} {
    variable curves
    set key [dict get $table serial],$il,$iw,$ivsb,$ivds
    if {[info exists curves($key)]} {
        return $curves($key)
    }
    set grid [dict get $table grid]
    set nvgs [llength [dict get $grid vgs]]
    set block [expr {(($il * [llength [dict get $grid w]] + $iw) * [llength [dict get $grid vsb]] + $ivsb) \
        * [llength [dict get $grid vds]] + $ivds}]
    set start [expr {$block * $nvgs}]
    set curve {}
    foreach line [lrange [dict get $table rows] $start [expr {$start + $nvgs - 1}]] {
        lappend curve [lrange [split $line \t] 4 end]
    }
    set curves($key) $curve
    return $curve
}

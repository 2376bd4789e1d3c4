# Device table reader

package require Tcl 8.6
package provide bbs::tables 1.0

source [file join [file dirname [file normalize [info script]]] files.tcl]

# A table value is a dict:
#   path    the file it was read from
#   serial  a number unique to this read, for caches keyed on the table
#   header  dict of the header keys, values as written
#   grid    dict with l, w, vsb, vds and vgs, each a list of numbers (w is the finger width)
#   count   the number of data rows
#   payload the rows in file order as little-endian doubles, one record of every column a row
# Rows are kept packed until a sweep is asked for (see curve), because 230,000 split rows
# would take several hundred MB of Tcl objects.
namespace eval ::bbs::tables {
    variable keys {device corner process temp vdd kit library ngspice finger_width l vsb vds vgs diffusion rows}
    variable columns {l w vsb vds vgs id gm gds gmb cgg cgs cgd cdd vth}
    variable axes {l finger_width vsb vds vgs}
    variable kit sky130A
    variable magic "bbs table cache 1"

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

    # Check numbers and signs a block of rows at a time, and pack them
    set block 1000
    set payload ""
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
        append payload [binary format q* $fields]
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
        count $rows payload $payload]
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
# The parsed form is kept beside the table (DEVICE.cache) and used while it matches the table.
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
    set expect [dict create device $device corner $corner kit $kit]
    set source [fingerprint $path]
    set cache [cache_path $path]
    if {[file exists $cache] && ![catch {cached $cache $source $expect} table]} {
        set loaded($path) $table
        return $table
    }
    if {[file exists $cache]} {
        puts stderr "tables: [file tail $cache] refused ($table), reading [file tail $path]"
    }
    set table [read $path $expect]
    store $cache $source $table
    set loaded($path) $table
    return $table
}

proc ::bbs::tables::cache_path {path} {
    return [file rootname $path].cache
}

# Size and CRC-32 of a table file, which a cache must match
proc ::bbs::tables::fingerprint {path} {
    if {[catch {open $path rb} fh]} {
        error "table $path: cannot read"
    }
    set bytes [::read $fh]
    close $fh
    return [list [string length $bytes] [zlib crc32 $bytes]]
}

# Write the parsed form of a table, renamed into place only when complete
# Two processes may store the same table at once; each writes its own part file.
proc ::bbs::tables::store {cache source table} {
    variable magic
    set meta [list source $source header [dict get $table header] grid [dict get $table grid] \
        count [dict get $table count]]
    set payload [dict get $table payload]
    set meta [encoding convertto utf-8 $meta]
    set crc [zlib crc32 $payload [zlib crc32 $meta]]
    set part $cache.[pid].part
    if {[catch {
        set fh [open $part wb]
        puts -nonewline $fh "$magic [string length $meta] [string length $payload] $crc\n"
        puts -nonewline $fh $meta
        puts -nonewline $fh $payload
        close $fh
        file rename -force $part $cache
    } message]} {
        catch {file delete $part}
        puts stderr "tables: cannot write [file tail $cache] ($message), the table will be read again next time"
    }
}

# Read a parsed form, or fail saying why it cannot stand for the table
proc ::bbs::tables::cached {cache source expect} {
    variable magic
    variable columns
    variable serial
    if {[catch {open $cache rb} fh]} {
        error "cannot read"
    }
    set first [gets $fh]

    # Check the lengths and checksum before trusting any field
    if {![regexp "^$magic (\\d+) (\\d+) (\\d+)\$" $first -> length bytes crc]} {
        close $fh
        error "not a table cache"
    }
    set meta [::read $fh $length]
    set payload [::read $fh]
    close $fh
    if {[string length $meta] < $length || [string length $payload] < $bytes} {
        error "truncated, [expr {[string length $meta] + [string length $payload]}] of [expr {$length + $bytes}] bytes"
    }
    if {[string length $payload] > $bytes} {
        error "garbled, [expr {[string length $payload] - $bytes}] bytes after the end"
    }
    if {[zlib crc32 $payload [zlib crc32 $meta]] != $crc} {
        error "garbled, checksum differs"
    }
    set meta [encoding convertfrom utf-8 $meta]
    if {[catch {dict size $meta}] || ![dict exists $meta source] || ![dict exists $meta header]
        || ![dict exists $meta grid] || ![dict exists $meta count]} {
        error "garbled, no header"
    }

    # Compare with the table it was made from
    if {[dict get $meta source] ne $source} {
        error "stale, the table has changed"
    }
    foreach key [dict keys $expect] {
        if {![dict exists $meta header $key] || [dict get $meta header $key] ne [dict get $expect $key]} {
            error "made for another $key"
        }
    }

    # Check the packed rows against the grid
    set count [dict get $meta count]
    if {[catch {
        set size 1
        foreach axis {l w vsb vds vgs} {
            set size [expr {$size * [llength [dict get $meta grid $axis]]}]
        }
    }] || ![string is entier -strict $count] || $count != $size} {
        error "garbled, the row count does not fit the grid"
    }
    if {[string length $payload] != $count * [llength $columns] * 8} {
        error "garbled, [string length $payload] bytes of rows for $count rows"
    }
    return [dict create path [file rootname $cache].tsv serial [incr serial] header [dict get $meta header] \
        grid [dict get $meta grid] count $count payload $payload]
}

# Return one VGS sweep as a list of rows {vgs id gm gds gmb cgg cgs cgd cdd vth}, by axis indices
proc ::bbs::tables::curve {table il iw ivsb ivds} {
    variable curves
    variable columns
    set key [dict get $table serial],$il,$iw,$ivsb,$ivds
    if {[info exists curves($key)]} {
        return $curves($key)
    }
    set grid [dict get $table grid]
    set nvgs [llength [dict get $grid vgs]]
    set block [expr {(($il * [llength [dict get $grid w]] + $iw) * [llength [dict get $grid vsb]] + $ivsb) \
        * [llength [dict get $grid vds]] + $ivds}]
    set width [llength $columns]
    binary scan [dict get $table payload] @[expr {$block * $nvgs * $width * 8}]q[expr {$nvgs * $width}] values
    set curve {}
    for {set start 4} {$start < [llength $values]} {incr start $width} {
        lappend curve [lrange $values $start [expr {$start + $width - 5}]]
    }
    set curves($key) $curve
    return $curve
}

# DAC bench measurements

source [file join [file dirname [file dirname [file normalize [info script]]]] lib dac.tcl]

namespace eval dacbench {
    variable fields {code unit_ua gm_us}
    variable parameters {SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_IPTAT_UA SIGNOFF_ICONST_UA}
}

# Read the unit current (uA) and gm (uS) of every code from the deck's dac.txt
# Returns a dict: units and gms, each a list in code order from 0.
proc dacbench::read_codes {path} {
    variable fields
    if {![file readable $path]} {
        error "DAC run $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    # Take every line as one name and number, in the deck's order
    set values {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "DAC run $path line $lineno: '$line' is not 'name = number'"
        }
        lappend values $lineno $name $value
    }

    # Check the records: code, unit_ua and gm_us, codes 0 to 31 in order
    set width [llength $fields]
    set count [expr {[llength $values] / 3}]
    if {$count != $::bbs::dac::codes * $width} {
        error "DAC run $path holds $count values, $::bbs::dac::codes codes of $width expected"
    }
    set units {}
    set gms {}
    set index 0
    foreach {lineno name value} $values {
        set expected [lindex $fields [expr {$index % $width}]]
        set code [expr {$index / $width}]
        if {$name ne $expected} {
            error "DAC run $path line $lineno: $name found where $expected of code $code was expected"
        }
        switch -- $name {
            code {
                if {$value != $code} {
                    error "DAC run $path line $lineno: code $value found where code $code was expected"
                }
            }
            unit_ua - gm_us {
                if {$value <= 0} {
                    error "DAC run $path line $lineno: $name of code $code is $value, not positive"
                }
                if {$name eq "unit_ua"} {
                    lappend units $value
                } else {
                    lappend gms $value
                }
            }
        }
        incr index
    }
    dict create units $units gms $gms
}

# Corner of the run from the variables that signoff sets
proc dacbench::corner {} {
    variable parameters
    foreach name $parameters {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so the ideal DAC current cannot be worked out"
        }
    }
    foreach name [lrange $parameters 1 end] {
        if {![string is double -strict $::env($name)]} {
            error "$name is '$::env($name)', not a number"
        }
    }
    dict create name $::env(SIGNOFF_CORNER) temp $::env(SIGNOFF_TEMP) \
        params [dict create iptat_ua $::env(SIGNOFF_IPTAT_UA) iconst_ua $::env(SIGNOFF_ICONST_UA)]
}

# Unit current (uA) of the ideal DAC and reference mix at every code
proc dacbench::ideal_units {spec corner} {
    set scale [expr {[dict get $spec nominal_ua] * [::bbs::dac::mix $corner $spec [dict get $spec phi]]}]
    lmap ratio [::bbs::dac::ratios [dict get $spec span] [dict get $spec low]] {
        expr {$scale * $ratio}
    }
}

# Figures of a run, in print order
proc dacbench::figures {codes spec corner} {
    set gms [dict get $codes gms]
    set units [dict get $codes units]
    set ideal [ideal_units $spec $corner]
    set rows [::bbs::dac::steps $gms [dict get $spec gm_range_min] [dict get $spec gm_step_max_pct]]
    set result [list gm_step_max_pct [dict get $rows step_max_pct] gm_step_at [dict get $rows step_at] \
        gm_range [dict get $rows range] monotonic [dict get $rows monotonic]]
    foreach code {0 31} {
        lappend result gm_code${code}_us [lindex $gms $code] unit_code${code}_ua [lindex $units $code] \
            unit_err_code${code}_pct [expr {100.0 * ([lindex $units $code] / [lindex $ideal $code] - 1.0)}]
    }
    return $result
}

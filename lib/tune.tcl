# Calibration search of the tuning code

package require Tcl 8.6
package provide bbs::tune 1.0

namespace eval ::bbs::tune {
    variable target 4.5
    variable low 3.0
    variable high 6.0
    variable codes 32

    # Below the floor the tone is inside the passband, where the curve follows the ripple,
    # and above the ceiling it is in the stopband, where the curve follows the notches
    variable floor 1.0
    variable ceiling 40.0
}

# Calibration figure of one code, read once
proc ::bbs::tune::value {measure code} {
    upvar 1 seen seen
    if {![dict exists $seen $code]} {
        set figure [{*}$measure $code]
        if {![string is double -strict $figure] || $figure != $figure} {
            error "code $code: calibration figure '$figure' is not a number"
        }
        dict set seen $code $figure
    }
    dict get $seen $code
}

# Nearest code to the target among some codes; on a tie the wider (higher) code
proc ::bbs::tune::nearest {seen candidates} {
    variable target
    set best ""
    foreach code [lsort -integer $candidates] {
        set distance [expr {abs([dict get $seen $code] - $target)}]
        if {$best eq "" || $distance <= $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# True when the figure falls at every step of the codes visited, taken in code order
# A rise that ends below the floor or starts above the ceiling is the ripple of the passband
# or of the stopband under the tone, not a fault of the curve.
proc ::bbs::tune::falling {seen} {
    variable floor
    variable ceiling
    set previous ""
    foreach code [lsort -integer [dict keys $seen]] {
        set figure [dict get $seen $code]
        if {$previous ne "" && $figure >= $previous && $figure >= $floor && $previous <= $ceiling} {
            return 0
        }
        set previous $figure
    }
    return 1
}

# Find the code whose calibration figure (dB below code 31) is nearest the target
# measure is a command prefix called with a code.
proc ::bbs::tune::search {measure} {
    variable target
    variable low
    variable high
    variable codes
    set seen [dict create]
    set last [expr {$codes - 1}]

    # Bisect on a falling curve
    set lower 0
    set upper $last
    value $measure $lower
    value $measure $upper
    if {[dict get $seen $lower] < $target} {
        set upper $lower
    } elseif {[dict get $seen $upper] >= $target} {
        set lower $upper
    }
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[value $measure $middle] >= $target} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set code [nearest $seen [lsort -unique -integer [list $lower $upper]]]

    # Check the fall around the result and over every code visited
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour <= $last} {
            value $measure $neighbour
        }
    }
    set bisected [dict size $seen]
    set full 0
    if {![falling $seen]} {
        set full 1
        for {set each 0} {$each <= $last} {incr each} {
            value $measure $each
        }
        set code [nearest $seen [dict keys $seen]]
    }

    set figure [dict get $seen $code]
    set window {}
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {[dict exists $seen $neighbour]} {
            set other [dict get $seen $neighbour]
            if {$other >= $low && $other <= $high} {
                lappend window $neighbour
            }
        }
    }
    dict create code $code cal_db $figure full_search $full visited $bisected \
        in_window [expr {$figure >= $low && $figure <= $high}] \
        neighbours_in_window $window headroom [expr {$last - $code}] codes_below $code seen $seen
}

# Tune bench records: the deck prints, for each code it simulates, the lines visit, k, the four
# frequencies f10 f615 f640 f900 (Hz) and the gains gain10 gain615 gain640 gain900 (dB), then
# result_code, result_full and visits once its own search ends, and vcm (V) and the supply current (uA)
# at the chosen code.
namespace eval ::bbs::tune {
    variable record_names {visit k f10 f615 f640 f900 gain10 gain615 gain640 gain900}
    variable result_names {result_code result_full visits vcm_v idd_ua}
    variable points {f10 10e3 f615 615e3 f640 640e3 f900 900e3}
}

# Read the records of a tune run; every line must be 'name = number' in the order above
proc ::bbs::tune::read_visits {path} {
    variable record_names
    variable result_names
    if {![file exists $path]} {
        error "tune run $path is missing"
    }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set pairs {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]
            || $value != $value} {
            error "$path line $number: '$line' is not 'name = number'"
        }
        lappend pairs $name $value
    }
    set width [llength $record_names]
    set count [expr {([llength $pairs] / 2 - [llength $result_names]) / $width}]
    set expected [concat {*}[lrepeat $count $record_names] $result_names]
    set names [lmap {name value} $pairs {set name}]
    if {$count < 1 || $names ne $expected} {
        error "$path: lines are not whole visit records followed by [join $result_names {, }]"
    }
    set visits {}
    for {set index 0} {$index < $count} {incr index} {
        set record [dict create]
        foreach {name value} [lrange $pairs [expr {2 * $index * $width}] [expr {2 * ($index + 1) * $width - 1}]] {
            dict set record $name $value
        }
        lappend visits $record
    }
    set result [dict create]
    foreach {name value} [lrange $pairs end-[expr {2 * [llength $result_names] - 1}] end] {
        dict set result $name $value
    }
    dict create visits $visits result $result
}

# Check the records and index them by code: {code {g10 g615 g640 g900}}
proc ::bbs::tune::by_code {run} {
    variable points
    variable codes
    set table [dict create]
    set order 0
    foreach record [dict get $run visits] {
        incr order
        if {[dict get $record visit] != $order} {
            error "visit $order is numbered [dict get $record visit]"
        }
        set code [dict get $record k]
        if {$code != round($code) || $code < 0 || $code >= $codes} {
            error "visit $order: code $code is not a whole number from 0 to [expr {$codes - 1}]"
        }
        set code [expr {int(round($code))}]
        if {[dict exists $table $code]} {
            error "visit $order: code $code was already run"
        }
        dict for {name frequency} $points {
            if {abs([dict get $record $name] - $frequency) > 1e-6 * $frequency} {
                error "visit $order: $name is [dict get $record $name] Hz, not $frequency Hz"
            }
        }
        dict set table $code [lmap name {gain10 gain615 gain640 gain900} {dict get $record $name}]
    }
    set total [dict get $run result visits]
    if {$total != [dict size $table]} {
        error "the deck counts $total visits and printed [dict size $table]"
    }
    return $table
}

# Calibration figure of a code from the records: the tone at code 31 over the tone at the code
proc ::bbs::tune::recorded {table code} {
    variable codes
    foreach each [list [expr {$codes - 1}] $code] {
        if {![dict exists $table $each]} {
            error "the search needs code $each, which the deck did not run"
        }
    }
    expr {[lindex [dict get $table [expr {$codes - 1}]] 2] - [lindex [dict get $table $code] 2]}
}

# Rows of a code from the records: attenuation at 615 kHz and 900 kHz relative to 10 kHz
proc ::bbs::tune::attenuation {table code} {
    lassign [dict get $table $code] g10 g615 g640 g900
    list [expr {$g10 - $g615}] [expr {$g10 - $g900}]
}

# Replay the search on the deck's records and return the bench figures, name and value in order
# The deck's own search must have run exactly the codes the search visits and agree on the result.
proc ::bbs::tune::replay {run} {
    variable codes
    set table [by_code $run]
    set found [search [list ::bbs::tune::recorded $table]]
    set asked [lsort -integer [dict keys [dict get $found seen]]]
    set ran [lsort -integer [dict keys $table]]
    if {$asked ne $ran} {
        error "the deck ran codes {$ran} and the search visits {$asked}"
    }
    set code [dict get $found code]
    set full [dict get $found full_search]
    set chosen [dict get $run result result_code]
    set deck_full [dict get $run result result_full]
    if {$chosen != $code || $deck_full != $full} {
        error "the deck chose code [format %g $chosen] (full search [format %g $deck_full]),\
            the search code $code (full search $full)"
    }

    lassign [attenuation $table $code] a615 a900
    set figures [list cal_code $code cal_atten_db [dict get $found cal_db] atten_615_db $a615 atten_900_db $a900 \
        ref_headroom_codes [dict get $found headroom] ref_floor_codes [dict get $found codes_below] \
        cal_full_search $full codes_run [llength $ran] vcm_v [dict get $run result vcm_v] \
        idd_ua [dict get $run result idd_ua]]

    # What a less careful search could take: the neighbours inside the window, and the worst of
    # them and the code found
    set worst615 $a615
    set worst900 $a900
    foreach neighbour [dict get $found neighbours_in_window] {
        set side [expr {$neighbour < $code ? "below" : "above"}]
        lassign [attenuation $table $neighbour] n615 n900
        lappend figures ${side}_code $neighbour ${side}_cal_atten_db [recorded $table $neighbour] \
            ${side}_atten_615_db $n615 ${side}_atten_900_db $n900
        set worst615 [expr {max($worst615, $n615)}]
        set worst900 [expr {min($worst900, $n900)}]
    }
    lappend figures window_codes [expr {[dict get $found in_window] + [llength [dict get $found neighbours_in_window]]}] \
        window_atten_615_db $worst615 window_atten_900_db $worst900
    return $figures
}

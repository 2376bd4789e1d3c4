# Temperature drift of the 3 dB frequency

package require Tcl 8.6
package provide bbs::drift 1.0

source [file join [file dirname [file dirname [file normalize [info script]]]] benches ota_measure.tcl]

namespace eval ::bbs::drift {
    # Temperatures of the drift deck's sweeps (C), the calibration one among them
    variable temperatures {-30 27 85}
    variable reference 27

    variable drop_db 3.0
    variable start_hz 10e3
}

# Read one sweep of the drift deck: frequencies (Hz) from 10 kHz up and the gain (dB) at each
proc ::bbs::drift::read_sweep {path} {
    variable start_hz
    set table [otabench::read_table $path]
    set frequencies [dict get $table scale]
    set gains [otabench::column $table gdb $path]
    if {[llength $frequencies] < 2} {
        error "$path holds [llength $frequencies] point, a sweep expected"
    }
    if {[llength [lindex $gains 0]] != 1} {
        error "$path: gdb is not a real vector"
    }
    if {abs([lindex $frequencies 0] - $start_hz) > 1e-6 * $start_hz} {
        error "$path starts at [lindex $frequencies 0] Hz, not $start_hz Hz"
    }
    set previous ""
    foreach frequency $frequencies {
        if {$previous ne "" && $frequency <= $previous} {
            error "$path: frequency $frequency Hz does not rise from $previous Hz"
        }
        set previous $frequency
    }
    list $frequencies $gains
}

# First frequency where the gain falls 3 dB under its 10 kHz value, linear between sweep points
proc ::bbs::drift::three_db {frequencies gains} {
    variable drop_db
    set level [expr {[lindex $gains 0] - $drop_db}]
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set gain [lindex $gains $index]
        if {$gain <= $level} {
            set below [expr {$index - 1}]
            set f0 [lindex $frequencies $below]
            set g0 [lindex $gains $below]
            set f1 [lindex $frequencies $index]
            return [expr {$f0 + ($f1 - $f0) * ($g0 - $level) / ($g0 - $gain)}]
        }
    }
    error "the gain stays within $drop_db dB of its [lindex $frequencies 0] Hz value up to [lindex $frequencies end] Hz"
}

# Largest move of the 3 dB frequency from the reference temperature: {temp f3 ...} in any order
# Returns drift (the largest move, in the unit of f3) and the temperature where it lies.
proc ::bbs::drift::largest_move {points} {
    variable reference
    if {![dict exists $points $reference]} {
        error "no 3 dB frequency at the reference temperature of $reference C"
    }
    set base [dict get $points $reference]
    set drift ""
    dict for {temp f3} $points {
        if {$temp == $reference} {
            continue
        }
        set move [expr {abs($f3 - $base)}]
        if {$drift eq "" || $move > $drift} {
            set drift $move
            set worst $temp
        }
    }
    if {$drift eq ""} {
        error "no temperature besides the reference of $reference C"
    }
    dict create drift $drift temp $worst
}

# Figures of a drift run folder: the code found at 27 C and the 3 dB frequency at every temperature
proc ::bbs::drift::figures {folder} {
    variable temperatures
    set run [::bbs::tune::replay [::bbs::tune::read_visits [file join $folder tune.txt]]]
    set points {}
    foreach temp $temperatures {
        lassign [read_sweep [file join $folder drift_$temp.txt]] frequencies gains
        dict set points $temp [expr {[three_db $frequencies $gains] / 1e3}]
    }
    set figures [list drift_khz [dict get [largest_move $points] drift]]
    dict for {temp f3} $points {
        lappend figures f3_[string map {- m} $temp]_khz $f3
    }
    lappend figures cal_code [dict get $run cal_code]
}

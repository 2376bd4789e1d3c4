# Filter start-up figures

package require Tcl 8.6
package provide bbs::startup 1.0

source [file join [file dirname [file dirname [file normalize [info script]]]] benches ota_measure.tcl]

namespace eval ::bbs::startup {
    variable codes {0 31}

    # Runs of each code with the window (s) that is judged
    variable runs {ramp {30e-6 40e-6} kick {15e-6 20e-6}}

    # Nodes of the ladder in order, each with its two sides
    variable nodes {
        n1 {v(xdut.xladder.n1p) v(xdut.xladder.n1n)}
        n2 {v(xdut.xladder.n2p) v(xdut.xladder.n2n)}
        n3 {v(xdut.xladder.n3p) v(xdut.xladder.n3n)}
        n4 {v(xdut.xladder.n4p) v(xdut.xladder.n4n)}
        n5 {v(xdut.xladder.n5p) v(xdut.xladder.n5n)}
        n6 {v(xdut.xladder.n6p) v(xdut.xladder.n6n)}
        out {v(outp) v(outn)}
    }

    variable tone_hz 200e3

    # Limits of settled (mV)
    variable error_limit 5.0
    variable swing_limit 1.0
}

# Times of a run, checked to rise and to cover the window
# wrdata prints 11 digits, so the ends are compared to a picosecond.
proc ::bbs::startup::times {table path start end} {
    set times [otabench::column $table scale $path]
    if {[llength $times] < 2} {
        error "$path holds [llength $times] time point, a transient expected"
    }
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            error "$path: time $time s does not rise from $previous s"
        }
        set previous $time
    }
    if {[lindex $times 0] > $start + 1e-12 || [lindex $times end] < $end - 1e-12} {
        error [format "%s covers %.6g us to %.6g us, short of the window from %.6g us to %.6g us" $path \
            [expr {[lindex $times 0] * 1e6}] [expr {[lindex $times end] * 1e6}] [expr {$start * 1e6}] [expr {$end * 1e6}]]
    }
    return $times
}

# Common mode of a node less vcm at every time point
proc ::bbs::startup::cm_error {table path sides} {
    lassign $sides positive negative
    set errors {}
    foreach p [otabench::column $table $positive $path] n [otabench::column $table $negative $path] \
        vcm [otabench::column $table v(vcm) $path] {
        lappend errors [expr {($p + $n) / 2.0 - $vcm}]
    }
    return $errors
}

# Largest distance of the common mode from vcm and the common mode's peak to peak, both over the window
proc ::bbs::startup::node_figures {table path times sides start end} {
    lassign $sides positive negative
    set errors [cm_error $table $path $sides]
    set error 0.0
    set low ""
    set high ""
    foreach time $times value $errors p [otabench::column $table $positive $path] n [otabench::column $table $negative $path] {
        if {$time < $start - 1e-12 || $time > $end + 1e-12} {
            continue
        }
        set error [expr {max($error, abs($value))}]
        set common [expr {($p + $n) / 2.0}]
        if {$low eq "" || $common < $low} {
            set low $common
        }
        if {$high eq "" || $common > $high} {
            set high $common
        }
    }
    if {$low eq ""} {
        error "$path holds no point in the window"
    }
    list $error [expr {$high - $low}]
}

# Value of a sampled waveform at a time inside it, linear between samples
proc ::bbs::startup::value_at {times values time} {
    set index 1
    while {$index < [llength $times] - 1 && [lindex $times $index] < $time} {
        incr index
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Amplitude of the fundamental at frequency over the whole periods that end at the window's end
# The mean is taken off first, so that neither a DC level nor the trapezoid rule's step error
# on it leaks into the fit. Samples need not be evenly spaced.
proc ::bbs::startup::amplitude {times values frequency start end} {
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(($end - $start) / $period + 1e-6))}]
    if {$count < 1} {
        error [format "the window from %.6g us to %.6g us holds no whole period of %.6g kHz" \
            [expr {$start * 1e6}] [expr {$end * 1e6}] [expr {$frequency / 1e3}]]
    }
    set first [expr {$end - $count * $period}]
    if {[lindex $times 0] > $first + 1e-12 || [lindex $times end] < $end - 1e-12} {
        error [format "the samples cover %.6g us to %.6g us, short of the %d period(s) from %.6g us to %.6g us" \
            [expr {[lindex $times 0] * 1e6}] [expr {[lindex $times end] * 1e6}] $count [expr {$first * 1e6}] [expr {$end * 1e6}]]
    }

    # Cut the span out, its ends interpolated
    set span [list $first]
    set samples [list [value_at $times $values $first]]
    foreach time $times value $values {
        if {$time > $first && $time < $end} {
            lappend span $time
            lappend samples $value
        }
    }
    lappend span $end
    lappend samples [value_at $times $values $end]

    # Take the mean off
    set length [expr {$end - $first}]
    set area 0.0
    for {set index 1} {$index < [llength $span]} {incr index} {
        set step [expr {[lindex $span $index] - [lindex $span $index-1]}]
        set area [expr {$area + $step * ([lindex $samples $index] + [lindex $samples $index-1]) / 2.0}]
    }
    set mean [expr {$area / $length}]

    # Correlate with cosine and sine
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set previous ""
    foreach time $span value $samples {
        set x [expr {$value - $mean}]
        set c [expr {$x * cos($omega * $time)}]
        set s [expr {$x * sin($omega * $time)}]
        if {$previous ne ""} {
            lassign $previous t0 c0 s0
            set real [expr {$real + ($time - $t0) * ($c + $c0) / 2.0}]
            set imaginary [expr {$imaginary + ($time - $t0) * ($s + $s0) / 2.0}]
        }
        set previous [list $time $c $s]
    }
    expr {2.0 / $length * hypot($real, $imaginary)}
}

# Difference of two vectors of a table
proc ::bbs::startup::difference {table path positive negative} {
    lmap p [otabench::column $table $positive $path] n [otabench::column $table $negative $path] {
        expr {$p - $n}
    }
}

# Differential gain from input to output of the AC run at the tone frequency
proc ::bbs::startup::ac_gain {path} {
    variable tone_hz
    set table [otabench::read_table $path]
    set frequency [otabench::point $table scale $path]
    if {abs($frequency - $tone_hz) > 1e-6 * $tone_hz} {
        error "$path is at [format %g $frequency] Hz, not [format %g $tone_hz] Hz"
    }
    foreach name {v(outp) v(outn) v(inp) v(inn)} {
        set value [otabench::point $table $name $path]
        if {[llength $value] != 2} {
            error "$path: $name is not a complex vector"
        }
        dict set point $name $value
    }
    set output [otabench::sub [dict get $point v(outp)] [dict get $point v(outn)]]
    set input [otabench::sub [dict get $point v(inp)] [dict get $point v(inn)]]
    otabench::magnitude [otabench::div $output $input]
}

# Figures of one transient run: each node's error and swing (mV) and the tone's gain
proc ::bbs::startup::run_figures {path start end} {
    variable nodes
    variable tone_hz
    set table [otabench::read_table $path]
    set times [times $table $path $start $end]
    set result {}
    foreach {node sides} $nodes {
        lassign [node_figures $table $path $times $sides $start $end] error swing
        dict set result nodes $node [list [expr {$error * 1e3}] [expr {$swing * 1e3}]]
    }
    set output [amplitude $times [difference $table $path v(outp) v(outn)] $tone_hz $start $end]
    set input [amplitude $times [difference $table $path v(inp) v(inn)] $tone_hz $start $end]
    if {$input == 0.0} {
        error "$path holds no tone at the input"
    }
    dict set result gain [expr {$output / $input}]
    return $result
}

# Greatest of a dict of figures, as {key value}; the first key wins a tie
proc ::bbs::startup::worst {values} {
    set key ""
    dict for {name value} $values {
        if {$key eq "" || $value > $worst} {
            set key $name
            set worst $value
        }
    }
    if {$key eq ""} {
        error "no figures to pick the worst of"
    }
    list $key $worst
}

# Figures of a run folder: the worst over codes, runs and nodes, each run's own, and the worst nodes
# Returns {figures {name value ...} worst_error {node code run value} worst_swing {...}}.
proc ::bbs::startup::figures {folder} {
    variable codes
    variable runs
    variable error_limit
    variable swing_limit
    set figures {}
    set errors {}
    set swings {}
    set tones {}
    foreach code $codes {
        set gain [ac_gain [file join $folder startup_ac_$code.txt]]
        lappend figures gain_c${code} $gain
        foreach {run window} $runs {
            lassign $window start end
            set result [run_figures [file join $folder startup_${run}_$code.txt] $start $end]
            dict for {node pair} [dict get $result nodes] {
                lassign $pair error swing
                dict set errors [list $node $code $run] $error
                dict set swings [list $node $code $run] $swing
            }
            set tone [expr {abs([dict get $result gain] / $gain - 1.0) * 100.0}]
            dict set tones [list $code $run] $tone
            lappend figures cm_error_c${code}_${run}_mv [lindex [worst [dict map {node pair} [dict get $result nodes] {lindex $pair 0}]] 1]
            lappend figures cm_swing_c${code}_${run}_mv [lindex [worst [dict map {node pair} [dict get $result nodes] {lindex $pair 1}]] 1]
            lappend figures tone_gain_c${code}_$run [dict get $result gain]
            lappend figures tone_error_c${code}_${run}_pct $tone
        }
    }
    set worst_error [worst $errors]
    set worst_swing [worst $swings]
    set error [lindex $worst_error 1]
    set swing [lindex $worst_swing 1]
    lappend figures cm_error_mv $error cm_swing_mv $swing tone_error_pct [lindex [worst $tones] 1]
    lappend figures settled [expr {$error <= $error_limit && $swing <= $swing_limit ? 1 : 0}]
    dict create figures $figures worst_error [concat {*}$worst_error] worst_swing [concat {*}$worst_swing]
}

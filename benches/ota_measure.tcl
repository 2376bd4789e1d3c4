# OTA bench measurements

namespace eval otabench {
    variable pi [expr {acos(-1.0)}]

    # Compression threshold, 1 dB below the small-signal line
    variable compressed [expr {pow(10.0, -1.0 / 20.0)}]
}

# Complex arithmetic on {re im} pairs
proc otabench::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc otabench::scale {a k} {
    lassign $a ar ai
    return [list [expr {$ar * $k}] [expr {$ai * $k}]]
}

proc otabench::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc otabench::magnitude {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc otabench::degrees {a} {
    variable pi
    lassign $a ar ai
    return [expr {atan2($ai, $ar) * 180.0 / $pi}]
}

# Check that a value is one finite real number
proc otabench::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Read a table written by ngspice wrdata with wr_vecnames and wr_singlescale
# A complex vector takes two columns under one name (real, then imaginary).
proc otabench::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[llength $lines] < 2} {
        error "$path holds no data"
    }
    set names [lindex $lines 0]
    set width [llength $names]
    set columns {}
    set index 1
    while {$index < $width} {
        set name [lindex $names $index]
        if {$index + 1 < $width && [lindex $names [expr {$index + 1}]] eq $name} {
            lappend columns $name complex $index
            incr index 2
        } else {
            lappend columns $name real $index
            incr index
        }
    }
    set table [dict create scale {}]
    foreach {name kind column} $columns {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "$path line $row has [llength $line] fields, $width expected"
        }
        foreach value $line {
            number $value "$path line $row field"
        }
        dict lappend table scale [lindex $line 0]
        foreach {name kind column} $columns {
            if {$kind eq "complex"} {
                dict lappend table $name [lrange $line $column [expr {$column + 1}]]
            } else {
                dict lappend table $name [lindex $line $column]
            }
        }
    }
    return $table
}

# One vector of a table, by name
proc otabench::column {table name path} {
    if {![dict exists $table $name]} {
        error "$path has no vector $name"
    }
    return [dict get $table $name]
}

# The single point of a one-point table
proc otabench::point {table name path} {
    set values [column $table $name $path]
    if {[llength $values] != 1} {
        error "$path holds [llength $values] points of $name, 1 expected"
    }
    return [lindex $values 0]
}

# Least of a list of numbers
proc otabench::least {values what} {
    if {![llength $values]} {
        error "no values of $what"
    }
    set result {}
    foreach value $values {
        number $value $what
        if {$result eq "" || $value < $result} {
            set result $value
        }
    }
    return $result
}

# Greatest of a list of numbers
proc otabench::greatest {values what} {
    set negated {}
    foreach value $values {
        lappend negated [expr {-[number $value $what]}]
    }
    return [expr {-[least $negated $what]}]
}

# Differential transconductance from an AC point: half the difference of the currents out of outp and outn per volt between inp and inn
proc otabench::transconductance {iop ion vip vin} {
    return [div [scale [sub $iop $ion] 0.5] [sub $vip $vin]]
}

# Differential output admittance: current into the outputs per volt between outp and outn
proc otabench::admittance {iop ion vop von} {
    return [div [scale [sub $iop $ion] -0.5] [sub $vop $von]]
}

# Integrator phase lag in degrees, positive for a lag, with C across the differential node
proc otabench::lag {gm yout frequency capacitance} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set lead [expr {[degrees $gm] + [lindex $yout 0] / ($omega * $capacitance) * 180.0 / $pi}]
    return [expr {-$lead}]
}

# Open-loop differential gain in dB
proc otabench::gain {gm yout} {
    return [expr {20.0 * log10([magnitude $gm] / [magnitude $yout])}]
}

# Voltage gain between two nodes in dB
proc otabench::ratio_db {output input} {
    return [expr {20.0 * log10([magnitude [div $output $input]])}]
}

# Loop gain from node impedances with the loop closed and with its return path held
# Blackman's formula with the loop dead when the node is shorted gives T = Zheld/Zfree - 1.
# Holding the outputs also changes the cascodes' drain load, so near a lightly damped booster
# resonance the two impedances differ by more than the loop and the figure is only approximate.
proc otabench::loop_gain {free held} {
    set result {}
    foreach zfree $free zheld $held {
        lappend result [sub [div $zheld $zfree] {1.0 0.0}]
    }
    return $result
}

proc otabench::phase_margin {frequencies loop} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $loop]} {
        error "the loop sweep has [llength $frequencies] frequencies and [llength $loop] points"
    }

    # Unwrap the phase from the low end
    # The first phase is taken in (-270, 90] deg, so that an integrating loop starts at -90 deg.
    set phases {}
    set previous {}
    foreach point $loop {
        set phase [degrees $point]
        if {$previous eq "" && $phase > 90.0} {
            set phase [expr {$phase - 360.0}]
        }
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }

    # Require negative feedback above unity at the low end
    if {[magnitude [lindex $loop 0]] <= 1.0} {
        error "the loop gain is below 1 at [lindex $frequencies 0] Hz"
    }
    if {[lindex $phases 0] < -135.0} {
        error "the loop phase is [format %.1f [lindex $phases 0]] deg at [lindex $frequencies 0] Hz, so the feedback is not negative there"
    }

    # Interpolate each unity crossing on log axes and keep the least margin
    set margins {}
    for {set i 1} {$i < [llength $loop]} {incr i} {
        set m0 [expr {log10([magnitude [lindex $loop $i-1]])}]
        set m1 [expr {log10([magnitude [lindex $loop $i]])}]
        if {($m0 > 0.0) == ($m1 > 0.0)} {
            continue
        }
        set part [expr {$m0 / ($m0 - $m1)}]
        set phase [expr {[lindex $phases $i-1] + $part * ([lindex $phases $i] - [lindex $phases $i-1])}]
        lappend margins [expr {180.0 + $phase}]
    }
    if {![llength $margins]} {
        error "the loop gain never falls to 1 below [lindex $frequencies end] Hz"
    }
    return [least $margins "phase margin"]
}

# Cubic interpolation in a sweep with rising abscissa, on the four nearest points
proc otabench::interpolate {xs ys x} {
    set n [llength $xs]
    if {$n < 4} {
        error "a sweep of $n points is too short to interpolate"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the sweep"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set first [expr {min(max($low - 1, 0), $n - 4)}]
    set result 0.0
    for {set i $first} {$i < $first + 4} {incr i} {
        set term [lindex $ys $i]
        for {set j $first} {$j < $first + 4} {incr j} {
            if {$j != $i} {
                set term [expr {$term * ($x - [lindex $xs $j]) / ([lindex $xs $i] - [lindex $xs $j])}]
            }
        }
        set result [expr {$result + $term}]
    }
    return $result
}

# Slope at zero input by a five-point difference, which is exact for a cubic
proc otabench::slope {xs ys} {
    set n [llength $xs]
    set step [expr {([lindex $xs end] - [lindex $xs 0]) / ($n - 1)}]
    set h [expr {2.0 * $step}]
    if {-2.0 * $h < [lindex $xs 0] || 2.0 * $h > [lindex $xs end]} {
        error "the sweep does not reach around zero"
    }
    set f1 [expr {[interpolate $xs $ys $h] - [interpolate $xs $ys [expr {-$h}]]}]
    set f2 [expr {[interpolate $xs $ys [expr {2.0 * $h}]] - [interpolate $xs $ys [expr {-2.0 * $h}]]}]
    return [expr {(8.0 * $f1 - $f2) / (12.0 * $h)}]
}

# Fundamental of the output for a sine of this amplitude through a memoryless transfer
proc otabench::fundamental {xs ys amplitude {count 256}} {
    variable pi
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set theta [expr {2.0 * $pi * ($k + 0.5) / $count}]
        set sum [expr {$sum + [interpolate $xs $ys [expr {$amplitude * sin($theta)}]] * sin($theta)}]
    }
    return [expr {2.0 * $sum / $count}]
}

# Input amplitude at which the fundamental falls 1 dB below gm times the amplitude
proc otabench::compression {xs ys} {
    variable compressed
    set n [llength $xs]
    if {$n < 9 || $n != [llength $ys]} {
        error "the transfer sweep has [llength $xs] inputs and [llength $ys] outputs"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs $i-1]} {
            error "the transfer sweep does not rise at point $i"
        }
    }
    set gm [slope $xs $ys]
    if {$gm <= 0.0} {
        error "the transfer has no positive slope at zero"
    }
    set reach [expr {min(-[lindex $xs 0], [lindex $xs end])}]
    set step [expr {$reach / 100.0}]

    # Step up to the first amplitude past the threshold
    set low 0.0
    set high {}
    for {set k 1} {$k <= 100} {incr k} {
        set amplitude [expr {$k * $step}]
        if {[fundamental $xs $ys $amplitude] / ($gm * $amplitude) <= $compressed} {
            set high $amplitude
            break
        }
        set low $amplitude
    }
    if {$high eq ""} {
        error "no 1 dB compression within the sweep of +-$reach"
    }

    # Bisect between the two steps
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[fundamental $xs $ys $middle] / ($gm * $middle) <= $compressed} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Largest distance of a waveform from a level over the samples from a start time on
proc otabench::excursion {times values level start} {
    set worst {}
    foreach time $times value $values {
        if {$time >= $start} {
            set distance [expr {abs($value - $level)}]
            if {$worst eq "" || $distance > $worst} {
                set worst $distance
            }
        }
    }
    if {$worst eq ""} {
        error "no samples after $start s"
    }
    return $worst
}

# Predicted gm at tt from the designer's table
proc otabench::predicted_gm {path} {
    if {![file readable $path]} {
        error "cannot read the gm prediction $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set found {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        set fields [split $line \t]
        if {[lindex $fields 0] ne "gm_tt_us"} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path: gm_tt_us line has [llength $fields] fields, 2 expected"
        }
        if {$found ne ""} {
            error "$path gives gm_tt_us twice"
        }
        set found [number [string trim [lindex $fields 1]] "gm_tt_us in $path"]
    }
    if {$found eq ""} {
        error "$path has no gm_tt_us line"
    }
    if {$found <= 0.0} {
        error "gm_tt_us in $path is $found, not a transconductance"
    }
    return $found
}

# Distance of gm from its prediction in percent
proc otabench::error_percent {gm predicted} {
    return [expr {abs($gm / $predicted - 1.0) * 100.0}]
}

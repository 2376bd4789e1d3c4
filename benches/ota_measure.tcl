# OTA bench measurements

namespace eval otabench {
    variable pi [expr {acos(-1.0)}]

    # Compression threshold, 1 dB below the small-signal line
    variable compressed [expr {pow(10.0, -1.0 / 20.0)}]
}

# Take complex arithmetic on {re im} pairs from tcllib
package require math::complexnumbers

interp alias {} otabench::add {} ::math::complexnumbers::+
interp alias {} otabench::sub {} ::math::complexnumbers::-
interp alias {} otabench::mul {} ::math::complexnumbers::*
interp alias {} otabench::magnitude {} ::math::complexnumbers::mod

proc otabench::scale {a k} {
    return [::math::complexnumbers::* $a [list $k 0.0]]
}

# Refuse a zero divisor, which tcllib would turn into an expr error or a NaN
proc otabench::div {a b} {
    if {[::math::complexnumbers::mod $b] == 0.0} {
        error "division by a complex zero"
    }
    return [::math::complexnumbers::/ $a $b]
}

proc otabench::degrees {a} {
    variable pi
    return [expr {[::math::complexnumbers::arg $a] * 180.0 / $pi}]
}

# Check that a value is one finite real number
proc otabench::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Read and write whole files
proc otabench::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc otabench::spill {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Run ngspice on a deck in its folder and fail on any error line
proc otabench::simulate {deck folder} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    foreach line [split [slurp $log] \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|error:|simulation\(s\) aborted|Timestep too small|singular matrix} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "ngspice failed: $message (see $log)"
    }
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

# Loop gain from a Tian probe at a loop break
# The probe is a 0 V source from the driven net x to the moved gates y and a 1 A current source into x.
# From the voltage run Tv = -v(x)/v(y), from the current run Ti = i_x/i_y with i_y the probe current,
# and T = (Tv Ti - 1)/(Tv + Ti + 2), which holds for a bilateral break. The form below avoids dividing by i_y.
proc otabench::tian {vx vy current} {
    set one {1.0 0.0}
    set numerator [sub [scale [mul $vx [sub $one $current]] -1.0] [mul $current $vy]]
    set denominator [sub [mul $vy [add $one $current]] [mul $vx $current]]
    return [div $numerator $denominator]
}

# Loop gain over a sweep from the two probe runs
proc otabench::tian_sweep {voltage_x voltage_y currents} {
    if {[llength $voltage_x] != [llength $voltage_y] || [llength $voltage_x] != [llength $currents]} {
        error "the probe runs have [llength $voltage_x], [llength $voltage_y] and [llength $currents] points"
    }
    set result {}
    foreach vx $voltage_x vy $voltage_y current $currents {
        lappend result [tian $vx $vy $current]
    }
    return $result
}

# Print a figure as sign-off reads it, checked to be a number
proc otabench::figure {name value} {
    number $value $name
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Print a line of progress at once
proc otabench::say {text} {
    puts $text
    flush stdout
}

# Check the variables that sign-off sets for a command bench and return its run folder
proc otabench::signoff_folder {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    return [file normalize $::env(SIGNOFF_DIR)]
}

# Instance line of an ota_loops unit on the nets of top, each with suffix but the supplies
# opened maps each probed net to its {driving moved} pair of nets; every other broken net is closed,
# its _loop port on the net itself.
proc otabench::unit_instance {name ports top suffix opened} {
    set line $name
    foreach port $ports {
        if {[dict exists $opened $port]} {
            append line " " [lindex [dict get $opened $port] 0]
        } elseif {[string match *_loop $port] && [dict exists $opened [string range $port 0 end-5]]} {
            append line " " [lindex [dict get $opened [string range $port 0 end-5]] 1]
        } elseif {[dict exists $top $port]} {
            set net [dict get $top $port]
            append line " " [expr {$net in {vdd 0} ? $net : "$net$suffix"}]
        } elseif {[string match *_loop $port]} {
            append line " [string range $port 0 end-5]$suffix"
        } elseif {"${port}_loop" in $ports} {
            append line " $port$suffix"
        } else {
            error "the OTA has a port $port that the bench does not know"
        }
    }
    return "$line ota_loops"
}

# Read the voltage and current runs of one Tian probe, as {frequencies voltage vpath current ipath}
proc otabench::probe_tables {folder bias name} {
    set vpath [file join $folder ${bias}_${name}_v.txt]
    set ipath [file join $folder ${bias}_${name}_i.txt]
    set voltage [read_table $vpath]
    set current [read_table $ipath]
    set frequencies [column $voltage scale $vpath]
    if {$frequencies ne [column $current scale $ipath]} {
        error "the probe runs of $name at the $bias bias have different frequencies"
    }
    return [list $frequencies $voltage $vpath $current $ipath]
}

# Unity crossings of a loop gain, each as {frequency margin}
# A crossing's margin is the angle between T and -1 there. When the locus passes the negative real
# axis beyond -1 more often clockwise than back, the loop encircles -1 and every margin is given negative.
# A resonance can add crossings far round the phase, so the angle is taken modulo 360 deg.
proc otabench::crossings {frequencies loop} {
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
    set levels [lmap point $loop {expr {log10([magnitude $point])}}]

    # Report a loop that never reaches unity plainly
    set largest [greatest [lmap point $loop {magnitude $point}] "loop gain"]
    if {$largest <= 1.0} {
        error [format "the loop gain never reaches 1 from %g Hz to %g Hz (at most %.3g), so there is no crossing to take a margin at" \
            [lindex $frequencies 0] [lindex $frequencies end] $largest]
    }

    # Require negative feedback above unity at the low end
    if {[lindex $levels 0] <= 0.0} {
        error [format "the loop gain is below 1 at %g Hz" [lindex $frequencies 0]]
    }
    if {[lindex $phases 0] < -135.0} {
        error [format "the loop phase is %.1f deg at %g Hz, so the feedback is not negative there" [lindex $phases 0] [lindex $frequencies 0]]
    }

    # Count passes of the negative real axis beyond -1
    set turns 0
    for {set i 1} {$i < [llength $loop]} {incr i} {
        set p0 [lindex $phases $i-1]
        set p1 [lindex $phases $i]
        set low [expr {min($p0, $p1)}]
        set high [expr {max($p0, $p1)}]
        for {set axis [expr {360.0 * ceil(($low - 180.0) / 360.0) + 180.0}]} {$axis <= $high} {set axis [expr {$axis + 360.0}]} {
            if {$axis == $low} {
                continue
            }
            set part [expr {($axis - $p0) / ($p1 - $p0)}]
            set level [expr {[lindex $levels $i-1] + $part * ([lindex $levels $i] - [lindex $levels $i-1])}]
            if {$level > 0.0} {
                incr turns [expr {$p1 < $p0 ? 1 : -1}]
            }
        }
    }

    # Interpolate each unity crossing on log axes
    set result {}
    for {set i 1} {$i < [llength $loop]} {incr i} {
        set m0 [lindex $levels $i-1]
        set m1 [lindex $levels $i]
        if {($m0 > 0.0) == ($m1 > 0.0)} {
            continue
        }
        set part [expr {$m0 / ($m0 - $m1)}]
        set f0 [expr {log10([lindex $frequencies $i-1])}]
        set f1 [expr {log10([lindex $frequencies $i])}]
        set frequency [expr {pow(10.0, $f0 + $part * ($f1 - $f0))}]
        set phase [expr {[lindex $phases $i-1] + $part * ([lindex $phases $i] - [lindex $phases $i-1])}]
        set wrapped [expr {$phase - 360.0 * floor(($phase + 180.0) / 360.0)}]
        set margin [expr {180.0 - abs($wrapped)}]
        lappend result [list $frequency [expr {$turns == 0 ? $margin : -$margin}]]
    }
    if {![llength $result]} {
        error [format "the loop gain never falls to 1 below %g Hz" [lindex $frequencies end]]
    }
    return $result
}

# Least phase margin over every unity crossing, as {margin frequency}
proc otabench::worst_crossing {frequencies loop} {
    set worst {}
    foreach crossing [crossings $frequencies $loop] {
        lassign $crossing frequency margin
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $frequency]
        }
    }
    return $worst
}

# Join SPICE continuation lines
proc otabench::logical_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Whitespace-separated fields of a netlist line
proc otabench::fields {line} {
    return [regexp -all -inline {\S+} $line]
}

# Copy of a netlist with loops broken at chosen gates of one subcircuit
# Each break is {net sides}: every MOS device in the subcircuit whose gate is on net and whose drain or
# source is on one of sides has its gate moved to net_loop. The subcircuit is renamed CELL_loops and takes
# each net and net_loop as extra ports after its own. Returns a dict of text, ports and moved devices.
proc otabench::open_loops {text cell breaks} {
    set lines [logical_lines $text]
    set first -1
    set last -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set words [fields [lindex $lines $i]]
        if {$first < 0 && [string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            set first $i
        } elseif {$first >= 0 && [string equal -nocase [lindex $words 0] .ends]} {
            set last $i
            break
        }
    }
    if {$first < 0} {
        error "the netlist has no subcircuit $cell"
    }
    if {$last < 0} {
        error "subcircuit $cell has no .ends"
    }
    set ports [lmap port [lrange [fields [lindex $lines $first]] 2 end] {string tolower $port}]
    if {[lsearch -glob $ports *=*] >= 0} {
        error "subcircuit $cell has parameters on its .subckt line"
    }
    set body [lrange $lines $first+1 $last-1]

    # Collect the nets of the subcircuit
    set nets {}
    foreach port $ports {
        dict set nets $port 1
    }
    foreach line $body {
        set words [fields $line]
        if {![llength $words] || [string index [lindex $words 0] 0] in {* .}} {
            continue
        }
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            dict set nets [string tolower $word] 1
        }
    }

    # Check each break before moving anything
    set broken {}
    foreach item $breaks {
        lassign $item net sides
        set net [string tolower $net]
        if {![dict exists $nets $net]} {
            error "subcircuit $cell has no net $net"
        }
        if {[dict exists $nets ${net}_loop]} {
            error "subcircuit $cell already has a net ${net}_loop"
        }
        foreach name [dict keys $nets] {
            if {[string match ${net}__* $name]} {
                error "net $net is split into resistive pieces ($name), which the loop break does not follow"
            }
        }
        dict set broken $net [lmap side $sides {string tolower $side}]
    }

    # Move the gates
    set moved {}
    set copy {}
    foreach line $body {
        set words [fields $line]
        if {[regexp -nocase {^[xm]} [lindex $words 0]] && [llength $words] >= 6
            && [string match -nocase *fet* [lindex $words 5]] && [string first = [lindex $words 5]] < 0} {
            lassign [lmap word [lrange $words 1 3] {string tolower $word}] drain gate source
            if {[dict exists $broken $gate]} {
                set sides [dict get $broken $gate]
                if {$drain in $sides || $source in $sides} {
                    set line [join [lreplace $words 2 2 ${gate}_loop]]
                    dict lappend moved $gate [lindex $words 0]
                }
            }
        }
        lappend copy $line
    }
    set extra {}
    foreach net [dict keys $broken] {
        if {![dict exists $moved $net]} {
            error "no device in $cell has its gate on $net and its drain or source on [join [dict get $broken $net] { or }]"
        }
        lappend extra $net ${net}_loop
    }

    set result [lrange $lines 0 $first-1]
    lappend result ".subckt ${cell}_loops [join [concat $ports $extra]]" {*}$copy ".ends ${cell}_loops"
    lappend result {*}[lrange $lines $last+1 end]
    return [dict create text [join $result \n] ports [concat $ports $extra] moved $moved]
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

# Resample a rising sweep onto a grid by linear interpolation
proc otabench::resample {xs ys grid} {
    set result {}
    set j 0
    set last [expr {[llength $xs] - 2}]
    foreach x $grid {
        while {$j < $last && [lindex $xs $j+1] < $x} {
            incr j
        }
        set x0 [lindex $xs $j]
        set x1 [lindex $xs $j+1]
        if {$x < $x0 || $x > $x1} {
            error "$x lies outside the sweep"
        }
        lappend result [expr {[lindex $ys $j] + ([lindex $ys $j+1] - [lindex $ys $j]) * ($x - $x0) / ($x1 - $x0)}]
    }
    return $result
}

# Transfer from a triangle that rises and then falls, as {grid outputs} on a uniform grid
# The two halves are averaged on the grid, which cancels a delay between input and output to first order.
# Halves that differ by more than spread of the largest output mean that the circuit did not follow
# the input, from an oscillation or a slow node, and fail. A settled OTA leaves under 0.5%.
proc otabench::triangle_transfer {xs ys step {spread 0.02}} {
    set n [llength $xs]
    if {$n < 9 || $n != [llength $ys]} {
        error "the triangle run has [llength $xs] inputs and [llength $ys] outputs"
    }
    set top 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $xs $i] > [lindex $xs $top]} {
            set top $i
        }
    }
    if {$top < 4 || $top > $n - 5} {
        error "the triangle does not both rise and fall"
    }
    set rising_x [lrange $xs 0 $top]
    set rising_y [lrange $ys 0 $top]
    set falling_x [lreverse [lrange $xs $top end]]
    set falling_y [lreverse [lrange $ys $top end]]
    foreach half {rising falling} {
        set values [set ${half}_x]
        for {set i 1} {$i < [llength $values]} {incr i} {
            if {[lindex $values $i] <= [lindex $values $i-1]} {
                error "the triangle's $half half is not monotonic at point $i"
            }
        }
    }

    # Grid over the span that both halves cover
    set low [expr {max([lindex $rising_x 0], [lindex $falling_x 0])}]
    set high [expr {min([lindex $rising_x end], [lindex $falling_x end])}]
    set reach [expr {min(-$low, $high)}]
    if {$reach <= 4.0 * $step} {
        error "the triangle does not reach around zero"
    }
    set count [expr {int(floor($reach / $step))}]
    set grid {}
    for {set k -$count} {$k <= $count} {incr k} {
        lappend grid [expr {$k * $step}]
    }
    set up [resample $rising_x $rising_y $grid]
    set down [resample $falling_x $falling_y $grid]
    set average [lmap a $up b $down {expr {($a + $b) / 2.0}}]

    # Check that the halves agree
    set largest [greatest [lmap value $average {expr {abs($value)}}] "triangle output"]
    set apart [greatest [lmap a $up b $down {expr {abs($a - $b)}}] "triangle halves"]
    if {$largest == 0.0 || $apart > $spread * $largest} {
        error [format "the rising and falling halves differ by %.3g%% of the largest output, more than %g%%,\
            so the circuit did not follow the triangle (an oscillation or a slow node)" \
            [expr {$largest == 0.0 ? 100.0 : 100.0 * $apart / $largest}] [expr {100.0 * $spread}]]
    }
    return [list $grid $average]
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

# Output common mode from vcm
proc otabench::common_offset {outp outn vcm} {
    return [expr {([number $outp "v(outp)"] + [number $outn "v(outn)"]) / 2.0 - [number $vcm "v(vcm)"]}]
}

# Signed offset of largest magnitude in a dict of offsets, as {name offset}
proc otabench::largest_offset {offsets} {
    if {![dict size $offsets]} {
        error "no offsets"
    }
    set worst {}
    dict for {name offset} $offsets {
        number $offset "offset at $name"
        if {$worst eq "" || abs($offset) > abs([lindex $worst 1])} {
            set worst [list $name $offset]
        }
    }
    return $worst
}

# Predicted gm at tt from the designer's table
proc otabench::predicted_gm {path} {
    if {[catch {slurp $path} text]} {
        error "cannot read the gm prediction $path"
    }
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

# Figures of gm and of the output port, in the units printed: |gm| and arg(gm) at a frequency (uS, deg),
# Re(Yout) at DC and at that frequency (uS), and the output capacitance Im(Yout)/w there (fF)
proc otabench::port_figures {gm yout_dc yout frequency} {
    variable pi
    number $frequency "frequency"
    if {$frequency <= 0.0} {
        error "the output capacitance needs a positive frequency, not $frequency"
    }
    set omega [expr {2.0 * $pi * $frequency}]
    return [dict create \
        gm_us [expr {[magnitude $gm] * 1e6}] \
        gm_arg_deg [degrees $gm] \
        gout_dc_us [expr {[lindex $yout_dc 0] * 1e6}] \
        gout_us [expr {[lindex $yout 0] * 1e6}] \
        cout_ff [expr {[lindex $yout 1] / $omega * 1e15}]]
}

# Differential input admittance: half the difference of the currents into inp and inn per volt between inp and inn,
# which is the admittance across the inputs (a capacitor C from each input to ground counts C/2)
proc otabench::input_admittance {iip iin vip vin} {
    return [div [scale [sub $iip $iin] 0.5] [sub $vip $vin]]
}

# Capacitance of an admittance at a frequency, Im(Y)/w
proc otabench::capacitance {admittance frequency} {
    variable pi
    number $frequency "frequency"
    if {$frequency <= 0.0} {
        error "a capacitance needs a positive frequency, not $frequency"
    }
    return [expr {[lindex $admittance 1] / (2.0 * $pi * $frequency)}]
}

# A noise density vector of a noise table, as {frequencies densities}
# The sweep must rise, and every density must be a positive real number.
proc otabench::spectrum {table name path} {
    set frequencies [column $table scale $path]
    set densities [column $table $name $path]
    if {[llength $frequencies] < 2} {
        error "$path holds [llength $frequencies] points of $name, a sweep expected"
    }
    set previous 0.0
    foreach frequency $frequencies density $densities {
        if {$frequency <= $previous} {
            error "$path: the frequencies do not rise at $frequency Hz"
        }
        if {[llength $density] != 1} {
            error "$path: $name is complex, a noise density expected"
        }
        if {$density <= 0.0} {
            error "$path: $name is $density at $frequency Hz, a noise density must be positive"
        }
        set previous $frequency
    }
    return [list $frequencies $densities]
}

# Index of the sweep segment that holds a frequency
proc otabench::segment {frequencies frequency} {
    number $frequency "frequency"
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error [format "%g Hz lies outside the sweep from %g Hz to %g Hz" $frequency [lindex $frequencies 0] [lindex $frequencies end]]
    }
    set low 0
    set high [expr {[llength $frequencies] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $frequencies $middle] <= $frequency} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Noise density at a frequency, taken between the two nearest points of the sweep as a power law
# (a straight line on log axes), which is exact at a sweep point and for 1/f or white noise
proc otabench::density_at {frequencies densities frequency} {
    set i [segment $frequencies $frequency]
    set f0 [lindex $frequencies $i]
    set f1 [lindex $frequencies $i+1]
    set d0 [lindex $densities $i]
    set d1 [lindex $densities $i+1]
    return [expr {$d0 * pow($d1 / $d0, log($frequency / $f0) / log($f1 / $f0))}]
}

# Noise power in a band, the integral of the density squared from low to high
# Each segment of the sweep is taken as a power law, as ngspice integrates, and the band edges may fall
# between sweep points. The square root of the result is the rms noise in the band.
proc otabench::band_power {frequencies densities low high} {
    if {$low >= $high} {
        error "the band from $low Hz to $high Hz is empty"
    }
    set first [segment $frequencies $low]
    set last [segment $frequencies $high]
    set power 0.0
    for {set i $first} {$i <= $last && $i < [llength $frequencies] - 1} {incr i} {
        set a [expr {max($low, [lindex $frequencies $i])}]
        set b [expr {min($high, [lindex $frequencies $i+1])}]
        if {$b <= $a} {
            continue
        }
        set f0 [lindex $frequencies $i]
        set f1 [lindex $frequencies $i+1]
        set exponent [expr {2.0 * log([lindex $densities $i+1] / [lindex $densities $i]) / log($f1 / $f0)}]
        set start [expr {pow([density_at $frequencies $densities $a], 2)}]
        if {abs($exponent + 1.0) < 1e-9} {
            set part [expr {$start * $a * log($b / $a)}]
        } else {
            set part [expr {$start * $a / ($exponent + 1.0) * (pow($b / $a, $exponent + 1.0) - 1.0)}]
        }
        set power [expr {$power + $part}]
    }
    return $power
}

# OTA bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ota_measure.tcl]
set cases [file join $root tests cases]
set post [file join $root benches ota_post.tcl]
set netlist [file join $root build netlist ota.spice]
set env(OMP_NUM_THREADS) 1

# Listed misses: cases that fail today, kept in and reported, with the reason
set misses {}

# Make a scratch folder beside the system's temporary files
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] benches_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set serial 0

# Run ngspice in the kit's HSPICE mode, as sign-off does
set fh [open [file join $scratch .spiceinit] w]
puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $fh
set env(SPICE_USERINIT_DIR) $scratch

set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * 600e3}]
set node 10e-12

# Read and write whole files
proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc spill {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Make a fresh folder under the scratch folder
proc folder {name} {
    set path [file join $::scratch [incr ::serial]_$name]
    file mkdir $path
    return $path
}

# Read the limits of the rows in signoff/ota.toml
proc row_limits {} {
    set limits {}
    set name {}
    foreach line [split [slurp [file join $::root signoff ota.toml]] \n] {
        if {[string trim $line] eq {[[spec]]}} {
            set name {}
        } elseif {[regexp {^name = "(\w+)"} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^(figure|min|max) = "?([^"]+)"?$} $line -> key value]} {
            dict set limits $name $key $value
        }
    }
    return $limits
}

# Tell whether a value lies outside a row's limits
proc outside {row value} {
    set limits [dict get [row_limits] $row]
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return 1
    }
    if {[dict exists $limits max] && $value > [dict get $limits max]} {
        return 1
    }
    return 0
}

# Run ngspice on a deck in a folder and fail on any error line
proc simulate {deck folder} {
    puts "  ngspice [file tail $deck] in [file tail $folder]"
    flush stdout
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "ngspice failed: $message (see $log)"
    }
    return $text
}

# Run a bench's post in a folder and return its figures as a dict
proc figures {bench folder {home {}}} {
    if {$home eq ""} {
        set home $::root
    }
    set here [pwd]
    cd $home
    set status [catch {exec [info nameofexecutable] $::post $bench $folder 2>@1} output]
    cd $here
    if {$status} {
        error "post failed: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Parameters of the behavioural stand-in
set standin {
    gm0 20e-6 pole_tau 0 zero_tau 0 cubic 0 gout 2e-9 cm_offset 3e-3
    detector_gm 10e-6 cmfb_r 100e3 cmfb_c 1e-12 drive_gm 10e-6
    pair_vds_a 0.27 pair_vds_b 0.28 source_drop_a 0.31 source_drop_b 0.33
    gate_tau 1e-15 nboost_a 15 nboost_b 20 pboost_a 12 pboost_b 30
    pair_source_n 0.5 pair_source_p 0.35 boa_room 0.2 bob_room 0.15
}

# Write a copy of a bench deck with its includes made whole and the OTA replaced
proc bench_deck {bench folder dut} {
    set text [slurp [file join $::root benches ota_$bench.sp]]
    foreach {from to} [list \
        ".include ota_bias.sp\n" ".include [file join $::root benches ota_bias.sp]\n" \
        ".include ../build/netlist/ota.spice\n" $dut] {
        if {[string first $from $text] < 0} {
            error "ota_$bench.sp has no line [string trim $from]"
        }
        set text [string map [list $from $to] $text]
    }
    return [spill [file join $folder deck.sp] $text]
}

# Write a bench deck that holds the stand-in
proc standin_deck {bench folder changes} {
    set params ".param"
    dict for {name value} [dict merge $::standin $changes] {
        append params [format " %s=%.12g" $name $value]
    }
    return [bench_deck $bench $folder ".include [file join $::cases bench_standin.sp]\n$params\n"]
}

# Run a bench on the stand-in and return its figures
proc standin_run {bench name changes} {
    set folder [folder $name]
    simulate [standin_deck $bench $folder $changes] $folder
    return [figures $bench $folder]
}

# Stand-in pole or zero for a gm phase in degrees
proc time_constant {degrees} {
    return [expr {tan(abs($degrees) * $::pi / 180.0) / $::omega}]
}

# Lead in degrees from an output conductance on the node
proc conductance_lead {gout} {
    return [expr {$gout / ($::omega * $::node) * 180.0 / $::pi}]
}

# Cubic coefficient for a compression amplitude
proc cubic_for {amplitude} {
    return [expr {(1.0 - pow(10.0, -1.0 / 20.0)) / (0.75 * $amplitude * $amplitude)}]
}

# Check a figure against its hand value
proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name not printed"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, hand value $expected"
    }
    return ok
}

# Run a case, or report it as a listed miss
proc check {name description body} {
    if {![dict exists $::misses $name]} {
        uplevel 1 [list test $name $description -body $body -result ok]
        return
    }
    set status [catch {uplevel #0 $body} result]
    if {$status in {0 2} && $result eq "ok"} {
        uplevel 1 [list test $name "$description (listed miss now passes: take it off the list)" -body {return passes} -result ok]
    } else {
        puts "listed miss $name: [dict get $::misses $name] (got: $result)"
    }
}

# Table reading
test benches-table-complex {a complex table reads as pairs} -body {
    set path [spill [file join [folder table] t.txt] " frequency i(vop) i(vop) v(a)\n 6e5 1e-5 -2e-8 0.4\n"]
    set table [otabench::read_table $path]
    list [dict get $table scale] [dict get $table i(vop)] [dict get $table v(a)]
} -result {6e5 {{1e-5 -2e-8}} 0.4}

test benches-table-missing {a missing table fails} -body {
    otabench::read_table [file join $scratch nothere.txt]
} -returnCodes error -match glob -result {cannot read*}

test benches-table-garbled {a garbled number fails} -body {
    otabench::read_table [spill [file join [folder table] t.txt] " frequency v(a)\n 6e5 0.4x\n"]
} -returnCodes error -match glob -result {*not a number*}

test benches-table-nan {a nan fails} -body {
    otabench::read_table [spill [file join [folder table] t.txt] " frequency v(a)\n 6e5 nan\n"]
} -returnCodes error -match glob -result {*not a number*}

test benches-table-short {a short line fails} -body {
    otabench::read_table [spill [file join [folder table] t.txt] " frequency v(a) v(b)\n 6e5 0.4\n"]
} -returnCodes error -match glob -result {*2 fields, 3 expected}

test benches-table-empty {a table with no data fails} -body {
    otabench::read_table [spill [file join [folder table] t.txt] " frequency v(a)\n"]
} -returnCodes error -match glob -result {*holds no data}

# Worst picks
test benches-least-orders {the least is found in both orders} -body {
    list [otabench::least {0.26 0.249} x] [otabench::least {0.249 0.26} x]
} -result {0.249 0.249}

test benches-greatest-orders {the greatest is found in both orders} -body {
    list [otabench::greatest {2.19 0.5} x] [otabench::greatest {0.5 2.19} x]
} -result {2.19 2.19}

test benches-least-empty {no values fail} -body {
    otabench::least {} x
} -returnCodes error -match glob -result {no values*}

test benches-least-garbled {a garbled value fails} -body {
    otabench::least {0.3 abc} x
} -returnCodes error -match glob -result {*not a number*}

test benches-excursion-orders {the largest distance is found in both orders} -body {
    list [format %.3f [otabench::excursion {0 1 2 3} {9 0.5 0.65 0.6} 0.6 1]] [format %.3f [otabench::excursion {0 1 2 3} {9 0.65 0.5 0.6} 0.6 1]]
} -result {0.100 0.100}

test benches-excursion-empty {a window with no samples fails} -body {
    otabench::excursion {0 1} {0.6 0.6} 0.6 2
} -returnCodes error -match glob -result {no samples*}

# Phase lag and gain
test benches-lag-sign {a gm lag prints positive and a gm lead negative} -body {
    set gm [list [expr {cos(-0.3 * $pi / 180)}] [expr {sin(-0.3 * $pi / 180)}]]
    set swapped [list [lindex $gm 0] [expr {-[lindex $gm 1]}]]
    list [format %.4f [otabench::lag $gm {0 0} 600e3 $node]] [format %.4f [otabench::lag $swapped {0 0} 600e3 $node]]
} -result {0.3000 -0.3000}

test benches-lag-conductance {an output conductance gives a lead of G/(wC)} -body {
    format %.5f [otabench::lag {20e-6 0} {3.7699e-9 0} 600e3 $node]
} -result -0.00573

test benches-gain {gain is gm over Yout in dB} -body {
    format %.3f [otabench::gain {20e-6 -1e-9} {2e-9 0}]
} -result 80.000

# Phase margin on synthetic loops
proc least_margin {frequencies loop} {
    return [lindex [otabench::worst_crossing $frequencies $loop] 0]
}

proc synthetic_loop {gain poles} {
    set frequencies {}
    set loop {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 20.0)}]
        set value [list $gain 0.0]
        foreach pole $poles {
            set value [otabench::div $value [list 1.0 [expr {$f / $pole}]]]
        }
        lappend frequencies $f
        lappend loop $value
    }
    return [list $frequencies $loop]
}

test benches-margin-two-poles {two poles give the hand margin} -body {
    # T = 1000 / ((1 + jf/1 kHz)(1 + jf/2 MHz)) crosses near 0.78 MHz
    lassign [synthetic_loop 1000.0 {1e3 2e6}] frequencies loop
    set hand {}
    set low 1e5
    set high 1e8
    for {set k 0} {$k < 100} {incr k} {
        set f [expr {sqrt($low * $high)}]
        if {1000.0 / (hypot(1, $f / 1e3) * hypot(1, $f / 2e6)) > 1.0} {
            set low $f
        } else {
            set high $f
        }
    }
    set hand [expr {180.0 - (atan($f / 1e3) + atan($f / 2e6)) * 180.0 / $pi}]
    set margin [least_margin $frequencies $loop]
    expr {abs($margin - $hand) < 0.05 ? "ok" : "$margin against $hand"}
} -result ok

proc polar {magnitude degrees} {
    set angle [expr {$degrees * $::pi / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

test benches-margin-orders {the least margin of three crossings is kept in both orders} -body {
    set frequencies {1e3 2e3 3e3 4e3}
    set last [list [polar 2 -20] [polar 0.5 -40] [polar 2 -100] [polar 0.5 -140]]
    set first [list [polar 2 -100] [polar 0.5 -140] [polar 2 -40] [polar 0.5 -20]]
    list [format %.1f [least_margin $frequencies $last]] [format %.1f [least_margin $frequencies $first]]
} -result {60.0 60.0}

test benches-margin-positive {positive feedback at the low end fails} -body {
    least_margin {1e3 1e4 1e5} {{-100 0} {-10 -1} {-0.1 -0.1}}
} -returnCodes error -match glob -result {*not negative*}

test benches-margin-never {a loop that stays above 1 fails} -body {
    least_margin {1e3 1e4} {{100 0} {10 -1}}
} -returnCodes error -match glob -result {*never falls to 1*}

test benches-margin-weak {a loop below 1 at the low end that rises past 1 later fails} -body {
    least_margin {1e3 1e4 1e5} {{0.5 0} {2 -0.3} {0.1 -1}}
} -returnCodes error -match glob -result {*below 1 at 1000 Hz}

test benches-margin-no-crossing {a loop that never reaches 1 fails and says so} -body {
    least_margin {1e3 1e4 1e5} {{0.9 0} {0.5 -0.5} {0.05 -0.5}}
} -returnCodes error -match glob -result {the loop gain never reaches 1*}

test benches-margin-encircled {a crossing past -180 deg after the phase passed -180 deg above unity is negative} -body {
    format %.1f [least_margin {1e5 1e6 2e6} [list [polar 100 -20] [polar 2 -150] [polar 0.5 -270]]]
} -result -30.0

# The locus passes -180 deg inside the unit circle, then swings out to 2 at -250 deg and back in.
# Its crossings lie 63.9 deg, 20.5 deg and 100 deg from -1, and it does not encircle -1.
test benches-margin-resonance {a resonance far round the phase gives the angle from -1 at each crossing} -body {
    set frequencies {1e5 1e6 2e6 3e6 4e6 5e6}
    set loop [list [polar 100 -90] [polar 0.5 -120] [polar 0.7 -175] [polar 2 -250] [polar 0.5 -310] [polar 0.1 -330]]
    lmap crossing [otabench::crossings $frequencies $loop] {format %.1f [lindex $crossing 1]}
} -result {63.9 20.5 100.0}

# Tian probe on a unilateral break
# The driving side is a source -T0 v(y) behind Zs and the gate side is ZL, so the loop gain is T0 ZL / (Zs + ZL).
proc unilateral_probe {gain source load} {
    set one {1.0 0.0}
    set ratio [otabench::div $source $load]
    set vy [otabench::div {-1.0 0.0} [otabench::add [otabench::add $one $gain] $ratio]]
    set vx [otabench::add $one $vy]
    set admittance [otabench::add [otabench::div $one $load] [otabench::div [otabench::add $one $gain] $source]]
    set current [otabench::div [otabench::div $one $admittance] $load]
    return [list $vx $vy $current]
}

test benches-tian-unilateral {the probe gives T0 ZL / (Zs + ZL) for a loaded break} -body {
    set gain [polar 50 -30]
    set source {1e4 2e3}
    set load {0 -5e4}
    set hand [otabench::mul $gain [otabench::div $load [otabench::add $source $load]]]
    set tian [otabench::tian {*}[unilateral_probe $gain $source $load]]
    set flipped [otabench::tian {*}[unilateral_probe [otabench::scale $gain -1] $source $load]]
    list [expr {[otabench::magnitude [otabench::sub $tian $hand]] < 1e-9 * [otabench::magnitude $hand]}] \
        [format %.3f [expr {[otabench::degrees $flipped] - [otabench::degrees $tian]}]]
} -result {1 180.000}

test benches-tian-unequal {probe runs of different lengths fail} -body {
    otabench::tian_sweep {{1 0} {1 0}} {{1 0}} {{1 0} {1 0}}
} -returnCodes error -match glob -result {*points}

# Loop breaks in a netlist
set small_netlist {* small
.subckt ota vdd vss ya yb
x1 ya cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=1 l=1
x2 vdd cmfb yb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
x3 vdd cmfb cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
x4 outn gpa ya ya sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
c1 cmfb vss 1f
.ends
}

test benches-break-moves {the gates on ya or yb move, drains and sources either way, and the diode stays} -body {
    set opened [otabench::open_loops $small_netlist ota {{cmfb {ya yb}} {gpa ya}}]
    set lines [split [dict get $opened text] \n]
    list [dict get $opened moved] [dict get $opened ports] [lindex $lines 1] [lindex $lines 2] [lindex $lines 4] [lindex $lines 6]
} -result {{cmfb {x1 x2} gpa x4} {vdd vss ya yb cmfb cmfb_loop gpa gpa_loop} {.subckt ota_loops vdd vss ya yb cmfb cmfb_loop gpa gpa_loop} {x1 ya cmfb_loop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1} {x3 vdd cmfb cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1} {c1 cmfb vss 1f}}

test benches-break-no-device {a break that finds no gate fails} -body {
    otabench::open_loops $small_netlist ota {{cmfb {xa}}}
} -returnCodes error -match glob -result {no device in ota has its gate on cmfb*}

test benches-break-no-net {a break on a missing net fails} -body {
    otabench::open_loops $small_netlist ota {{gna xa}}
} -returnCodes error -match glob -result {*has no net gna}

test benches-break-no-cell {a netlist without the OTA fails} -body {
    otabench::open_loops [string map {".subckt ota " ".subckt amp "} $small_netlist] ota {{cmfb ya}}
} -returnCodes error -match glob -result {*no subcircuit ota}

test benches-break-pieces {a net in resistive pieces fails} -body {
    otabench::open_loops [string map {"c1 cmfb vss" "r1 cmfb cmfb__1 10\nc1 cmfb__1 vss"} $small_netlist] ota {{cmfb ya}}
} -returnCodes error -match glob -result {*resistive pieces*}

test benches-break-taken {a net that already has a _loop twin fails} -body {
    otabench::open_loops [string map {"c1 cmfb vss" "c1 cmfb_loop vss"} $small_netlist] ota {{cmfb ya}}
} -returnCodes error -match glob -result {*already has a net cmfb_loop}

# Compression on a synthetic cubic
proc cubic_sweep {cubic {reach 0.3}} {
    set xs {}
    set ys {}
    for {set k -75} {$k <= 75} {incr k} {
        set x [expr {$k * $reach / 75.0}]
        lappend xs $x
        lappend ys [expr {20e-6 * ($x - $cubic * $x * $x * $x)}]
    }
    return [list $xs $ys]
}

test benches-compression-cubic {a cubic compresses at the hand amplitude} -body {
    lassign [cubic_sweep [cubic_for 0.042]] xs ys
    format %.2f [expr {[otabench::compression $xs $ys] * 1e3}]
} -result 42.00

test benches-compression-beyond {a sweep too short to compress fails} -body {
    lassign [cubic_sweep [cubic_for 0.042] 0.03] xs ys
    otabench::compression $xs $ys
} -returnCodes error -match glob -result {no 1 dB compression*}

test benches-compression-unsorted {a sweep that does not rise fails} -body {
    lassign [cubic_sweep [cubic_for 0.042]] xs ys
    otabench::compression [lreverse $xs] $ys
} -returnCodes error -match glob -result {*does not rise*}

# Transfer from a triangle
# An output that trails the input by 0.01 of a time unit moves each half by 0.3 mV of input, and
# the averaged transfer by only the second order of that.
proc triangle {delay {ripple 0.0}} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k * 0.05}]
        foreach name {x lagged} time [list $t [expr {$t - $delay}]] {
            set $name [expr {$time <= 20.0 ? -0.3 + 0.03 * $time : 0.3 - 0.03 * ($time - 20.0)}]
        }
        lappend xs $x
        lappend ys [expr {20e-6 * ($lagged - 2.0 * $lagged * $lagged * $lagged) + ($t > 20.0 ? $ripple * sin(7.0 * $t) : 0.0)}]
    }
    return [list $xs $ys]
}

test benches-triangle-delay {the averaged halves cancel a delay} -body {
    lassign [triangle 0.01] xs ys
    lassign [otabench::triangle_transfer $xs $ys 2e-3] grid transfer
    set index [expr {([llength $grid] - 1) / 2 + 50}]
    set x [lindex $grid $index]
    set error [expr {[lindex $transfer $index] - 20e-6 * ($x - 2.0 * $x * $x * $x)}]
    set gm [expr {[otabench::slope $grid $transfer] * 1e6}]
    list [format %.3f $x] [expr {abs($error) < 3e-10 ? "ok" : $error}] [expr {abs($gm - 20.0) < 0.005 ? "ok" : $gm}]
} -result {0.100 ok ok}

test benches-triangle-slow {halves 15 mV apart fail} -body {
    lassign [triangle 0.5] xs ys
    otabench::triangle_transfer $xs $ys 2e-3
} -returnCodes error -match glob -result {the rising and falling halves differ by*}

test benches-triangle-ripple {a ripple of 0.2 uA on the falling half fails} -body {
    lassign [triangle 0.0 0.2e-6] xs ys
    otabench::triangle_transfer $xs $ys 2e-3
} -returnCodes error -match glob -result {*an oscillation or a slow node*}

test benches-triangle-rising {a run that only rises fails} -body {
    lassign [triangle 0.0] xs ys
    otabench::triangle_transfer [lrange $xs 0 400] [lrange $ys 0 400] 2e-3
} -returnCodes error -match glob -result {*does not both rise and fall}

test benches-triangle-kinked {a half that turns back fails} -body {
    lassign [triangle 0.0] xs ys
    otabench::triangle_transfer [lreplace $xs 100 100 -0.3] $ys 2e-3
} -returnCodes error -match glob -result {*rising half is not monotonic*}

# Prediction file
proc predict_home {text} {
    set home [folder predict]
    file mkdir [file join $home spec]
    if {$text ne ""} {
        spill [file join $home spec ota_predict.tsv] $text
    }
    return $home
}

test benches-predict-read {the prediction is read past comments} -body {
    otabench::predicted_gm [file join [predict_home "# note\ngm_tt_us\t19.5\n"] spec ota_predict.tsv]
} -result 19.5

test benches-predict-missing {a missing prediction fails} -body {
    otabench::predicted_gm [file join [predict_home ""] spec ota_predict.tsv]
} -returnCodes error -match glob -result {cannot read*}

test benches-predict-garbled {a garbled prediction fails} -body {
    otabench::predicted_gm [file join [predict_home "gm_tt_us\tabout 20\n"] spec ota_predict.tsv]
} -returnCodes error -match glob -result {*not a number*}

test benches-predict-empty-value {a prediction with no value fails} -body {
    otabench::predicted_gm [file join [predict_home "gm_tt_us\t\n"] spec ota_predict.tsv]
} -returnCodes error -match glob -result {*not a number*}

test benches-predict-no-key {a file without gm_tt_us fails} -body {
    otabench::predicted_gm [file join [predict_home "gm_ss_us\t20\n"] spec ota_predict.tsv]
} -returnCodes error -match glob -result {*no gm_tt_us line}

test benches-predict-twice {a file with two predictions fails} -body {
    otabench::predicted_gm [file join [predict_home "gm_tt_us\t20\ngm_tt_us\t21\n"] spec ota_predict.tsv]
} -returnCodes error -match glob -result {*twice}

test benches-error-sign {the gm error is printed without its sign} -body {
    list [format %.3f [otabench::error_percent 19.8 20.0]] [format %.3f [otabench::error_percent 20.2 20.0]]
} -result {1.000 1.000}

# Small-signal bench on stand-ins
# The lead case is the inside case with its pole turned into a zero, placed just past the lead limit.
set gout_inside [expr {20e-6 / pow(10.0, 80.0 / 20.0)}]
set gm_degrees [expr {0.031 - [conductance_lead $gout_inside]}]
set inside_lag [expr {$gm_degrees - [conductance_lead $gout_inside]}]
set lead_lag [expr {-$gm_degrees - [conductance_lead $gout_inside]}]
set gout_past [expr {20e-6 / pow(10.0, 69.9 / 20.0)}]
set past_lag 0.26

set ac_inside [list pole_tau [time_constant $gm_degrees] gout $gout_inside]
set ac_past [list pole_tau [time_constant [expr {$past_lag + [conductance_lead $gout_past]}]] gout $gout_past \
    pair_vds_a 0.26 pair_vds_b 0.249 source_drop_a 0.31 source_drop_b 0.299 \
    nboost_a 12 nboost_b [expr {pow(10.0, 19.9 / 20.0)}] pboost_a 12 pboost_b [expr {pow(10.0, 19.9 / 20.0)}] \
    boa_room 0.099 bob_room 0.2]
set ac_lead [dict merge $ac_inside [list pole_tau 0 zero_tau [time_constant $gm_degrees]]]

check benches-ac-inside {the inside stand-in prints its hand figures} {
    set ::ac_inside_figures [standin_run ac ac_inside $::ac_inside]
    set f $::ac_inside_figures
    foreach {name expected tolerance} [list \
        lag_low_deg $::inside_lag 2e-4 lag_high_deg $::inside_lag 2e-4 gm_low_us 20 1e-3 \
        gain_low_db 80 0.01 gain_high_db 80 0.01 boost_room_v 0.15 1e-6 \
        pair_vds_v 0.27 1e-6 psrc_vsd_v 0.31 1e-6 nboost_db [expr {20 * log10(15)}] 0.01 pboost_db [expr {20 * log10(12)}] 0.01] {
        set result [near $f $name $expected $tolerance]
        if {$result ne "ok"} {
            return $result
        }
    }
    return ok
}

check benches-ac-past {the stand-in just past each limit prints figures that cross it} {
    set f [standin_run ac ac_past $::ac_past]
    foreach {row name expected tolerance} [list \
        ota_lag_low lag_low_deg $::past_lag 2e-4 ota_lag_high lag_high_deg $::past_lag 2e-4 \
        ota_gain_low gain_low_db 69.9 0.01 ota_gain_high gain_high_db 69.9 0.01 \
        ota_boost_room boost_room_v 0.099 1e-6 \
        ota_pair_vds pair_vds_v 0.249 1e-6 ota_psrc_vsd psrc_vsd_v 0.299 1e-6 \
        ota_nboost nboost_db 19.9 0.01 ota_pboost pboost_db 19.9 0.01] {
        set result [near $f $name $expected $tolerance]
        if {$result ne "ok"} {
            return $result
        }
        if {![outside $row [dict get $f $name]]} {
            return "$name = [dict get $f $name] is inside the limits of $row"
        }
    }
    return ok
}

check benches-ac-lead {the stand-in with a zero for a pole prints a lead past its limit} {
    set f [standin_run ac ac_lead $::ac_lead]
    set result [near $f lag_low_deg $::lead_lag 2e-4]
    if {$result ne "ok"} {
        return $result
    }
    set inside [dict get $::ac_inside_figures lag_low_deg]
    set lead [dict get $f lag_low_deg]
    if {$inside * $lead >= 0} {
        return "the lag keeps its sign: $inside and $lead"
    }
    if {![outside ota_lag_low $lead]} {
        return "lag $lead is inside the limits"
    }
    return ok
}

# Transconductance bench on the stand-in
check benches-gm-standin {the stand-in gm and its distance from the prediction} {
    set ::gm_folder [folder gm]
    simulate [standin_deck gm $::gm_folder {pole_tau 1e-9}] $::gm_folder
    set inside [figures gm $::gm_folder [predict_home "gm_tt_us\t20.2\n"]]
    set past [figures gm $::gm_folder [predict_home "gm_tt_us\t19.8\n"]]
    foreach {figures name expected tolerance} [list $inside gm_us 20 1e-4 $inside gm_err_pct 0.990099 1e-4 $past gm_err_pct 1.010101 1e-4] {
        set result [near $figures $name $expected $tolerance]
        if {$result ne "ok"} {
            return $result
        }
    }
    if {[outside ota_gm_predict [dict get $inside gm_err_pct]] || ![outside ota_gm_predict [dict get $past gm_err_pct]]} {
        return "the gm error does not cross the limit between the two predictions"
    }
    return ok
}

test benches-gm-no-prediction {the gm bench fails without a prediction} -body {
    figures gm $gm_folder [predict_home ""]
} -returnCodes error -match glob -result {*cannot read the gm prediction*}

test benches-gm-garbled-prediction {the gm bench fails on a garbled prediction} -body {
    figures gm $gm_folder [predict_home "gm_tt_us\t2O.0\n"]
} -returnCodes error -match glob -result {*not a number*}

test benches-post-missing-file {a post fails when a run file is missing} -body {
    set copy [folder gm_missing]
    figures gm $copy
} -returnCodes error -match glob -result {*cannot read*gm.txt*}

test benches-post-garbled-file {a post fails on a garbled run file} -body {
    set copy [folder gm_garbled]
    set text [slurp [file join $gm_folder gm.txt]]
    spill [file join $copy gm.txt] [regsub {e-0(\d)} $text {x-0\1}]
    figures gm $copy [predict_home "gm_tt_us\t20\n"]
} -returnCodes error -match glob -result {*not a number*}

test benches-post-unknown {a post fails on an unknown bench} -body {
    figures noise $scratch
} -returnCodes error -match glob -result {*usage*}

# Compression bench on stand-ins
check benches-comp-inside {the cubic stand-in compresses at 42 mV} {
    set f [standin_run comp comp_inside [list cubic [cubic_for 0.042]]]
    near $f comp_mv 42.0 0.1
}

check benches-comp-past {the cubic stand-in just past the limit compresses at 38 mV} {
    set f [standin_run comp comp_past [list cubic [cubic_for 0.038]]]
    set result [near $f comp_mv 38.0 0.1]
    if {$result eq "ok" && ![outside ota_compression [dict get $f comp_mv]]} {
        return "38 mV is inside the limit"
    }
    return $result
}

# Start-up bench on stand-ins
# The slow case holds the nfet cascode gates at 0.75 vdd through tau = 3.1 us, so after the
# 10 us ramp they trail by 0.75 vdd tau/T (1 - exp(-T/tau)) and then decay until the window opens at 25 us.
proc trailing_mv {tau} {
    set ramp 10e-6
    set lag [expr {0.75 * 1.2 * $tau / $ramp * (1.0 - exp(-$ramp / $tau))}]
    return [expr {$lag * exp(-(25e-6 - $ramp) / $tau) * 1e3}]
}

check benches-start-inside {the settled stand-in prints its offset and no movement} {
    set f [standin_run start start_inside {cm_offset 3e-3}]
    set result [near $f cm_error_mv 3.0 1e-3]
    if {$result eq "ok"} {
        set result [near $f settle_mv 0.0 1e-3]
    }
    return $result
}

check benches-start-past {the slow stand-in prints figures past both limits} {
    set f [standin_run start start_past {cm_offset 5.1e-3 gate_tau 3.1e-6}]
    set hand [trailing_mv 3.1e-6]
    foreach {row name expected tolerance} [list ota_start_cm cm_error_mv 5.1 1e-3 ota_start_settle settle_mv $hand [expr {0.02 * $hand}]] {
        set result [near $f $name $expected $tolerance]
        if {$result ne "ok"} {
            return $result
        }
        if {![outside $row [dict get $f $name]]} {
            return "$name = [dict get $f $name] is inside the limit"
        }
    }
    return ok
}

# Loop bench on stand-ins
# Each ring's return transconductance is gd times v(ibias), the bias current through 100k, so the
# loop gain K = gd v(ibias) n 10 uS 1M 100k grows from the lowest bias to the highest.
proc spice_value {text} {
    if {![regexp -nocase {^([-+0-9.e]+)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "not a SPICE value: $text"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]])}]
}

proc nominal_bias {} {
    set text [slurp [file join $::root benches ota_bias.sp]]
    if {![regexp -line {^\.subckt ota_bias .*\mib=(\S+)} $text -> value]} {
        error "ota_bias.sp gives no ib"
    }
    return [spice_value $value]
}

# Poles of a ring in rad/s, at the ring node and at the driving net with all its gates
proc ring_poles {gates} {
    return [list [expr {1.0 / (1e6 * 10e-12)}] [expr {1.0 / (100e3 * $gates * 1e-12)}]]
}

# Margin of K / ((1 + s/p1)(1 + s/p2)) by hand
proc two_pole_margin {gain poles} {
    lassign $poles p1 p2
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $gain * $gain}]
    set w [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    return [expr {180.0 - (atan($w / $p1) + atan($w / $p2)) * 180.0 / $::pi}]
}

# Loop gain that gives a margin, by bisection on the crossing
proc gain_for {margin poles} {
    lassign $poles p1 p2
    set low $p1
    set high [expr {1e3 * $p2}]
    for {set k 0} {$k < 100} {incr k} {
        set w [expr {sqrt($low * $high)}]
        if {180.0 - (atan($w / $p1) + atan($w / $p2)) * 180.0 / $::pi > $margin} {
            set low $w
        } else {
            set high $w
        }
    }
    return [expr {sqrt((1.0 + pow($w / $p1, 2)) * (1.0 + pow($w / $p2, 2)))}]
}

# Rings by name: gates moved, all gates on the driving net, row group
set rings {cm {2 3} gna {1 1} gnb {1 1} gpa {1 1} gpb {1 1}}
set fractions {low 0.8 high 1.22}

# Stand-in parameters and hand margins for margins set at one bias
proc ring_case {bias margins} {
    set parameters {}
    set hand {}
    foreach {ring counts} $::rings {
        lassign $counts moved gates
        set poles [ring_poles $gates]
        set gain [gain_for [dict get $margins $ring] $poles]
        set volts [expr {[dict get $::fractions $bias] * [nominal_bias] * 100e3}]
        dict set parameters ${ring}_gd [expr {$gain / ($volts * $moved * 1e6)}]
        foreach {other fraction} $::fractions {
            set scaled [expr {$gain * $fraction / [dict get $::fractions $bias]}]
            dict set hand $other $ring [expr {$scaled > 1.0 ? [two_pole_margin $scaled $poles] : "none"}]
        }
    }
    return [list $parameters $hand]
}

# Run the loop bench on a netlist in a folder, as {status output figures}
proc loops_bench {folder netlist} {
    set path [spill [file join $folder cells.spice] $netlist]
    set header [spill [file join $folder header.spice] \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n.param vdd=1.2\n"]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_NETLIST $path SIGNOFF_HEADER $header SIGNOFF_DIR $folder]
    puts "  ota_loops.tcl in [file tail $folder]"
    flush stdout
    set here [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] [file join $::root benches ota_loops.tcl] 2>@1} output]
    cd $here
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        unset ::env($name)
    }
    array set ::env $saved
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return [list $status $output $result]
}

proc standin_loops {name parameters} {
    set text ""
    dict for {key value} $parameters {
        append text [format ".param %s=%.12g\n" $key $value]
    }
    append text [slurp [file join $::cases bench_loops.sp]]
    return [loops_bench [folder $name] $text]
}

# Compare the printed margins with the hand ones, least over the boosters
proc loop_figures {figures hand rows} {
    foreach {bias fraction} $::fractions {
        set boost {}
        foreach ring {gna gnb gpa gpb} {
            lappend boost [dict get $hand $bias $ring]
        }
        foreach {name expected} [list cm_pm_${bias}_deg [dict get $hand $bias cm] boost_pm_${bias}_deg [otabench::least $boost boost]] {
            set result [near $figures $name $expected 0.1]
            if {$result ne "ok"} {
                return $result
            }
            set row [dict get $rows $name]
            if {[outside $row [dict get $figures $name]] != [outside $row $expected]} {
                return "$name = [dict get $figures $name] is on the other side of $row from the hand $expected"
            }
        }
    }
    return ok
}

set loop_rows {cm_pm_low_deg ota_cm_pm_low cm_pm_high_deg ota_cm_pm_high boost_pm_low_deg ota_boost_pm_low boost_pm_high_deg ota_boost_pm_high}

check benches-loops-inside {the stand-in just inside at the highest bias prints its hand margins} {
    lassign [ring_case high {cm 60.5 gna 45.5 gnb 50 gpa 55 gpb 60}] parameters hand
    lassign [standin_loops loops_inside $parameters] status output figures
    if {$status} {
        return "the bench failed: $output"
    }
    if {[outside ota_cm_pm_high [dict get $hand high cm]] || [outside ota_boost_pm_high [dict get $hand high gna]]} {
        return "the hand margins are not inside the rows"
    }
    loop_figures $figures $hand $::loop_rows
}

check benches-loops-past {the stand-in just past at the lowest bias prints its hand margins} {
    lassign [ring_case low {cm 59.5 gna 60 gnb 55 gpa 50 gpb 44.5}] parameters hand
    lassign [standin_loops loops_past $parameters] status output figures
    if {$status} {
        return "the bench failed: $output"
    }
    if {![outside ota_cm_pm_low [dict get $hand low cm]] || ![outside ota_boost_pm_low [dict get $hand low gpb]]} {
        return "the hand margins are not past the rows"
    }
    loop_figures $figures $hand $::loop_rows
}

test benches-loops-no-crossing {a common-mode loop that never reaches 1 fails the bench and prints no margin} -body {
    lassign [ring_case high {cm 60.5 gna 45.5 gnb 50 gpa 55 gpb 60}] parameters hand
    set gain [gain_for 60.5 [ring_poles 3]]
    dict set parameters cm_gd [expr {[dict get $parameters cm_gd] * 0.9 / $gain}]
    lassign [standin_loops loops_none $parameters] status output figures
    list $status [regexp {loop cmfb at the low bias: the loop gain never reaches 1} $output] \
        [dict exists $figures cm_pm_low_deg] [dict exists $figures cm_pm_high_deg] [dict exists $figures boost_pm_high_deg]
} -result {1 1 0 0 1}

test benches-loops-no-netlist {the loop bench fails without a netlist} -body {
    set folder [folder loops_missing]
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_NETLIST [file join $folder none.spice] SIGNOFF_HEADER [file join $folder none.spice] SIGNOFF_DIR $folder]
    set status [catch {exec [info nameofexecutable] [file join $root benches ota_loops.tcl] 2>@1} output]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        unset env($name)
    }
    array set env $saved
    list $status [string match "*cannot read*none.spice*" $output]
} -result {1 1}

test benches-loops-no-ota {the loop bench fails on a netlist without the OTA} -body {
    lassign [loops_bench [folder loops_no_ota] "* empty\n.subckt amp a b\nr1 a b 1k\n.ends\n"] status output figures
    list $status [string match "*no subcircuit ota*" $output]
} -result {1 1}

# Offset picks
test benches-offset-largest-orders {the largest offset keeps its sign and bias in both orders} -body {
    list [otabench::largest_offset {low -4.9 nominal 1.0 high 4.8}] [otabench::largest_offset {low 4.8 nominal 1.0 high -4.9}]
} -result {{low -4.9} {high -4.9}}

test benches-offset-largest-empty {no offsets fail} -body {
    otabench::largest_offset {}
} -returnCodes error -match glob -result {no offsets}

test benches-offset-largest-garbled {a garbled offset fails} -body {
    otabench::largest_offset {low 1.0 nominal 2,5 high 0.1}
} -returnCodes error -match glob -result {offset at nominal is not a number*}

test benches-offset-common-sign {the common-mode offset is positive above vcm} -body {
    list [format %.4f [otabench::common_offset 0.6043 0.5997 0.6]] [format %.4f [otabench::common_offset 0.5957 0.6003 0.6]]
} -result {0.0020 -0.0020}

# Offset bench on stand-ins
# The stand-in holds its output common mode at vcm plus the offset set for each bias. Its differential gain
# A = 2 gm0 rout is 1e4, so with each output on the opposite input vod is the input offset times A/(1 + A).
set offset_standin {gm0 1e-3 rout 5e6 input_offset 0 cm_low 0 cm_nominal 0 cm_high 0}

proc offset_run {name changes} {
    set folder [folder $name]
    set params ".param"
    dict for {key value} [dict merge $::offset_standin $changes [list bias_nominal [expr {[nominal_bias] * 100e3}]]] {
        append params [format " %s=%.12g" $key $value]
    }
    simulate [bench_deck offset $folder ".include [file join $::cases bench_offset.sp]\n$params\n"] $folder
    return $folder
}

# Run the offset post, keeping the signed offsets that it prints for each bias
proc offset_figures {folder} {
    set status [catch {exec [info nameofexecutable] $::post offset $folder 2>@1} output]
    if {$status} {
        error "post failed: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {^bias (\w+): common-mode offset (\S+) mV, differential offset (\S+) mV$} $line -> bias common differential]} {
            dict set result cm_$bias $common
            dict set result dm_$bias $differential
        }
    }
    return $result
}

# Run a stand-in with offsets in mV and compare the printed figures with the hand ones
proc offset_case {name offsets input worst past} {
    lassign $offsets low nominal high
    set folder [offset_run $name [list cm_low [expr {$low * 1e-3}] cm_nominal [expr {$nominal * 1e-3}] \
        cm_high [expr {$high * 1e-3}] input_offset [expr {$input * 1e-3}]]]
    set ::offset_folder $folder
    set f [offset_figures $folder]
    set gain 1e4
    set differential [expr {$input * $gain / (1.0 + $gain)}]
    foreach {key expected} [list cm_low $low cm_nominal $nominal cm_high $high cm_offset_mv $worst \
        dm_low $differential dm_nominal $differential dm_high $differential dm_offset_mv $differential] {
        set result [near $f $key $expected 1e-3]
        if {$result ne "ok"} {
            return $result
        }
    }
    foreach row {ota_cm_offset ota_cm_offset_corners} {
        if {[outside $row [dict get $f cm_offset_mv]] != $past} {
            return "cm_offset_mv = [dict get $f cm_offset_mv] is on the wrong side of $row"
        }
    }
    return ok
}

check benches-offset-inside-negative {the stand-in at -4.9 mV at the lowest bias prints 4.9 mV, inside} {
    offset_case offset_inside_negative {-4.9 1.0 4.8} 2.0 4.9 0
}

check benches-offset-inside-positive {the stand-in at +4.9 mV at the nominal bias prints 4.9 mV, inside} {
    offset_case offset_inside_positive {1.0 4.9 -4.8} -3.0 4.9 0
}

check benches-offset-past-positive {the stand-in at +5.1 mV at the lowest bias prints 5.1 mV, past} {
    offset_case offset_past_positive {5.1 2.0 -4.9} 0.5 5.1 1
}

check benches-offset-past-negative {the stand-in at -5.1 mV at the highest bias prints 5.1 mV, past} {
    offset_case offset_past_negative {4.9 -2.0 -5.1} -0.5 5.1 1
}

# Copy the tables of the last stand-in run, changing one
proc offset_copy {name table text} {
    set copy [folder $name]
    foreach bias {low nominal high} {
        file copy [file join $::offset_folder $bias.txt] $copy
    }
    if {$text eq ""} {
        file delete [file join $copy $table]
    } else {
        spill [file join $copy $table] $text
    }
    return $copy
}

test benches-offset-missing {the offset post fails without the nominal table} -body {
    offset_figures [offset_copy offset_missing nominal.txt ""]
} -returnCodes error -match glob -result {*cannot read*nominal.txt*}

test benches-offset-garbled {the offset post fails on a garbled table} -body {
    set text [slurp [file join $offset_folder high.txt]]
    offset_figures [offset_copy offset_garbled high.txt [regsub {(\d)e-0(\d)} $text {\1x-0\2}]]
} -returnCodes error -match glob -result {*high.txt*not a number*}

test benches-offset-no-vcm {the offset post fails on a table without v(vcm)} -body {
    offset_figures [offset_copy offset_no_vcm low.txt " vdd v(outp) v(outn)\n 1.2 0.6 0.6\n"]
} -returnCodes error -match glob -result {*low.txt has no vector v(vcm)*}

test benches-offset-two-points {the offset post fails on a table of two points} -body {
    offset_figures [offset_copy offset_two_points low.txt " vdd v(outp) v(outn) v(vcm)\n 1.2 0.6 0.6 0.6\n 1.2 0.61 0.61 0.6\n"]
} -returnCodes error -match glob -result {*holds 2 points of v(outp), 1 expected*}

# Second calculations on the OTA at tt
test benches-ota-netlist {the OTA netlist is built} -body {
    file exists $netlist
} -result 1

# Find the input pair in the netlist, leaving out MOS capacitors on the inputs
proc pair_devices {} {
    set devices {}
    foreach line [split [slurp $::netlist] \n] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(inp|inn)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet\w+)} $line -> name drain gate source body model]
            && $drain ne $source} {
            lappend devices [string tolower $name] [string tolower $model]
        }
    }
    if {[llength $devices] != 4} {
        error "expected two nfets on inp and inn in $::netlist, found: $devices"
    }
    return $devices
}

check benches-ota-gm-hand {gm agrees with half the input device gm from the operating point} {
    if {![file exists $::netlist]} {
        return "no netlist $::netlist"
    }
    set folder [folder ota_gm]
    set prints {}
    foreach {name model} [pair_devices] {
        append prints "print @m.xdut.$name.m$model\[gm\]\n"
    }
    set deck [bench_deck gm $folder ".include $::netlist\n"]
    spill $deck [string map [list "wrdata gm.txt" "${prints}wrdata gm.txt"] [slurp $deck]]
    if {[catch {simulate $deck $folder} log]} {
        return $log
    }
    set device {}
    foreach {- value} [regexp -all -inline -line {^@m\.xdut\.\S+\[gm\] = (\S+)} $log] {
        lappend device $value
    }
    if {[llength $device] != 2} {
        return "device gm not printed: $device"
    }
    # The current out of one side is gm1 times half the differential input.
    set hand [expr {([lindex $device 0] + [lindex $device 1]) / 2.0 / 2.0 * 1e6}]
    set bench [dict get [figures gm $folder [predict_home "gm_tt_us\t20\n"]] gm_us]
    puts "  OTA gm: bench $bench uS, hand $hand uS"
    expr {abs($bench / $hand - 1.0) < 0.05 ? "ok" : "bench $bench uS, hand $hand uS"}
}

# The integrator sees the output capacitance and its own common mode, which the bench leaves out,
# so the two agree within 0.005 deg and 2% rather than exactly.
check benches-ota-lag-integrator {the lag agrees with the phase of an integrator run} {
    if {![file exists $::netlist]} {
        return "no netlist $::netlist"
    }
    set folder [folder ota_ac]
    simulate [file join $::root benches ota_ac.sp] $folder
    set bench [figures ac $folder]
    simulate [file join $::cases bench_integrator.sp] $folder
    foreach bias {low high} {
        set table [otabench::read_table [file join $folder ${bias}_integrator.txt]]
        set input [otabench::sub [lindex [dict get $table v(inp)] 0] [lindex [dict get $table v(inn)] 0]]
        set output [otabench::sub [lindex [dict get $table v(outp)] 0] [lindex [dict get $table v(outn)] 0]]
        set excess [expr {[otabench::degrees [otabench::div $output $input]] + 90.0}]
        set lag [dict get $bench lag_${bias}_deg]
        puts "  OTA lag at the $bias bias: bench $lag deg, integrator [expr {-$excess}] deg"
        if {$lag * -$excess <= 0 || abs($lag + $excess) > 0.005 + 0.02 * abs($lag)} {
            return "$bias bias: bench lag $lag deg, integrator excess phase $excess deg"
        }
    }
    return ok
}

# Blackman's formula with the outputs held gives T = Zheld/Zfree - 1 at cmfb. Holding the outputs also
# changes the cascodes' drain load, which on the schematic moves the crossing by far less than a degree.
check benches-ota-cm-blackman {the common-mode margin agrees with Blackman's impedances on the schematic} {
    if {![file exists $::netlist]} {
        return "no netlist $::netlist"
    }
    set folder [folder ota_loops]
    lassign [loops_bench $folder [slurp $::netlist]] status output figures
    if {$status} {
        return "the loop bench failed: $output"
    }
    if {[catch {simulate [file join $::cases bench_cm_held.sp] $folder} log]} {
        return $log
    }
    foreach bias {low high} {
        set free [otabench::read_table [file join $folder ${bias}_cm_free.txt]]
        set held [otabench::read_table [file join $folder ${bias}_cm_held.txt]]
        set loop {}
        foreach zfree [dict get $free v(xdut.cmfb)] zheld [dict get $held v(xdut.cmfb)] {
            lappend loop [otabench::sub [otabench::div $zheld $zfree] {1.0 0.0}]
        }
        lassign [otabench::worst_crossing [dict get $free scale] $loop] margin crossing
        set bench [dict get $figures cm_pm_${bias}_deg]
        set frequency [expr {[dict get $figures cm_fc_${bias}_mhz] * 1e6}]
        puts [format "  CM loop at the %s bias: Tian %.2f deg at %.3f MHz, Blackman %.2f deg at %.3f MHz" \
            $bias $bench [expr {$frequency / 1e6}] $margin [expr {$crossing / 1e6}]]
        if {abs($bench - $margin) > 1.0 || abs($frequency / $crossing - 1.0) > 0.03} {
            return "$bias bias: Tian $bench deg at $frequency Hz, Blackman $margin deg at $crossing Hz"
        }
    }
    return ok
}

# Write a bench deck on the OTA netlist with one line changed
proc changed_deck {bench folder from to} {
    set deck [bench_deck $bench $folder ".include $::netlist\n"]
    set text [slurp $deck]
    if {[string first $from $text] < 0} {
        error "ota_$bench.sp has no '$from'"
    }
    return [spill $deck [string map [list $from $to] $text]]
}

# The OTA's vcm pin and the start-up inputs are moved 3 mV above vcm, so that the figure is large enough
# to show a factor of 2 or a sign, because at tt the outputs sit within 0.1 mV of vcm. The two benches
# then differ only in the last 60 uV of input common mode and in what is left of the start-up, and agree within 0.02 mV.
check benches-ota-cm-offset-start {the common-mode offset agrees with the settled start-up error at tt} {
    if {![file exists $::netlist]} {
        return "no netlist $::netlist"
    }
    set shift "vshift vcm_dut vcm dc 3m\n"
    set folder [folder ota_offset]
    if {[catch {simulate [changed_deck offset $folder "xdut vdd 0 outn outp outp outn vcm " "${shift}xdut vdd 0 outn outp outp outn vcm_dut "] $folder} log]} {
        return $log
    }
    set common [dict get [offset_figures $folder] cm_nominal]
    set folder [folder ota_start]
    if {[catch {simulate [changed_deck start $folder "xdut vdd 0 vcm vcm outp outn vcm " "${shift}xdut vdd 0 vcm_dut vcm_dut outp outn vcm_dut "] $folder} log]} {
        return $log
    }
    set settled [dict get [figures start $folder] cm_error_mv]
    set table [otabench::read_table [file join $folder start_tran.txt]]
    set last [expr {([lindex [dict get $table v(outp)] end] + [lindex [dict get $table v(outn)] end]) / 2.0 - [lindex [dict get $table v(vcm)] end]}]
    set last [expr {$last * 1e3}]
    puts [format "  CM offset with vcm shifted 3 mV: offset bench %+.4f mV, start-up %+.4f mV at 30 us, %.4f mV largest" $common $last $settled]
    if {$common < 2.0 || abs($common - $last) > 0.02 || abs(abs($common) - $settled) > 0.02} {
        return "offset bench $common mV, start-up $last mV at 30 us and $settled mV largest"
    }
    return ok
}

# Each output on the opposite input closes the differential loop with a feedback factor of 1, so vod
# follows an input offset by A/(1 + A), above 0.999 for the 70 dB of ota_gain_low.
check benches-ota-dm-offset-input {a 1 mV source in series with inp moves the differential offset by 1 mV} {
    if {![file exists $::netlist]} {
        return "no netlist $::netlist"
    }
    set folder [folder ota_offset_input]
    if {[catch {simulate [changed_deck offset $folder "xdut vdd 0 outn " "vinput inp_shifted outn dc 1m\nxdut vdd 0 inp_shifted "] $folder} log]} {
        return $log
    }
    set f [offset_figures $folder]
    puts [format "  differential offset with 1 mV at inp: %+.4f mV" [dict get $f dm_offset_mv]]
    near $f dm_offset_mv 1.0 0.002
}

# Report the listed misses and clean up
puts "listed misses: [expr {[dict size $misses] ? [join [dict keys $misses] {, }] : {none}}]"
file delete -force $scratch
cleanupTests

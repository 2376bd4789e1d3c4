# Bench measurement script tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_helpers.tcl]

# Listed misses: cases that fail today, kept in and reported, with the reason
set misses {}

# Error lines of a run
# ngspice leaves batch mode with status 0 after an alter of a device that does not exist, so only its log shows it.
set error_deck "* alter of a missing device\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\nalter r9 resistance = 2k\n.endc\n.end\n"

test benches-simulate-error-line {a run that exits cleanly with an Error line in its log fails} -body {
    set here [folder error_line]
    otabench::simulate [spill [file join $here deck.sp] $error_deck] $here
} -returnCodes error -match glob -result {ngspice: Error: no such device*r9*}

test benches-simulate-clean {a run without error lines passes} -body {
    set here [folder clean]
    otabench::simulate [spill [file join $here deck.sp] [string map {"alter r9" "alter r1"} $error_deck]] $here
} -result {}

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

# Port figures at the band edge, from complex values by hand
# gm = 30 - 0.1j uS: |gm| = sqrt(30^2 + 0.1^2) = 30.000167 uS and arg(gm) = -atan(0.1/30) = -0.190985 deg.
# Yout = -0.002 + 37.699112j nS at 600 kHz: w = 3.7699112e6 rad/s, so Cout = 37.699112 nS / w = 10 fF.
# Yout at 1 Hz = 0.0015 + 0.000001j nS: Gout at DC = 0.0000015 uS.
test benches-port-hand {the port figures of known complex values} -body {
    set port [otabench::port_figures {30e-6 -0.1e-6} {1.5e-12 1e-15} {-2e-9 3.7699112e-8} 600e3]
    list [format %.6f [dict get $port gm_us]] [format %.6f [dict get $port gm_arg_deg]] \
        [format %.7f [dict get $port gout_dc_us]] [format %.4f [dict get $port gout_us]] [format %.5f [dict get $port cout_ff]]
} -result {30.000167 -0.190985 0.0000015 -0.0020 10.00000}

# The lag is -(arg(gm) + Gout/(wC)) in degrees: 0.190985 + 0.002 uS / (3.7699112e-5 S) * 57.29578 = 0.190985 + 0.003040
test benches-port-lag {the lag follows from the port figures} -body {
    set gm {30e-6 -0.1e-6}
    set yout {-2e-9 3.7699112e-8}
    set port [otabench::port_figures $gm {0 0} $yout 600e3]
    set from_port [expr {-([dict get $port gm_arg_deg] + [dict get $port gout_us] * 1e-6 / ($omega * $node) * 180.0 / $pi)}]
    list [format %.6f [otabench::lag $gm $yout 600e3 $node]] [format %.6f $from_port]
} -result {0.194025 0.194025}

test benches-port-frequency {port figures at no frequency fail} -body {
    otabench::port_figures {30e-6 0} {0 0} {0 1e-9} 0
} -returnCodes error -match glob -result {*positive frequency*}

# Noise spectra on log axes
# A density in f^-0.5 is 1/f noise, whose power from a to b is A ln(b/a); one in f^0.5 has power A (b^2 - a^2)/2.
proc power_law_sweep {amplitude exponent {low 100.0} {high 1e7} {per_decade 10}} {
    set frequencies {}
    set densities {}
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$low * pow(10.0, double($k) / $per_decade)}]
        lappend frequencies $f
        lappend densities [expr {sqrt($amplitude) * pow($f, $exponent / 2.0)}]
    }
    return [list $frequencies $densities]
}

test benches-noise-density {a density between sweep points follows the power law} -body {
    lassign [power_law_sweep 4e-14 -1] frequencies densities
    list [format %.6e [otabench::density_at $frequencies $densities 600e3]] [format %.6e [expr {sqrt(4e-14 / 600e3)}]] \
        [format %.6e [otabench::density_at $frequencies $densities 100.0]] [format %.6e [otabench::density_at $frequencies $densities 1e7]]
} -result {2.581989e-10 2.581989e-10 2.000000e-08 6.324555e-11}

test benches-noise-band-flicker {1/f noise from 1 kHz to 615 kHz has the power A ln(615)} -body {
    lassign [power_law_sweep 4e-14 -1] frequencies densities
    list [format %.6e [otabench::band_power $frequencies $densities 1e3 615e3]] [format %.6e [expr {4e-14 * log(615.0)}]]
} -result {2.568649e-13 2.568649e-13}

test benches-noise-band-rising {a density rising as sqrt(f) has the power A (b^2 - a^2)/2} -body {
    lassign [power_law_sweep 1e-20 1] frequencies densities
    list [format %.6e [otabench::band_power $frequencies $densities 1e3 615e3]] [format %.6e [expr {1e-20 * (615e3 * 615e3 - 1e6) / 2.0}]]
} -result {1.891120e-09 1.891120e-09}

test benches-noise-band-white {white noise has the density squared times the bandwidth, whatever the grid} -body {
    set frequencies {1e3 2e3 7e3 50e3 600e3 620e3}
    set densities [lrepeat 6 20e-9]
    format %.6e [otabench::band_power $frequencies $densities 1e3 615e3]
} -result 2.456000e-10

test benches-noise-band-outside {a band past the sweep fails} -body {
    lassign [power_law_sweep 4e-14 -1 1e3 1e5] frequencies densities
    otabench::band_power $frequencies $densities 1e3 615e3
} -returnCodes error -match glob -result {*outside the sweep*}

test benches-noise-spectrum-negative {a negative density fails} -body {
    set table [otabench::read_table [spill [file join [folder noise] n.txt] " frequency onoise_spectrum\n 1e3 1e-12\n 2e3 -1e-12\n"]]
    otabench::spectrum $table onoise_spectrum n.txt
} -returnCodes error -match glob -result {*must be positive}

test benches-noise-spectrum-falling {a sweep that does not rise fails} -body {
    set table [otabench::read_table [spill [file join [folder noise] n.txt] " frequency onoise_spectrum\n 2e3 1e-12\n 1e3 1e-12\n"]]
    otabench::spectrum $table onoise_spectrum n.txt
} -returnCodes error -match glob -result {*do not rise*}

test benches-noise-spectrum-one {a single point fails} -body {
    set table [otabench::read_table [spill [file join [folder noise] n.txt] " frequency onoise_spectrum\n 1e3 1e-12\n"]]
    otabench::spectrum $table onoise_spectrum n.txt
} -returnCodes error -match glob -result {*a sweep expected}

# Report the listed misses and clean up
puts "listed misses: [expr {[dict size $misses] ? [join [dict keys $misses] {, }] : {none}}]"
file delete -force $scratch
cleanupTests

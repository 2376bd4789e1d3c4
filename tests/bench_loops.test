# Loop and break bench tests on the stand-in

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_helpers.tcl]
source [file join $root lib map.tcl]

# Listed misses: cases that fail today, kept in and reported, with the reason
set misses {}

# Loop bench on stand-ins
# Each ring's return transconductance is gd times v(ibias), the bias current through 100k, so the
# loop gain K = gd v(ibias) n 10 uS 1M 100k grows from code 0 to code 31 of the bias stand-in.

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
set codes {low 0 high 31}

# Voltage on the stand-in's 100k bias load at one end of the code range
proc bias_volts {bias} {
    return [expr {[code_current [dict get $::codes $bias]] * 100e3}]
}

# Stand-in parameters and hand margins for margins set at one bias
proc ring_case {bias margins} {
    set parameters {}
    set hand {}
    foreach {ring counts} $::rings {
        lassign $counts moved gates
        set poles [ring_poles $gates]
        set gain [gain_for [dict get $margins $ring] $poles]
        set volts [bias_volts $bias]
        dict set parameters ${ring}_gd [expr {$gain / ($volts * $moved * 1e6)}]
        foreach other [dict keys $::codes] {
            set scaled [expr {$gain * [bias_volts $other] / $volts}]
            dict set hand $other $ring [expr {$scaled > 1.0 ? [two_pole_margin $scaled $poles] : "none"}]
        }
    }
    return [list $parameters $hand]
}

# Netlist of the loop stand-in and the bias stand-in, as sign-off passes the cells of the bench
proc standin_cells {parameters} {
    set text ""
    dict for {key value} $parameters {
        append text [format ".param %s=%.12g\n" $key $value]
    }
    append text [slurp [file join $::cases bench_loops.sp]]
    append text [bias_standin_params]
    append text [slurp [file join $::cases bench_bias_standin.sp]]
    return $text
}

proc standin_loops {name parameters} {
    return [loops_bench [folder $name] [standin_cells $parameters]]
}

# Compare the printed margins with the hand ones, least over the boosters
proc loop_figures {figures hand rows} {
    foreach bias [dict keys $::codes] {
        set boost {}
        foreach ring {gna gnb gpa gpb} {
            lappend boost [dict get $hand $bias $ring]
        }
        foreach {name expected} [list cm_pm_${bias}_deg [dict get $hand $bias cm] cm_pm_inner_${bias}_deg [dict get $hand $bias cm] \
                boost_pm_${bias}_deg [otabench::least $boost boost]] {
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

# The stand-in's common-mode ring does not see the output load, so the inner-node unit has the same hand margin
set loop_rows {cm_pm_low_deg ota_cm_pm_low cm_pm_high_deg ota_cm_pm_high cm_pm_inner_low_deg ota_cm_pm_inner_low
    cm_pm_inner_high_deg ota_cm_pm_inner_high boost_pm_low_deg ota_boost_pm_low boost_pm_high_deg ota_boost_pm_high}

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

# MIM capacitance on one side of the inner-node unit in a written deck, from the kit's formula
proc inner_ground_pf {deck side} {
    set total 0.0
    foreach line [split [slurp $deck] \n] {
        if {[regexp "^xground${side}_\\S+ out${side}_inner 0 sky130_fd_pr__cap_mim_m3_1 W=(\\S+) L=(\\S+) MF=(\\d+) m=(\\d+)\$" \
                $line -> w l count multiplier]} {
            set total [expr {$total + $count * [bbs::dac::mim_capacitance $w $l nom [bbs::dac::mim_kit]] * 1e12}]
        }
    }
    return $total
}

test benches-loops-inner-ground {the inner-node unit carries the map's grounded capacitance on each side, and 10 pF across} -body {
    set deck [lindex [glob [file join $scratch *_loops_inside loops.sp]] 0]
    set ground [dict get [bbs::map::read [file join $root build map ladder.tsv]] ground_pf]
    list [expr {abs([inner_ground_pf $deck p] - $ground) < 1e-3}] [expr {abs([inner_ground_pf $deck n] - $ground) < 1e-3}] \
        [regexp -line {^cnode_inner outp_inner outn_inner 10p$} [slurp $deck]]
} -result {1 1 1}

test benches-loops-no-map {the loop bench fails in a tree without the map} -body {
    set tree [folder loops_no_map_tree]
    foreach name {benches lib} {
        file copy -force [file join $root $name] $tree
    }
    set folder [folder loops_no_map]
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_NETLIST [file join $folder none.spice] SIGNOFF_HEADER [file join $folder none.spice] SIGNOFF_DIR $folder]
    spill [file join $folder none.spice] [standin_cells [lindex [ring_case high {cm 60.5 gna 45.5 gnb 50 gpa 55 gpb 60}] 0]]
    set status [catch {exec [info nameofexecutable] [file join $tree benches ota_loops.tcl] 2>@1} output]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        unset env($name)
    }
    array set env $saved
    list $status [string match "*gm-C map*ladder.tsv*cannot read*" $output]
} -result {1 1}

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

test benches-loops-no-bias {the loop bench fails on a netlist without the bias cell} -body {
    lassign [ring_case high {cm 60.5 gna 45.5 gnb 50 gpa 55 gpb 60}] parameters hand
    set text ""
    dict for {key value} $parameters {
        append text [format ".param %s=%.12g\n" $key $value]
    }
    append text [slurp [file join $cases bench_loops.sp]]
    lassign [loops_bench [folder loops_no_bias] $text] status output figures
    list $status [regexp {ngspice: Error: unknown subckt: xbias\.xcell .* bias \(see} $output] [dict size $figures]
} -result {1 1 0}

proc standin_break {name parameters arguments} {
    return [break_bench [folder $name] [standin_cells $parameters] $arguments]
}

# Margin of K / ((1 + s/p1)(1 + s/p2)) by hand, or of K / (1 + s/p1) when p2 is none
proc ring_margin {gain poles} {
    lassign $poles p1 p2
    if {$p2 eq "none"} {
        return [expr {180.0 - atan(sqrt($gain * $gain - 1.0)) * 180.0 / $::pi}]
    }
    return [two_pole_margin $gain $poles]
}

# With its load copied, the break sees every gate on the driving net. Without it, the
# moved gates leave the driving net, so its pole moves out (cmfb keeps one gate) or goes (gpa).
# Two rings cover both cases, because each deck takes seconds to load the models.
check benches-break-standin {the break bench prints the hand margins of the stand-in, with and without the copied load} {
    set margins {cm 60.5 gna 45.5 gnb 50 gpa 55 gpb 60}
    lassign [ring_case high $margins] parameters hand
    lassign [standin_break break_standin $parameters {--bias high --net cmfb --net gpa}] status output figures
    if {$status} {
        return "the bench failed: $output"
    }
    foreach ring {cm gpa} {
        lassign [dict get $::rings $ring] moved gates
        set net [expr {$ring eq "cm" ? "cmfb" : $ring}]
        set gain [gain_for [dict get $margins $ring] [ring_poles $gates]]
        set left [expr {$gates - $moved}]
        set poles [list [lindex [ring_poles 1] 0] [expr {$left ? [lindex [ring_poles $left] 1] : "none"}]]
        foreach {load expected} [list copy [dict get $hand high $ring] none [ring_margin $gain $poles]] {
            set result [near $figures ${net}_high_${load}_pm_deg $expected 0.1]
            if {$result ne "ok"} {
                return $result
            }
        }
    }
    return ok
}

test benches-break-low-only {the break bench runs one bias and one load when asked} -body {
    lassign [ring_case low {cm 60.5 gna 45.5 gnb 50 gpa 55 gpb 60}] parameters hand
    lassign [standin_break break_low $parameters {--net gpa --bias low --load copy}] status output figures
    list $status [lsort [dict keys $figures]] [near $figures gpa_low_copy_pm_deg [dict get $hand low gpa] 0.1]
} -result {0 {gpa_low_copy_fc_mhz gpa_low_copy_pm_deg} ok}

test benches-break-unknown-load {an unknown load fails} -body {
    lassign [break_bench [folder break_load] "* empty\n" {--load half}] status output figures
    list $status [string match "*unknown load half*" $output]
} -result {1 1}

test benches-break-unknown-net {an unknown net fails} -body {
    lassign [break_bench [folder break_net] "* empty\n" {--net outp}] status output figures
    list $status [string match "*unknown net outp*" $output]
} -result {1 1}

test benches-break-dangling {an option without its value fails} -body {
    lassign [break_bench [folder break_dangling] "* empty\n" {--bias}] status output figures
    list $status [string match "*usage: ota_break.tcl*" $output]
} -result {1 1}

test benches-break-no-netlist {the break bench fails without a netlist} -body {
    set folder [folder break_missing]
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_NETLIST [file join $folder none.spice] SIGNOFF_HEADER [file join $folder none.spice] SIGNOFF_DIR $folder]
    set status [catch {exec [info nameofexecutable] [file join $root benches ota_break.tcl] 2>@1} output]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        unset env($name)
    }
    array set env $saved
    list $status [string match "*cannot read*none.spice*" $output]
} -result {1 1}

test benches-break-no-ota {the break bench fails on a netlist without the OTA} -body {
    lassign [break_bench [folder break_no_ota] "* empty\n.subckt amp a b\nr1 a b 1k\n.ends\n" {}] status output figures
    list $status [string match "*no subcircuit ota*" $output]
} -result {1 1}

# Report the listed misses and clean up
puts "listed misses: [expr {[dict size $misses] ? [join [dict keys $misses] {, }] : {none}}]"
file delete -force $scratch
cleanupTests

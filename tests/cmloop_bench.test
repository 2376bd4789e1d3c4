# Filter common-mode loop bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_helpers.tcl]
source [file join $root benches cmloop_measure.tcl]
set bench [file join $root benches cmloop.tcl]

# Listed misses: cases that fail today, kept in and reported, with the reason
set misses {}

# Ports of the OTA and a small ladder around it
set ota_ports {vdd vss inp inn outp outn vcm ibias vrefn vrefp}

proc small_ladder {body} {
    return "* small ladder\n.subckt ladder vdd vss inp inn outp outn vcm vrefn vrefp b1 b2 b3 b4\n$body\n.ends\n"
}

set ladder_body {xga vdd vss inp inn n1p n1n vcm b1 vrefn vrefp ota
xgb vdd vss n2p n2n n1n n1p vcm b2 vrefn vrefp ota
xgc vdd vss n1p n1n n2p n2n vcm b3 vrefn vrefp OTA
xgd vdd vss n2p n2n outp outn vcm b4
+ vrefn vrefp ota m=1
xamp n2p n2n outp outn amp_ota
c1 n1p n1n 1p}

# Netlist rewriting
test cmloop-nodes {units are grouped by the node that their outputs drive, in either order} -body {
    set probed [cmloop::probe_ladder [small_ladder $ladder_body] $ota_ports]
    dict get $probed nodes
} -result {n1 {ga gb} n2 gc out gd}

test cmloop-instances {each unit becomes ota_loops with its two nets, parameters kept, other instances left alone} -body {
    set lines [split [dict get [cmloop::probe_ladder [small_ladder $ladder_body] $ota_ports] text] \n]
    list [lindex $lines 2] [lindex $lines 4] [lindex $lines 5] [lindex $lines 6] [lindex $lines 7]
} -result {{xga vdd vss inp inn n1p n1n vcm b1 vrefn vrefp cmfb_ga cmfbl_ga ota_loops}\
    {xgc vdd vss n1p n1n n2p n2n vcm b3 vrefn vrefp cmfb_gc cmfbl_gc ota_loops}\
    {xgd vdd vss n2p n2n outp outn vcm b4 vrefn vrefp cmfb_gd cmfbl_gd ota_loops m=1}\
    {xamp n2p n2n outp outn amp_ota} {c1 n1p n1n 1p}}

test cmloop-probes {every unit gets a 0 V source from cmfb to the moved gates and a current into cmfb, at AC 0} -body {
    set text [dict get [cmloop::probe_ladder [small_ladder $ladder_body] $ota_ports] text]
    list [regexp -all -line {^vprobe_(\w+) cmfb_\1 cmfbl_\1 dc 0 ac 0$} $text] \
        [regexp -all -line {^iprobe_(\w+) 0 cmfb_\1 dc 0 ac 0$} $text] [regexp -line {^\.ends$} $text]
} -result {4 4 1}

test cmloop-node-names {a node takes the stem of its p and n sides, else both sides joined} -body {
    list [cmloop::node_name n3p n3n] [cmloop::node_name n3n n3p] [cmloop::node_name outn outp] [cmloop::node_name b a]
} -result {n3 n3 out a_b}

test cmloop-no-ladder {a netlist without the ladder fails} -body {
    cmloop::probe_ladder "* no ladder\n.subckt amp a b\nr1 a b 1k\n.ends\n" $ota_ports
} -returnCodes error -result {the netlist has no subcircuit ladder}

test cmloop-no-ota {a ladder without an OTA instance fails} -body {
    cmloop::probe_ladder [small_ladder "xamp n2p n2n outp outn amp_ota\nc1 n1p n1n 1p"] $ota_ports
} -returnCodes error -result {the ladder holds no instance of ota}

test cmloop-two-nodes {a net on the sides of two nodes fails} -body {
    cmloop::probe_ladder [small_ladder "xga vdd vss inp inn n1p n1n vcm b1 vrefn vrefp ota\nxgb vdd vss inp inn n1p n2n vcm b2 vrefn vrefp ota"] $ota_ports
} -returnCodes error -result {net n1p is a side of both node n1 and node n1p_n2n, which the bench does not know}

test cmloop-shorted {an OTA with both outputs on one net fails} -body {
    cmloop::probe_ladder [small_ladder "xga vdd vss inp inn n1p n1p vcm b1 vrefn vrefp ota"] $ota_ports
} -returnCodes error -result {instance xga has both outputs on n1p}

test cmloop-pins {an OTA instance with a pin too few fails} -body {
    cmloop::probe_ladder [small_ladder "xga vdd vss inp inn n1p n1n vcm b1 vrefn ota"] $ota_ports
} -returnCodes error -result {instance xga has 9 pins, the OTA 10 ports}

# Netlist of an OTA whose devices the loop break moves, and the filter around the small ladder
proc small_filter {ota} {
    return "* small filter\n.subckt chanfilt vdd vss inp inn outp outn vcm\nxladder vdd vss inp inn outp outn vcm r1 r2 b b b b ladder\n.ends\n[small_ladder $::ladder_body]\n$ota"
}

set small_ota {.subckt ota vdd vss inp inn outp outn vcm ibias vrefn vrefp
xm4a ya cmfb vss vss loop_fet
xm4b yb cmfb vss vss loop_fet
xmcd cmfb cmfb vdd vdd loop_fet
.ends}

test cmloop-open-filter {the filter's units are opened at the gates on cmfb and probed in its ladder} -body {
    set filter [cmloop::open_filter [small_filter $small_ota]]
    list [dict get $filter ladder] [dict get $filter ports] [dict get $filter moved] \
        [regexp -line {^\.subckt ota_loops vdd vss inp inn outp outn vcm ibias vrefn vrefp cmfb cmfb_loop$} [dict get $filter text]]
} -result {xladder {vdd vss inp inn outp outn vcm} {xm4a xm4b} 1}

test cmloop-no-cmfb {an OTA without cmfb fails} -body {
    cmloop::open_filter [small_filter [string map {cmfb bias} $small_ota]]
} -returnCodes error -result {subcircuit ota has no net cmfb}

test cmloop-no-ota-cell {a netlist without the OTA fails} -body {
    cmloop::open_filter [small_filter ""]
} -returnCodes error -result {the netlist has no subcircuit ota}

test cmloop-no-ladder-instance {a filter that holds no ladder fails} -body {
    cmloop::open_filter [string map {" ladder\n.ends" " ladder2\n.ends"} [small_filter $small_ota]]
} -returnCodes error -result {the filter holds 0 instances of ladder, 1 expected}

test cmloop-stray-unit {an OTA unit outside the ladder fails} -body {
    regsub {\n\.ends\n} [small_filter $small_ota] "\nxspare vdd vss inp inn s1 s2 vcm b vrefn vrefp ota\n.ends\n" text
    cmloop::open_filter $text
} -returnCodes error -result {instance xspare outside the ladder is an OTA unit, which the bench does not know}

test cmloop-unknown-port {a filter port that the bench does not know fails} -body {
    cmloop::top_instance {vdd vss inp inn outp outn vcm trim}
} -returnCodes error -result {the filter has a port trim that the bench does not know}

# Least margin
test cmloop-least-first {the least margin is found on the first node and code} -body {
    cmloop::least {n1 {low {-12.5 3e6} high {40.0 4e6}} n2 {low {63.0 5e6} high {-3.0 6e6}}}
} -result {-12.5 n1 low 3e6}

test cmloop-least-last {the least margin is found on the last node and code} -body {
    cmloop::least {n1 {low {63.0 5e6} high {-3.0 6e6}} n2 {low {40.0 4e6} high {-12.5 3e6}}}
} -result {-12.5 n2 high 3e6}

test cmloop-least-garbled {a margin that is not a number fails} -body {
    cmloop::least {n1 {low {63.0 5e6} high {nan 6e6}}}
} -returnCodes error -result {margin of node n1 at the high bias is not a number: 'nan'}

test cmloop-least-none {no margins fail} -body {
    cmloop::least {}
} -returnCodes error -result {no margins}

# Probe tables of one node, written as ngspice writes them, for a break with source impedance zs and
# load zl on a return gain A: the loop gain is A zl / (zs + zl). The voltage run has
# v(y) = -1 / (1 + A + zs/zl) and v(x) = 1 + v(y), the current run v(x) = 1 / ((1 + A)/zs + 1/zl)
# and a probe current of v(x)/zl.
set zs 1.0
set zl 4.0

proc probe_tables {folder units returns {drop {}}} {
    set vnames {}
    set inames {}
    foreach unit $units {
        foreach name [list [cmloop::driven xladder $unit] [cmloop::moved xladder $unit]] {
            if {$name ne $drop} {
                lappend vnames $name $name
            }
        }
        lappend inames [cmloop::current xladder $unit] [cmloop::current xladder $unit]
    }
    set vtext "frequency [join $vnames { }]\n"
    set itext "frequency [join $inames { }]\n"
    set ratio [list [expr {$::zs / $::zl}] 0.0]
    foreach return $returns frequency {1e5 1e6 1e7} {
        set y [otabench::div {-1.0 0.0} [otabench::add [otabench::add {1.0 0.0} $return] $ratio]]
        set x [otabench::add {1.0 0.0} $y]
        set admittance [otabench::add [otabench::scale [otabench::add {1.0 0.0} $return] [expr {1.0 / $::zs}]] [list [expr {1.0 / $::zl}] 0.0]]
        set current [otabench::scale [otabench::div {1.0 0.0} $admittance] [expr {1.0 / $::zl}]]
        set vrow $frequency
        set irow $frequency
        foreach unit $units {
            foreach name [list [cmloop::driven xladder $unit] [cmloop::moved xladder $unit]] value [list $x $y] {
                if {$name ne $drop} {
                    append vrow " [join $value { }]"
                }
            }
            append irow " [join $current { }]"
        }
        append vtext "$vrow\n"
        append itext "$irow\n"
    }
    spill [file join $folder low_n1_v.txt] $vtext
    spill [file join $folder low_n1_i.txt] $itext
}

test cmloop-node-loop {equal units give their loop gain back, from their means and each unit's own} -body {
    set folder [folder node_loop]
    set returns {{100.0 -20.0} {3.0 -4.0} {-0.5 -0.2}}
    probe_tables $folder {ga gb} $returns
    lassign [cmloop::node_loop $folder low n1 xladder {ga gb}] frequencies loop own
    set worst 0.0
    foreach series [list $loop [dict get $own ga] [dict get $own gb]] {
        foreach got $series return $returns {
            set want [otabench::scale $return [expr {$zl / ($zs + $zl)}]]
            set worst [expr {max($worst, [otabench::magnitude [otabench::sub $got $want]] / [otabench::magnitude $want])}]
        }
    }
    list $frequencies [expr {$worst < 1e-9}]
} -result {{1e5 1e6 1e7} 1}

test cmloop-node-loop-missing {a probe table without a unit's vector fails} -body {
    set folder [folder node_loop_missing]
    probe_tables $folder {ga gb} {{100.0 -20.0} {3.0 -4.0} {-0.5 -0.2}} [cmloop::moved xladder gb]
    cmloop::node_loop $folder low n1 xladder {ga gb}
} -returnCodes error -match glob -result {*has no vector v(xdut.xladder.cmfbl_gb)}

test cmloop-node-loop-garbled {a probe table with a value that is not a number fails} -body {
    set folder [folder node_loop_garbled]
    probe_tables $folder {ga gb} {{100.0 -20.0} {3.0 -4.0} {-0.5 -0.2}}
    set path [file join $folder low_n1_i.txt]
    set lines [split [slurp $path] \n]
    lset lines 2 [lreplace [lindex $lines 2] 3 3 nan]
    spill $path [join $lines \n]
    cmloop::node_loop $folder low n1 xladder {ga gb}
} -returnCodes error -match glob -result {*low_n1_i.txt line 3 field is not a number: 'nan'}

test cmloop-node-loop-no-file {a missing probe table fails} -body {
    cmloop::node_loop [folder node_loop_none] low n1 xladder {ga}
} -returnCodes error -match glob -result {cannot read *low_n1_v.txt}

# Bench on the stand-in filter
# The header holds no models, since the stand-in needs none.
proc standin_bench {name parameters {environment {}}} {
    set folder [folder $name]
    set text [slurp [file join $::cases cmloop_standin.sp]][slurp [file join $::cases bench_bias_standin.sp]][bias_standin_params]
    dict for {key value} $parameters {
        append text [format ".param %s=%.12g\n" $key $value]
    }
    spill [file join $folder cells.spice] $text
    spill [file join $folder header.spice] ".param vdd=1.2\n.param iptat_ua=25.0 iconst_ua=50.0\n"
    set saved [array get ::env SIGNOFF_*]
    array set ::env [dict merge [list SIGNOFF_NETLIST [file join $folder cells.spice] \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_DIR $folder] $environment]
    puts "  cmloop.tcl in [file tail $folder]"
    flush stdout
    set status [catch {exec [info nameofexecutable] $::bench 2>@1} output]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return [list $status $output [printed $output]]
}

set codes {low 0 high 31}

# Poles of a stand-in node in rad/s: the output side with N units, cmfb with three gates, the sense filter
proc standin_poles {units side sense} {
    return [list [expr {$units / (1e6 * $side)}] [expr {1.0 / (100e3 * 3e-12)}] [expr {1.0 / (1e3 * $sense)}]]
}

# Margin and crossing (Hz) of K / product(1 + s/p) by hand, the crossing found by bisection
proc hand_margin {gain poles} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set w [expr {sqrt($low * $high)}]
        set level $gain
        foreach pole $poles {
            set level [expr {$level / hypot(1.0, $w / $pole)}]
        }
        if {$level > 1.0} {
            set low $w
        } else {
            set high $w
        }
    }
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase + atan($w / $pole) * 180.0 / $::pi}]
    }
    return [list [expr {180.0 - $phase}] [expr {$w / (2.0 * $::pi)}]]
}

# Loop gain of a stand-in node: cm_gd v(ibias) gm 1meg rdrive
proc standin_gain {gd bias} {
    return [expr {$gd * [code_current [dict get $::codes $bias]] * 100e3 * 10e-6 * 1e6 * 100e3}]
}

# Hand margins of both stand-in nodes at both codes, as node, then bias, to {margin frequency}
proc standin_hand {parameters} {
    dict with parameters {
        set sides [list n1 [list 1 $node_c] out [list 2 [expr {$out_c + 1e-12}]]]
    }
    set hand {}
    foreach bias [dict keys $::codes] {
        foreach {node counts} $sides {
            lassign $counts units side
            dict set hand $node $bias [hand_margin [standin_gain [dict get $parameters cm_gd] $bias] \
                [standin_poles $units $side [dict get $parameters sense_c]]]
        }
    }
    return $hand
}

# Compare the printed figures with the hand ones
proc standin_figures {figures hand} {
    dict for {node biases} $hand {
        dict for {bias crossing} $biases {
            lassign $crossing margin frequency
            foreach {name expected tolerance} [list pm_${node}_${bias}_deg $margin 0.1 \
                    fc_${node}_${bias}_mhz [expr {$frequency / 1e6}] [expr {0.01 * $frequency / 1e6}]] {
                set result [near $figures $name $expected $tolerance]
                if {$result ne "ok"} {
                    return $result
                }
            }
        }
    }
    set result [near $figures pm_min_deg [lindex [cmloop::least $hand] 0] 0.1]
    if {$result ne "ok"} {
        return $result
    }
    return ok
}

# n1 has one unit and 0.5 pF per side, the output two units and 3 pF plus the bench's 1 pF per side
set standin_parameters {cm_gd 1e-5 node_c 0.5e-12 out_c 3e-12 sense_c 1e-15}

check cmloop-standin {the stand-in filter prints the hand margins and crossings of both nodes at both codes} {
    set hand [standin_hand $::standin_parameters]
    lassign [standin_bench standin $::standin_parameters] status output figures
    if {$status} {
        return "the bench failed: $output"
    }
    set result [standin_figures $figures $hand]
    if {$result ne "ok"} {
        return $result
    }
    lassign [cmloop::least $hand] margin node bias
    if {$node ne "n1" || $bias ne "high"} {
        return "the hand case has its least margin on $node at the $bias bias, n1 at the high bias expected"
    }
    if {![regexp -line {^least margin \S+ deg on node n1 at code 31,} $output]} {
        return "the bench names another node or code for the least margin: $output"
    }
    if {![regexp -line {^node out at code 0, each unit's own margin \(deg\): gb (\S+), gc (\S+)$} $output -> gb gc]
            || abs($gb - $gc) > 0.01} {
        return "the equal units on the output do not show equal margins: $output"
    }
    return ok
}

# With ten times the loop gain and a third pole from the sense filter, both nodes encircle -1
check cmloop-standin-negative {a loop that encircles -1 prints its negative margin and does not fail the bench} {
    set parameters {cm_gd 1e-4 node_c 1e-12 out_c 3e-12 sense_c 1e-10}
    set hand [standin_hand $parameters]
    if {[lindex [dict get $hand out low] 0] >= 0.0} {
        return "the hand case does not encircle -1"
    }
    lassign [standin_bench standin_negative $parameters] status output figures
    if {$status} {
        return "the bench failed: $output"
    }
    standin_figures $figures $hand
}

test cmloop-standin-no-crossing {a node whose loop gain never reaches 1 fails the bench, the other still printed} -body {
    set parameters [dict replace $::standin_parameters cm_gd 2e-8]
    lassign [standin_bench standin_none $parameters] status output figures
    list $status [regexp -line {^Error: node n1 at code 0: the loop gain never reaches 1} $output] \
        [regexp -line {^Error: cmloop bench: 4 node loops have no margin$} $output] [dict exists $figures pm_min_deg]
} -result {1 1 1 0}

test cmloop-no-netlist {the bench fails without a netlist} -body {
    lassign [standin_bench no_netlist $standin_parameters {SIGNOFF_NETLIST {}}] status output figures
    list $status [string match "*SIGNOFF_NETLIST is not set*" $output]
} -result {1 1}

test cmloop-missing-netlist {the bench fails on a netlist that is not there} -body {
    lassign [standin_bench missing_netlist $standin_parameters {SIGNOFF_NETLIST /nonexistent/cells.spice}] status output figures
    list $status [string match "*cannot read /nonexistent/cells.spice*" $output]
} -result {1 1}

test cmloop-bench-no-ladder {the bench fails on a netlist without the ladder} -body {
    set folder [folder bench_no_ladder]
    spill [file join $folder cells.spice] "* no ladder\n.subckt chanfilt vdd vss\nr1 vdd vss 1k\n.ends\n"
    lassign [standin_bench bench_no_ladder $standin_parameters [list SIGNOFF_NETLIST [file join $folder cells.spice]]] status output figures
    list $status [string match "*the filter holds 0 instances of ladder*" $output] [dict size $figures]
} -result {1 1 0}

# Margin of a node's loop, with and without an open-loop pole in the right half plane
# Each loop is K / (s/a - 1) / (1 + s/p) for the pole at a, or K / (1 + s/a) / (1 + s/p) without it.
proc loop_sweep {gain a p rhp {low 0.1} {high 1e9}} {
    set frequencies {}
    set loop {}
    for {set k 0} {$k <= 250} {incr k} {
        set f [expr {$low * pow($high / $low, $k / 250.0)}]
        set w [expr {2.0 * $::pi * $f}]
        set first [expr {$rhp ? [list -1.0 [expr {$w / $a}]] : [list 1.0 [expr {$w / $a}]]}]
        set t [otabench::div [list $gain 0.0] [otabench::mul $first [list 1.0 [expr {$w / $p}]]]]
        lappend frequencies $f
        lappend loop $t
    }
    list $frequencies $loop
}

# Margin at the unity crossing of K / (s/a -+ 1) / (1 + s/p) by hand, by bisection on the magnitude
proc loop_hand {gain a p rhp} {
    set low [expr {$a * 2.0}]
    set high [expr {$gain * $a * 10.0}]
    for {set k 0} {$k < 200} {incr k} {
        set w [expr {sqrt($low * $high)}]
        set m [expr {$gain / sqrt((1.0 + pow($w / $a, 2)) * (1.0 + pow($w / $p, 2)))}]
        if {$m > 1.0} {
            set low $w
        } else {
            set high $w
        }
    }
    set first [expr {$rhp ? 180.0 - atan($w / $a) * 180.0 / $::pi : atan($w / $a) * 180.0 / $::pi}]
    set phase [expr {-$first - atan($w / $p) * 180.0 / $::pi}]
    list [expr {180.0 + $phase}] [expr {$w / (2.0 * $::pi)}]
}

set pi [expr {acos(-1.0)}]

test cmloop-margin-plain {a loop with no open-loop pole in the right half plane gives the hand margin} -body {
    set a [expr {2.0 * $pi * 100.0}]
    set p [expr {2.0 * $pi * 30e6}]
    lassign [loop_sweep 1e5 $a $p 0] frequencies loop
    lassign [cmloop::margin $frequencies $loop] margin crossing rhp
    lassign [loop_hand 1e5 $a $p 0] hand frequency
    list [expr {abs($margin - $hand) < 0.05}] [expr {abs($crossing / $frequency - 1.0) < 0.01}] $rhp [format %.1f $hand]
} -result {1 1 0 72.4}

test cmloop-margin-rhp {a loop with one open-loop pole in the right half plane gives the hand margin above its rise} -body {
    set a [expr {2.0 * $pi * 100.0}]
    set p [expr {2.0 * $pi * 30e6}]
    lassign [loop_sweep 1e5 $a $p 1] frequencies loop
    lassign [cmloop::margin $frequencies $loop] margin crossing rhp
    lassign [loop_hand 1e5 $a $p 1] hand frequency
    list [expr {abs($margin - $hand) < 0.05}] [expr {abs($crossing / $frequency - 1.0) < 0.01}] [expr {$rhp > 50.0 && $rhp < 200.0}] \
        [format %.1f $hand]
} -result {1 1 1 72.4}

test cmloop-margin-rhp-past {a loop with the open-loop pole and a margin just under 60 deg reads under 60 deg, one just over reads over} -body {
    set a [expr {2.0 * $pi * 100.0}]
    set result {}
    foreach p [list [expr {2.0 * $pi * 14.9e6}] [expr {2.0 * $pi * 15.1e6}]] {
        lassign [loop_sweep 1e5 $a $p 1] frequencies loop
        lassign [cmloop::margin $frequencies $loop] margin
        lassign [loop_hand 1e5 $a $p 1] hand
        lappend result [expr {abs($margin - $hand) < 0.05}] [expr {$margin >= 60.0}]
    }
    set result
} -result {1 0 1 1}

test cmloop-margin-falling {a loop that starts at -180 deg and falls from there fails} -body {
    set a [expr {2.0 * $pi * 100.0}]
    lassign [loop_sweep -1e5 $a [expr {2.0 * $pi * 3e6}] 0] frequencies loop
    cmloop::margin $frequencies $loop
} -returnCodes error -match glob -result {the loop phase falls from -180.1 deg at 0.1 Hz to -190.* deg at * Hz, so the feedback is not negative at low frequencies}

test cmloop-margin-rising-start {a loop swept from above its open-loop pole, its phase rising from -149 deg, gives the hand margin} -body {
    set a [expr {2.0 * $pi * 100.0}]
    set p [expr {2.0 * $pi * 30e6}]
    lassign [loop_sweep 1e5 $a $p 1 60.0] frequencies loop
    lassign [cmloop::margin $frequencies $loop] margin crossing rise
    lassign [loop_hand 1e5 $a $p 1] hand
    list [format %.0f [otabench::degrees [lindex $loop 0]]] [expr {abs($margin - $hand) < 0.05}] [expr {$rise > 60.0 && $rise < 200.0}]
} -result {-149 1 1}

test cmloop-margin-below {a low end below -190 deg fails} -body {
    set a [expr {2.0 * $pi * 100.0}]
    lassign [loop_sweep -1e5 $a [expr {2.0 * $pi * 30e6}] 0 100.0] frequencies loop
    cmloop::margin $frequencies $loop
} -returnCodes error -result {the loop phase is -225.0 deg at 100 Hz with a gain of 7.07e+04, so the feedback is not negative there}

test cmloop-margin-small-gain {a low end under -135 deg with a gain under 1 fails} -body {
    set a [expr {2.0 * $pi * 100.0}]
    lassign [loop_sweep 0.5 $a [expr {2.0 * $pi * 30e6}] 1] frequencies loop
    cmloop::margin $frequencies $loop
} -returnCodes error -match glob -result {the loop phase is -179.9 deg at 0.1 Hz with a gain of 0.5, so the feedback is not negative there}

test cmloop-margin-no-rise {a loop whose phase stays near -180 deg over the sweep fails} -body {
    set a [expr {2.0 * $pi * 100.0}]
    lassign [loop_sweep 1e5 $a [expr {2.0 * $pi * 3e6}] 1 0.1 10.0] frequencies loop
    cmloop::margin $frequencies $loop
} -returnCodes error -result {the loop phase never rises above -135 deg from -179.9 deg at 0.1 Hz}

# Report the listed misses and clean up
puts "listed misses: [expr {[dict size $misses] ? [join [dict keys $misses] {, }] : {none}}]"
file delete -force $scratch
cleanupTests

# Bias and DAC cell sizing tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib bias.tcl]
set scratch [makeDirectory bias_scratch]
set targets_path [file join $root spec bias_targets.tsv]
set spec [bbs::dac::read_spec [file join $root spec dac.tsv]]
set corners [bbs::corners::read [file join $root signoff chanfilt.limits.toml]]
set bbs::bias::root $root
testConstraint pdk [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]
testConstraint tables [file exists [file join $root build tables tt nfet_01v8_lvt.tsv]]
testConstraint map [file exists [file join $root build map ladder.tsv]]

proc spill {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Targets file with one key's line replaced, or removed when the value is empty
proc targets_with {name key value} {
    global targets_path scratch
    set lines {}
    set found 0
    foreach line [split [slurp $targets_path] \n] {
        if {[lindex [split $line \t] 0] eq $key} {
            set found 1
            if {$value eq ""} {
                continue
            }
            set line "$key\t$value"
        }
        lappend lines $line
    }
    if {!$found} {
        lappend lines "$key\t$value"
    }
    spill [file join $scratch $name.tsv] [join $lines \n]
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "error '$message'"
    }
    return ok
}

# Subcircuit of table rows, for ngspice
proc subcircuit {name ports rows} {
    set text ".subckt $name [join $ports]\n"
    foreach row $rows {
        lassign $row device model d g s b w l m
        append text "X$device $d $g $s $b sky130_fd_pr__$model w=$w l=$l nf=1 mult=$m m=$m\n"
    }
    append text ".ends $name\n"
}

proc ngspice {folder deck} {
    file mkdir $folder
    spill [file join $folder deck.sp] $deck
    puts "  ngspice deck.sp in [file tail $folder]"
    set status [catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp" 2>@1} output]
    if {$status || [regexp -line {^(Error|.*[Ee]rror:)} $output]} {
        error "ngspice failed in $folder: [string range $output end-400 end]"
    }
    return $output
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# Switch-level value of a gate's output: 1 when only the pull-up conducts, 0 when only the pull-down does
proc switch_level {rows output inputs} {
    set on [dict create vdd 1 vss 0]
    dict for {net value} $inputs {
        dict set on $net $value
    }
    foreach {rail polarity} {vdd pfet vss nfet} {
        set reached [list $rail]
        set grown 1
        while {$grown} {
            set grown 0
            foreach row $rows {
                lassign $row device model d g s
                if {![string match ${polarity}* $model]} {
                    continue
                }
                set gate [dict get $on $g]
                if {($polarity eq "nfet" && !$gate) || ($polarity eq "pfet" && $gate)} {
                    continue
                }
                foreach {from to} [list $d $s $s $d] {
                    if {$from in $reached && $to ni $reached} {
                        lappend reached $to
                        set grown 1
                    }
                }
            }
        }
        set path($rail) [expr {$output in $reached}]
    }
    if {$path(vdd) == $path(vss)} {
        return "conflict"
    }
    return $path(vdd)
}

test bias-targets-read {the committed targets read, with the DAC length and the distribution lengths} -body {
    set targets [bbs::bias::read_targets $targets_path]
    list [dict get $targets dac_l_um] [dict get $targets dac_units] [llength [dict get $targets dist_lengths]]
} -result {20 4 4}

test bias-targets-missing-file {a missing targets file fails} -body {
    fails {bbs::bias::read_targets [file join $scratch none.tsv]} {*cannot read*}
} -result ok

test bias-targets-missing-key {a missing key fails, naming it} -body {
    fails {bbs::bias::read_targets [targets_with no_units dac_units ""]} {*dac_units*missing*}
} -result ok

test bias-targets-unknown-key {an unknown key fails} -body {
    fails {bbs::bias::read_targets [targets_with unknown dac_colour 3]} {*unknown key 'dac_colour'*}
} -result ok

test bias-targets-number {a garbled number fails} -body {
    fails {bbs::bias::read_targets [targets_with garbled dac_l_um 2O]} {*dac_l_um is '2O'*}
} -result ok

test bias-targets-count {a count of zero fails} -body {
    fails {bbs::bias::read_targets [targets_with zero mb_m 0]} {*mb_m is '0'*}
} -result ok

test bias-targets-list {a list with a non-number fails} -body {
    fails {bbs::bias::read_targets [targets_with list dist_lengths "4 six"]} {*dist_lengths holds 'six'*}
} -result ok

test bias-targets-bin {a W bin whose edges are crossed fails} -body {
    fails {bbs::bias::read_targets [targets_with bin dac_cell_w_min_um 5]} {*dac_cell_w_min_um must lie below*}
} -result ok

test bias-ratio-exact {an exact ratio takes the fewest fingers} -body {
    bbs::bias::ratio_fingers 0.25 60 0.001
} -result {1 4}

test bias-ratio-ptat {the PTAT share of the mix: 3 of 17 fingers is 0.37% from 0.17713} -body {
    bbs::bias::ratio_fingers 0.17713 60 0.005
} -result {3 17}

# One of three fingers is 10% above a ratio of 1/3.3 exactly; nothing with fewer fingers comes closer
test bias-ratio-inside {a mirror 0.01% inside the error is taken} -body {
    bbs::bias::ratio_fingers 0.303040 3 0.1
} -result {1 3}

test bias-ratio-past {a mirror 0.01% past the error fails} -body {
    fails {bbs::bias::ratio_fingers 0.303020 3 0.1} {*no mirror of at most 3 fingers*}
} -result ok

# tt: mix 1 at 27 C, so code 0 is 0.8 x 6.8 uA. ss_cold: 0.814 x 24.25/25 x 243.15/300.15 + 0.186 x 49/50
# = 0.639635 + 0.18228 = 0.821915, and code 31 is 1.5 x 0.8 x 6.8 uA x 0.821915 = 6.7068 uA.
test bias-unit-current {the unit current at two corners and codes, worked by hand} -body {
    list [format %.4f [expr {1e6 * [bbs::bias::unit_current $spec [bbs::corners::get $corners tt] 0]}]] \
        [format %.4f [expr {1e6 * [bbs::bias::unit_current $spec [bbs::corners::get $corners ss_cold] 31]}]]
} -result {5.4400 6.7068}

# With a density of 10 A/um at 4 um and a slope of -4 A per unit of 1/W, a cell of 5 um carries
# 5 x (10 - 4 x (0.2 - 0.25)) = 51 A, and the closed form must give back 5 um for 51 A.
test bias-width-inverse {the graded width is the inverse of the density blend} -body {
    set narrow 10.0
    set slope -4.0
    set target 51.0
    format %.6f [expr {($target - $slope) / ($narrow - 0.25 * $slope)}]
} -result 5.000000

test bias-decoder-logic {every thermometer line is high exactly from its own code up} -body {
    set gates [bbs::bias::decoder]
    set wrong {}
    for {set code 0} {$code < 32} {incr code} {
        set values [bbs::bias::evaluate $gates $code]
        for {set k 1} {$k <= 31} {incr k} {
            if {[dict get $values [bbs::bias::line $k]] != ($code >= $k)} {
                lappend wrong "line $k at code $code"
            }
        }
    }
    puts "  [llength $gates] gates, 31 lines at 32 codes"
    set wrong
} -result {}

test bias-decoder-planted {a deliberate test bug, one AOI21 with its OR input and an AND input exchanged, is found} -body {
    set gates [bbs::bias::decoder]
    set index [lsearch -index 1 $gates t9b]
    lassign [lindex $gates $index] kind output inputs
    lassign $inputs a b c
    set gates [lreplace $gates $index $index [list $kind $output [list $a $c $b]]]
    set wrong 0
    for {set code 0} {$code < 32} {incr code} {
        if {[dict get [bbs::bias::evaluate $gates $code] t9] != ($code >= 9)} {
            incr wrong
        }
    }
    expr {$wrong > 0}
} -result 1

test bias-gates-switch-level {each gate's transistors give its logic function at every input} -body {
    set wrong {}
    foreach {kind count} {inv 1 nand2 2 nor2 2 nand3 3 nor3 3 aoi21 3 oai21 3} {
        set inputs [lrange {a b c} 0 $count-1]
        set gate [list $kind y $inputs]
        set rows [bbs::bias::gate_devices $gate 0.42 0.84 0.5]
        for {set word 0} {$word < (1 << $count)} {incr word} {
            set levels [dict create]
            set index 0
            foreach input $inputs {
                dict set levels $input [expr {($word >> $index) & 1}]
                incr index
            }
            lassign $inputs a b c
            set in [list [dict get $levels $a] [expr {$count > 1 ? [dict get $levels $b] : 0}] \
                [expr {$count > 2 ? [dict get $levels $c] : 0}]]
            lassign $in x y z
            set want [switch -- $kind {
                inv {expr {!$x}}
                nand2 {expr {!($x && $y)}}
                nor2 {expr {!($x || $y)}}
                nand3 {expr {!($x && $y && $z)}}
                nor3 {expr {!($x || $y || $z)}}
                aoi21 {expr {!(($x && $y) || $z)}}
                oai21 {expr {!(($x || $y) && $z)}}
            }]
            set got [switch_level $rows y $levels]
            if {$got ne $want} {
                lappend wrong "$kind $in: $got"
            }
        }
    }
    set wrong
} -result {}

test bias-ports {the cell's ports: supplies, references in, code bits, references out, one current per unit} -body {
    set ports [bbs::bias::ports {{gin1 0 1 1} {grl 7 7 -1}}]
    dict keys $ports
} -result {vdd vss iptat iconst {code[4]} {code[3]} {code[2]} {code[1]} {code[0]} vcm vrefn vrefp ibias_gin1 ibias_grl}

# Size the cell once from the tables; the cases below read its result
set sized ""
if {[testConstraint tables] && [testConstraint map]} {
    puts "sizing the bias cell from the tables"
    set sized [bbs::bias::main $root [list --cell bias --out [file join $scratch bias.tsv]]]
}
testConstraint sized [expr {$sized ne ""}]

test bias-table {the written table holds the offset, 31 cells and switches, one output per unit and the decoder} -constraints sized -body {
    set devices [dict get $sized devices]
    set names [lmap device $devices {dict get $device name}]
    set cells [llength [lsearch -all -regexp $names {^MD[0-9]+$}]]
    set switches [llength [lsearch -all -regexp $names {^MS[0-9]+$}]]
    set outputs [llength [lsearch -all $names MO_*]]
    set logic [llength [lsearch -all -exact [lmap device $devices {dict get $device group}] decoder]]
    list $cells $switches $outputs [expr {$logic > 200}] [llength [lsort -unique $names]] [llength $names]
} -result [list 32 32 16 1 [llength [dict get $sized devices]] [llength [dict get $sized devices]]]

test bias-cells-graded {the cells grow in width inside the model's W bin, each step by about span^(1/31)} -constraints sized -body {
    set widths [dict get $sized sizes dac widths]
    set worst 0.0
    for {set k 1} {$k < 31} {incr k} {
        set ratio [expr {[lindex $widths $k] / [lindex $widths $k-1]}]
        set worst [expr {max($worst, abs($ratio - pow(1.5, 1.0 / 31)))}]
    }
    puts [format "  widths %.2f um to %.2f um, step ratios within %.4f of span^(1/31)" [lindex $widths 0] [lindex $widths end] $worst]
    list [expr {[lindex $widths 0] >= 3}] [expr {[lindex $widths end] <= 5}] [expr {$worst < 0.006}]
} -result {1 1 1}

test bias-decoder-ngspice {the decoder's transistors drive every line to the rail it should at every code} -constraints {sized pdk} -body {
    set rows {}
    foreach device [dict get $sized devices] {
        if {[dict get $device group] eq "decoder"} {
            lappend rows [lmap key {name model d g s b w l m} {dict get $device $key}]
        }
    }
    set lines {}
    for {set k 1} {$k <= 31} {incr k} {
        lappend lines [bbs::bias::line $k]
    }
    set ports [concat {vdd vss} $bbs::bias::code_bits [lsearch -all -inline -not -glob $lines code*]]
    set deck "* decoder at every code\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append deck [subcircuit decoder $ports $rows]
    append deck "vsup vdd 0 dc 1.2\n"
    foreach bit {4 3 2 1 0} {
        append deck "vb$bit b$bit 0 dc 0\n"
    }
    append deck "xdec vdd 0 b4 b3 b2 b1 b0 [lsearch -all -inline -not -glob $lines code*] decoder\n"
    append deck ".control\nlet k = 0\nwhile k < 32\n"
    foreach bit {4 3 2 1 0} {
        append deck "alter vb$bit dc = 1.2 * (floor(k / [expr {1 << $bit}]) - 2 * floor(k / [expr {2 << $bit}]))\n"
    }
    append deck "op\n"
    foreach net [lsearch -all -inline -not -glob $lines code*] {
        append deck "let level_$net = v($net)\nprint k level_$net\n"
    }
    append deck "let k = k + 1\nend\n.endc\n.end\n"
    set output [ngspice [file join $scratch decoder] $deck]
    set numbers [dict create]
    for {set k 1} {$k <= 31} {incr k} {
        dict set numbers [bbs::bias::line $k] $k
    }
    set wrong {}
    set code -1
    set read 0

    # Read each line's level; ngspice puts the plot name before vectors of different plots
    foreach line [split $output \n] {
        if {[regexp {^(?:\S+\.)?k = (\S+)} $line -> value]} {
            set code [expr {int(round($value))}]
        } elseif {[regexp {^(?:\S+\.)?level_(\S+) = (\S+)} $line -> net value]} {
            set k [dict get $numbers $net]
            incr read
            set high [expr {$value > 1.1}]
            set low [expr {$value < 0.1}]
            if {!($high && $code >= $k) && !($low && $code < $k)} {
                lappend wrong "t$k at code $code is $value V"
            }
        }
    }
    if {$code != 31 || $read != 32 * 30} {
        lappend wrong "the loop ended at code $code with $read levels read"
    }
    set wrong
} -result {}

# The tables predict the reference voltages; ngspice on the sized cell must land within 10 mV at tt, code 0
test bias-references-ngspice {tail, vrefn - tail and the vrefp drop from the tables against ngspice at tt and code 0} -constraints {sized pdk} -body {
    set rows [lmap device [dict get $sized devices] {lmap key {name model d g s b w l m} {dict get $device $key}}]
    set ports [dict keys [dict get $sized ports]]
    set deck "* bias cell at tt and code 0\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append deck [subcircuit bias $ports $rows]
    append deck "vsup vdd 0 dc 1.2\niptat 0 iptat dc 25u\niconst 0 iconst dc 50u\n"
    set outputs {}
    set loads ""
    foreach port $ports {
        if {[string match ibias_* $port]} {
            lappend outputs $port
            append loads "x$port $port $port 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15\n"
        }
    }
    append deck "xbias vdd 0 iptat iconst 0 0 0 0 0 vcm vrefn vrefp [join $outputs] bias\n$loads"
    append deck ".control\nop\nlet tail = v(xbias.tail)\nlet vd = v(vrefn) - v(xbias.tail)\nlet vp = v(vdd) - v(vrefp)\n"
    append deck "print tail vd vp\n.endc\n.end\n"
    set output [ngspice [file join $scratch references] $deck]
    set unit [bbs::bias::unit_current $spec [bbs::corners::get $corners tt] 0]
    set table [bbs::bias::references [bbs::bias::read_targets $targets_path] [dict get $sized sizes] tt 1.2 $unit]
    set misses {}
    foreach key {tail vd vp} {
        set simulated [printed $output $key]
        set predicted [dict get $table $key]
        puts [format "  %s: tables %.4f V, ngspice %.4f V" $key $predicted $simulated]
        if {abs($simulated - $predicted) > 0.010} {
            lappend misses $key
        }
    }
    set misses
} -result {}

test bias-cell-sigma-past {a cell sigma limit just under the worst cell fails the sizing, just over it passes} -constraints sized -body {
    set worst 0.0
    dict for {corner figures} [dict get $sized sizes dac figures] {
        set worst [expr {max($worst, [dict get $figures cell_sigma])}]
    }
    set targets [bbs::bias::read_targets $targets_path]
    dict set targets cell_sigma_max [expr {$worst * 0.999}]
    set past [fails {bbs::bias::size_dac $targets $spec $corners} {*DAC cell sigma*over*}]
    dict set targets cell_sigma_max [expr {$worst * 1.001}]
    set inside [catch {bbs::bias::size_dac $targets $spec $corners}]
    list $past $inside
} -result {ok 0}

test bias-distribution-past {a distribution sigma or a headroom no length can hold fails} -constraints sized -body {
    set targets [bbs::bias::read_targets $targets_path]
    dict set targets dist_sigma_max 0.0005
    set sigma [fails {bbs::bias::size_distribution $targets $spec $corners} {*no distribution length*}]
    set targets [bbs::bias::read_targets $targets_path]
    dict set targets vdac_min_v 0.9
    set room [fails {bbs::bias::size_distribution $targets $spec $corners} {*no distribution length*}]
    list $sigma $room
} -result {ok ok}

test bias-garbled-map {a garbled map stops the sizing} -constraints tables -body {
    set map [spill [file join $scratch garbled_map.tsv] "gm_us\t39.4\nota\tgin1\tone\n"]
    set targets [targets_with garbled_map map $map]
    fails {bbs::bias::main $root [list --targets $targets --out [file join $scratch x.tsv]]} {*gm-C map*}
} -result ok

cleanupTests

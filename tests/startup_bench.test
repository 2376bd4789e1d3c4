# Start-up bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib startup.tcl]
set scratch [makeDirectory startup_bench_scratch]
set post [file join $root benches startup_post.tcl]
set env(OMP_NUM_THREADS) 1
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint patch [expr {[auto_execok patch] ne ""}]

set pi [expr {acos(-1.0)}]
set vectors {v(xdut.xladder.n1p) v(xdut.xladder.n1n) v(xdut.xladder.n2p) v(xdut.xladder.n2n) v(xdut.xladder.n3p)
    v(xdut.xladder.n3n) v(xdut.xladder.n4p) v(xdut.xladder.n4n) v(xdut.xladder.n5p) v(xdut.xladder.n5n)
    v(xdut.xladder.n6p) v(xdut.xladder.n6n) v(outp) v(outn) v(vcm) v(inp) v(inn)}

# Write a table as ngspice wrdata writes it with wr_vecnames and wr_singlescale
proc write_table {path names rows} {
    set lines [list " [join $names { }]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.10e $value}] { }]"
    }
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# A transient run on a 100 ns grid with vcm at 0.6 V and a 4 mV tone at the inputs
# Every node's common mode sits offset (mV) from vcm until the window's middle, then steps by swing (mV).
# Before the window the common mode is 100 mV off, which the figures must not see. Options:
#   nodes {n2 {offset swing} ...}  nodes other than the default 0.05 mV and 0.02 mV
#   gain                           differential output over input at the tone
#   stop                           end of the run (s)
proc write_tran {path start end args} {
    set options [dict merge {nodes {} gain 0.95 stop ""} $args]
    set stop [expr {[dict get $options stop] eq "" ? $end : [dict get $options stop]}]
    set middle [expr {($start + $end) / 2.0}]
    set gain [dict get $options gain]
    set rows {}
    set count [expr {int(round($stop / 100e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 100e-9}]
        set tone [expr {2e-3 * sin(2.0 * $::pi * 200e3 * $time)}]
        set row [list $time]
        foreach node {n1 n2 n3 n4 n5 n6 out} {
            lassign {0.05 0.02} offset swing
            if {[dict exists $options nodes $node]} {
                lassign [dict get $options nodes $node] offset swing
            }
            if {$time < $start - 1e-12} {
                set common 0.7
            } elseif {$time < $middle} {
                set common [expr {0.6 + $offset * 1e-3}]
            } else {
                set common [expr {0.6 + ($offset + $swing) * 1e-3}]
            }
            lappend row [expr {$common + $gain * $tone}] [expr {$common - $gain * $tone}]
        }
        lappend row 0.6 [expr {0.6 + $tone}] [expr {0.6 - $tone}]
        lappend rows $row
    }
    write_table $path [list time {*}$::vectors] $rows
}

# An AC point at 200 kHz with the given differential gain, the output lagging by 30 degrees
proc write_ac {path gain {frequency 200e3}} {
    set angle [expr {-$::pi / 6.0}]
    set re [expr {$gain / 2.0 * cos($angle)}]
    set im [expr {$gain / 2.0 * sin($angle)}]
    write_table $path {frequency v(outp) v(outp) v(outn) v(outn) v(inp) v(inp) v(inn) v(inn)} \
        [list [list $frequency $re $im [expr {-$re}] [expr {-$im}] 0.5 0.0 -0.5 0.0]]
}

# A run folder: each entry of runs is {code run} with the options of write_tran
proc write_folder {name {runs {}} {gains {0 0.95 31 0.95}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach code {0 31} {
        write_ac [file join $folder startup_ac_$code.txt] [dict get $gains $code]
        foreach {run window} {ramp {30e-6 40e-6} kick {15e-6 20e-6}} {
            set options [expr {[dict exists $runs [list $code $run]] ? [dict get $runs [list $code $run]] : {}}]
            write_tran [file join $folder startup_${run}_$code.txt] {*}$window {*}$options
        }
    }
    file copy -force [file join $::root tests cases runlog_clean.txt] [file join $folder run.log]
    return $folder
}

proc near {figures expected {tolerance 1e-9}} {
    foreach {name value} $expected {
        if {![dict exists $figures $name]} {
            return "$name missing"
        }
        if {abs([dict get $figures $name] - $value) > $tolerance} {
            return "$name = [dict get $figures $name], $value expected"
        }
    }
    return ok
}

proc figures_of {folder} {
    dict get [bbs::startup::figures $folder] figures
}

# Tone fit
test startup-fit-hand {the fit reads 3 mV from a sine with a DC level, a second harmonic and uneven steps} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 500} {incr index} {
        set time [expr {10e-6 + $index * 20e-9 + ($index % 3) * 4e-9}]
        set phase [expr {2.0 * $::pi * 200e3 * $time}]
        lappend times $time
        lappend values [expr {0.6 + 3e-3 * sin($phase + 0.4) + 1e-3 * cos(2.0 * $phase)}]
    }
    format %.5f [expr {[bbs::startup::amplitude $times $values 200e3 10e-6 20e-6] * 1e3}]
} -result 3.00000

# A tone of 1 mV up to 12.5 us and 2 mV after: from 11 us the fit spans 15 us to 20 us alone, and from 0 it
# spans four periods, 2.5 of them at 1 mV and 1.5 at 2 mV, which average to 1.375 mV
test startup-fit-window {the fit reads only the whole periods that end at the window's end} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 20e-9}]
        set size [expr {$time < 12.5e-6 ? 1e-3 : 2e-3}]
        lappend times $time
        lappend values [expr {$size * sin(2.0 * $::pi * 200e3 * $time)}]
    }
    list [format %.5f [expr {[bbs::startup::amplitude $times $values 200e3 11e-6 20e-6] * 1e3}]] \
        [format %.5f [expr {[bbs::startup::amplitude $times $values 200e3 0 20e-6] * 1e3}]]
} -result {2.00000 1.37500}

test startup-fit-short {a window shorter than one period fails} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times [expr {$index * 100e-9}]
        lappend values [expr {sin(2.0 * $::pi * 200e3 * $index * 100e-9)}]
    }
    bbs::startup::amplitude $times $values 200e3 5.1e-6 10e-6
} -returnCodes error -match glob -result {the window from 5.1 us to 10 us holds no whole period of 200 kHz}

test startup-fit-uncovered {samples that stop short of the window's end fail} -body {
    bbs::startup::amplitude {0 2e-6 4e-6} {0 1 0} 200e3 0 5e-6
} -returnCodes error -match glob -result {the samples cover 0 us to 4 us, short of the 1 period(s) from 0 us to 5 us}

# Worst of a dict
test startup-worst-order {the greatest value is picked whichever order the entries come in} -body {
    list [bbs::startup::worst {a 1.0 b 3.0 c 2.0}] [bbs::startup::worst {c 2.0 b 3.0 a 1.0}]
} -result {{b 3.0} {b 3.0}}

# Figures of written runs
test startup-run-hand {a run's figures are the largest error, the widest swing and the tone gain} -body {
    set folder [write_folder hand [list {0 ramp} {nodes {n3 {1.5 0.4}}}]]
    near [figures_of $folder] {cm_error_c0_ramp_mv 1.9 cm_swing_c0_ramp_mv 0.4 cm_error_c0_kick_mv 0.07
        cm_swing_c0_kick_mv 0.02 cm_error_mv 1.9 cm_swing_mv 0.4 tone_gain_c0_ramp 0.95 tone_error_pct 0.0
        gain_c0 0.95 gain_c31 0.95 settled 1} 1e-6
} -result ok

test startup-run-negative {a common mode under vcm counts by its size} -body {
    near [figures_of [write_folder negative [list {31 kick} {nodes {out {-2.0 -1.0}}}]]] \
        {cm_error_c31_kick_mv 3.0 cm_swing_c31_kick_mv 1.0 cm_error_mv 3.0} 1e-6
} -result ok

test startup-error-past {an error just past 5 mV fails settled} -body {
    near [figures_of [write_folder error_past [list {0 kick} {nodes {n5 {5.001 0.0}}}]]] {cm_error_mv 5.001 settled 0} 1e-6
} -result ok

test startup-error-inside {an error just inside 5 mV keeps settled} -body {
    near [figures_of [write_folder error_inside [list {0 kick} {nodes {n5 {4.999 0.0}}}]]] {cm_error_mv 4.999 settled 1} 1e-6
} -result ok

test startup-swing-past {a swing just past 1 mV fails settled} -body {
    near [figures_of [write_folder swing_past [list {31 ramp} {nodes {n1 {0.0 1.001}}}]]] {cm_swing_mv 1.001 settled 0} 1e-6
} -result ok

test startup-swing-inside {a swing just inside 1 mV keeps settled} -body {
    near [figures_of [write_folder swing_inside [list {31 ramp} {nodes {n1 {0.0 0.999}}}]]] {cm_swing_mv 0.999 settled 1} 1e-6
} -result ok

test startup-tone-past {a tone gain 1.01% over the AC gain is printed as such} -body {
    near [figures_of [write_folder tone_past [list {31 kick} {gain 0.959595}] {0 0.95 31 0.95}]] \
        {tone_error_c31_kick_pct 1.01 tone_error_pct 1.01} 1e-4
} -result ok

test startup-tone-inside {a tone gain 0.99% under the AC gain is printed as such} -body {
    near [figures_of [write_folder tone_inside [list {0 ramp} {gain 0.940595}] {0 0.95 31 0.95}]] \
        {tone_error_c0_ramp_pct 0.99 tone_error_pct 0.99} 1e-4
} -result ok

test startup-tone-code {each code's tone is held to its own AC gain} -body {
    set runs [list {0 ramp} {gain 0.9} {0 kick} {gain 0.9} {31 ramp} {gain 0.98} {31 kick} {gain 0.98}]
    near [figures_of [write_folder tone_code $runs {0 0.9 31 0.98}]] {tone_error_pct 0.0 gain_c0 0.9 gain_c31 0.98} 1e-6
} -result ok

# Worst node, code and run, in both orders, the figures to a microvolt
proc rounded {worst} {
    lassign $worst node code run value
    list $node $code $run [format %.3f $value]
}

proc worst_of {name runs} {
    set result [bbs::startup::figures [write_folder $name $runs]]
    list [rounded [dict get $result worst_error]] [format %.3f [dict get [dict get $result figures] cm_error_mv]]
}

test startup-worst-node {the worse of two nodes is named whichever comes first} -body {
    list [worst_of node_a [list {0 ramp} {nodes {n2 {3.0 0.0} n5 {2.0 0.0}}}]] \
        [worst_of node_b [list {0 ramp} {nodes {n2 {2.0 0.0} n5 {3.0 0.0}}}]]
} -result {{{n2 0 ramp 3.000} 3.000} {{n5 0 ramp 3.000} 3.000}}

test startup-worst-code {the worse of two codes is named whichever comes first} -body {
    list [worst_of code_a [list {0 kick} {nodes {n4 {4.0 0.0}}} {31 kick} {nodes {n4 {3.0 0.0}}}]] \
        [worst_of code_b [list {0 kick} {nodes {n4 {3.0 0.0}}} {31 kick} {nodes {n4 {4.0 0.0}}}]]
} -result {{{n4 0 kick 4.000} 4.000} {{n4 31 kick 4.000} 4.000}}

test startup-worst-run {the worse of two runs is named whichever comes first} -body {
    list [worst_of run_a [list {31 ramp} {nodes {out {2.5 0.0}}} {31 kick} {nodes {out {1.5 0.0}}}]] \
        [worst_of run_b [list {31 ramp} {nodes {out {1.5 0.0}}} {31 kick} {nodes {out {2.5 0.0}}}]]
} -result {{{out 31 ramp 2.500} 2.500} {{out 31 kick 2.500} 2.500}}

test startup-worst-swing-order {the wider of two swings is named whichever node comes first} -body {
    set one [bbs::startup::figures [write_folder swing_a [list {31 kick} {nodes {n2 {0.0 0.6} n5 {0.0 0.4}}}]]]
    set two [bbs::startup::figures [write_folder swing_b [list {31 kick} {nodes {n2 {0.0 0.4} n5 {0.0 0.6}}}]]]
    list [rounded [dict get $one worst_swing]] [rounded [dict get $two worst_swing]]
} -result {{n2 31 kick 0.600} {n5 31 kick 0.600}}

test startup-worst-swing {the widest swing is named apart from the largest error} -body {
    set result [bbs::startup::figures [write_folder swing_node [list {0 ramp} {nodes {n1 {3.0 0.1} n6 {0.0 0.8}}}]]]
    list [rounded [dict get $result worst_error]] [rounded [dict get $result worst_swing]]
} -result {{n1 0 ramp 3.100} {n6 0 ramp 0.800}}

test startup-tone-worst {the larger tone error of two codes is the figure whichever comes first} -body {
    set one [figures_of [write_folder tone_a [list {0 kick} {gain 0.96} {31 kick} {gain 0.955}]]]
    set two [figures_of [write_folder tone_b [list {0 kick} {gain 0.955} {31 kick} {gain 0.96}]]]
    list [format %.4f [dict get $one tone_error_pct]] [format %.4f [dict get $two tone_error_pct]]
} -result {1.0526 1.0526}

# Runs that must fail
proc broken {name file text} {
    set folder [write_folder $name]
    set path [file join $folder $file]
    if {$text eq "drop"} {
        file delete $path
    } else {
        set fh [open $path w]
        puts $fh $text
        close $fh
    }
    bbs::startup::figures $folder
}

test startup-missing-run {a run folder without a kick run fails} -body {
    broken missing startup_kick_31.txt drop
} -returnCodes error -match glob -result {cannot read *startup_kick_31.txt}

test startup-missing-ac {a run folder without its AC point fails} -body {
    broken missing_ac startup_ac_0.txt drop
} -returnCodes error -match glob -result {cannot read *startup_ac_0.txt}

test startup-missing-vector {a run without one side of a node fails} -body {
    set folder [write_folder novector]
    set path [file join $folder startup_ramp_0.txt]
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set column [lsearch -exact [lindex $lines 0] v(xdut.xladder.n4n)]
    set fh [open $path w]
    foreach line $lines {
        puts $fh " [join [lreplace $line $column $column] { }]"
    }
    close $fh
    bbs::startup::figures $folder
} -returnCodes error -match glob -result {*startup_ramp_0.txt has no vector v(xdut.xladder.n4n)}

test startup-garbled {a value that is not a number fails} -body {
    broken garbled startup_kick_0.txt " time v(vcm)\n 0.0 0.6\n 1e-6 0.6.1"
} -returnCodes error -match glob -result {*not a number*}

test startup-short-run {a run that ends inside its window fails} -body {
    set folder [write_folder short]
    write_tran [file join $folder startup_ramp_31.txt] 30e-6 40e-6 stop 33e-6
    bbs::startup::figures $folder
} -returnCodes error -match glob -result {*startup_ramp_31.txt covers 0 us to 33 us, short of the window from 30 us to 40 us}

test startup-ac-frequency {an AC point off 200 kHz fails} -body {
    set folder [write_folder offtone]
    write_ac [file join $folder startup_ac_31.txt] 0.95 210e3
    bbs::startup::figures $folder
} -returnCodes error -match glob -result {*startup_ac_31.txt is at 210000 Hz, not 200000 Hz}

test startup-ac-real {an AC point with real vectors fails} -body {
    broken realac startup_ac_0.txt " frequency v(outp) v(outn) v(inp) v(inn)\n 2e5 0.4 -0.4 0.5 -0.5"
} -returnCodes error -match glob -result {*v(outp) is not a complex vector}

test startup-no-tone {a run without the input tone fails} -body {
    set folder [write_folder notone]
    set path [file join $folder startup_kick_0.txt]
    set table [otabench::read_table $path]
    set rows {}
    foreach time [dict get $table scale] {
        lappend rows [list $time {*}[lrepeat 17 0.6]]
    }
    write_table $path [list time {*}$::vectors] $rows
    bbs::startup::figures $folder
} -returnCodes error -match glob -result {*startup_kick_0.txt holds no tone at the input}

# Post script as signoff runs it
test startup-post-figures {the post script prints the figures and the worst nodes} -body {
    set output [exec tclsh $post [write_folder postgood [list {31 kick} {nodes {n2 {2.0 0.5}}}]]]
    list [lsearch -inline -all -regexp [split $output \n] {^(cm_error_mv|cm_swing_mv|settled) }] \
        [lsearch -inline -all -glob [split $output \n] largest*]
} -result {{{cm_error_mv = 2.5} {cm_swing_mv = 0.5} {settled = 1}} {{largest common-mode error: node n2, 2.5 mV from vcm, code 31, kick run} {largest common-mode swing: node n2, 0.5 mV peak to peak, code 31, kick run}}}

test startup-post-fails {the post script exits non-zero with an Error line on a missing run} -body {
    set folder [write_folder postbad]
    file delete [file join $folder startup_ramp_0.txt]
    catch {exec tclsh $post $folder} message options
    list [lindex [dict get $options -errorcode] 0] [string match "Error: startup bench: cannot read *" $message]
} -result {CHILDSTATUS 1}

test startup-post-fallback {the post script exits non-zero when an operating point came from a transient} -body {
    set folder [write_folder postfallback]
    file copy -force [file join $::root tests cases runlog_fallback.txt] [file join $folder run.log]
    catch {exec tclsh $post $folder} message options
    list [lindex [dict get $options -errorcode] 0] [string match "Error: startup bench: *transient fallback*" $message]
} -result {CHILDSTATUS 1}

# Deck on the stand-in filter
proc standin_run {name {patch ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root tests cases startup_standin.sp] [file join $folder standin.sp]
    if {$patch ne ""} {
        exec patch -s [file join $folder standin.sp] [file join $::root tests cases $patch]
    }
    set fh [open [file join $::root benches startup.sp]]
    set text [read $fh]
    close $fh
    set text [regsub -line {^\.lib .*$} $text ""]
    set text [string map [list ".include ../build/netlist/chanfilt.spice" ".include [file join $folder standin.sp]" \
        ".include code_bits.sp" ".include [file join $::root benches code_bits.sp]"] $text]
    set fh [open [file join $folder startup.sp] w]
    puts $fh $text
    close $fh
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b startup.sp >& run.log}]} {
            error "ngspice failed on the stand-in deck, see [file join $folder run.log]"
        }
    } finally {
        cd $here
    }
    return $folder
}

# Peak of vcm in the kick run less its level before the kick (mV)
proc kick_height {folder} {
    set path [file join $folder startup_kick_0.txt]
    set table [otabench::read_table $path]
    set levels [otabench::column $table v(vcm) $path]
    expr {([otabench::greatest $levels vcm] - [lindex $levels 0]) * 1e3}
}

# The stand-in's 200 kHz gains are 1 / sqrt(1 + 0.4^2) and 1 / sqrt(1 + 0.2^2). Its vcm is 100 kOhm and 1 pF, so
# 10 uA for 10 ns lifts it by 1 V (1 - exp(-0.1)), or 95.2 mV, less a little for the 1 ns edges.
test startup-deck-standin {the deck on a stand-in that settles gives settled 1 and the stand-in's gains} -constraints ngspice -body {
    puts "startup bench: stand-in deck"
    set folder [standin_run standin]
    set figures [figures_of $folder]
    list [near $figures {gain_c0 0.928477 gain_c31 0.980581 tone_gain_c0_ramp 0.928477 tone_gain_c0_kick 0.928477
        tone_gain_c31_ramp 0.980581 tone_gain_c31_kick 0.980581 settled 1} 1e-4] \
        [expr {[dict get $figures cm_error_mv] < 1e-3}] [format %.0f [kick_height $folder]] \
        [regexp -line {^settled = 1$} [exec tclsh $::post $folder]]
} -result {ok 1 95 1}

test startup-deck-offset {a stand-in node 10 mV off vcm gives settled 0 and is named} -constraints {ngspice patch} -body {
    puts "startup bench: stand-in deck with n4 off vcm"
    set result [bbs::startup::figures [standin_run offset startup_standin_offset.patch]]
    list [near [dict get $result figures] {cm_error_mv 10.0 settled 0} 1e-3] [lrange [dict get $result worst_error] 0 0]
} -result {ok n4}

removeDirectory startup_bench_scratch
cleanupTests

# Bench tests on the OTA netlist

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_helpers.tcl]

# Listed misses: cases that fail today, kept in and reported, with the reason
set misses {}

# Second calculations on the OTA at tt
test benches-ota-netlist {the OTA and bias netlists are built} -body {
    list [file exists $netlist] [file exists $bias_netlist]
} -result {1 1}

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
        puts "  OTA lag at the $bias end of the code range: bench $lag deg, integrator [expr {-$excess}] deg"
        if {$lag * -$excess <= 0 || abs($lag + $excess) > 0.005 + 0.02 * abs($lag)} {
            return "$bias bias: bench lag $lag deg, integrator excess phase $excess deg"
        }
    }
    return ok
}

# Write a bench deck on the OTA and bias netlists with one line changed
proc changed_deck {bench folder from to} {
    set deck [bench_deck $bench $folder ".include $::netlist\n" ".include $::bias_netlist\n"]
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

# Bench tests on the OTA netlist: the loop margins by a second method

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_helpers.tcl]

# Listed misses: cases that fail today, kept in and reported, with the reason
set misses {}

# Netlists of the OTA and the bias cell, as sign-off passes the cells of a bench
proc cell_netlists {} {
    return "[slurp $::netlist]\n[slurp $::bias_netlist]"
}

# One run of the loop bench on the OTA and bias netlists serves both cases: {folder status output figures}
proc loops_run {} {
    if {![info exists ::loops_run]} {
        set folder [folder ota_loops]
        set ::loops_run [list $folder {*}[loops_bench $folder [cell_netlists]]]
    }
    return $::loops_run
}

# Blackman's formula with the outputs held gives T = Zheld/Zfree - 1 at cmfb. Holding the outputs also
# changes the cascodes' drain load, which on the schematic moves the crossing by far less than a degree.
check benches-ota-cm-blackman {the common-mode margin agrees with Blackman's impedances on the schematic} {
    if {![file exists $::netlist]} {
        return "no netlist $::netlist"
    }
    lassign [loops_run] folder status output figures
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
        puts [format "  CM loop at the %s end of the code range: Tian %.2f deg at %.3f MHz, Blackman %.2f deg at %.3f MHz" \
            $bias $bench [expr {$frequency / 1e6}] $margin [expr {$crossing / 1e6}]]
        if {abs($bench - $margin) > 1.0 || abs($frequency / $crossing - 1.0) > 0.03} {
            return "$bias bias: Tian $bench deg at $frequency Hz, Blackman $margin deg at $crossing Hz"
        }
    }
    return ok
}

# A break at a gate with the gate load copied onto the driving net measures the same loop
# as the Tian probe, so the two agree within a few tenths of a degree on the schematic.
check benches-ota-break-tian {the margins of a break with the load copied agree with the Tian probe at tt} {
    if {![file exists $::netlist]} {
        return "no netlist $::netlist"
    }
    lassign [loops_run] - status tian figures
    if {$status} {
        return "the loop bench failed: $tian"
    }
    set nets {cmfb gna gpa}
    set arguments {--bias high --load copy}
    foreach net $nets {
        lappend arguments --net $net
    }
    lassign [break_bench [folder ota_break] [cell_netlists] $arguments] status output figures
    if {$status} {
        return "the break bench failed: $output"
    }
    foreach net $nets {
        if {![regexp -line "^loop $net at the high bias: .*crossings (.*)\$" $tian -> crossings]} {
            return "the loop bench printed no crossing of $net at the high bias"
        }
        set least {}
        foreach {- margin frequency} [regexp -all -inline {(-?[0-9.]+) deg at ([0-9.e+-]+) MHz} $crossings] {
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin $frequency]
            }
        }
        lassign $least margin frequency
        set broken [dict get $figures ${net}_high_copy_pm_deg]
        set crossing [dict get $figures ${net}_high_copy_fc_mhz]
        puts [format "  %s at code 31: Tian %.2f deg at %.3f MHz, break %.2f deg at %.3f MHz" $net $margin $frequency $broken $crossing]
        if {abs($broken - $margin) > 3.0 || abs($crossing / $frequency - 1.0) > 0.05} {
            return "$net: Tian $margin deg at $frequency MHz, break $broken deg at $crossing MHz"
        }
    }
    return ok
}

# Report the listed misses and clean up
puts "listed misses: [expr {[dict size $misses] ? [join [dict keys $misses] {, }] : {none}}]"
file delete -force $scratch
cleanupTests

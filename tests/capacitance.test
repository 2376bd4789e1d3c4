# Table capacitances against an AC run

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib lookup.tcl]
set scratch [makeDirectory capacitance_scratch]

# One point of each device, off the grid in VDS and VSB
set points {
    nfet_01v8_lvt {-l 0.5 -w 4 -vds 0.26 -vsb 0.15 -gmid 20}
    pfet_01v8_lvt {-l 2 -w 5 -vds 0.3 -vsb 0 -gmid 12}
    nfet_03v3_nvt {-l 0.9 -w 2 -vds 0.45 -vsb 0.35 -gmid 15}
}
set frequency 1e6
set looked [dict create]
set measured [dict create]

proc table {device} {
    global root
    set path [file join $root build tables tt $device.tsv]
    if {![file exists $path]} {
        error "$path is missing, the tables must be built first (tclsh bin/bbs tables --corner tt)"
    }
    return [bbs::tables::load $root $device tt]
}

foreach device [dict keys $points] {
    test capacitance-lookup-$device "the $device table gives a point to simulate" -body {
        dict set looked $device [bbs::lookup::point [table $device] {*}[dict get $points $device]]
        dict exists $looked $device cgg
    } -result 1
}

# Drive the gate and then the drain of each finger at 1 MHz, every other terminal on a DC source
test capacitance-run {ngspice gives the gate and drain currents of each finger} -body {
    if {[dict size $looked] != [dict size $points]} {
        error "a lookup failed, so there is nothing to simulate"
    }
    set header [dict get [table nfet_01v8_lvt] header]
    set library [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $header library]]
    set lines [list "* table capacitance check at tt" ".lib $library" ".temp [dict get $header temp]"]
    set index 0
    dict for {device result} $looked {
        incr index
        set header [dict get [table $device] header]
        if {![regexp {ad = as = ([0-9.]+) w, pd = ps = w \+ ([0-9.]+)} [dict get $header diffusion] -> factor extra]} {
            error "$device: cannot read the diffusion '[dict get $header diffusion]'"
        }
        set sign [expr {[string match pfet_* $device] ? -1 : 1}]
        dict with result {
            set area [expr {$factor * $w}]
            set perimeter [expr {$w + $extra}]
            lappend lines "vd$index d$index 0 dc [expr {$sign * $vds}] ac 0"
            lappend lines "vg$index g$index 0 dc [format %.9g [expr {$sign * $vgs}]] ac 0"
            lappend lines "vb$index b$index 0 dc [expr {-$sign * $vsb}]"
            lappend lines "xm$index d$index g$index 0 b$index sky130_fd_pr__$device w=$w l=$l nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
        }
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    for {set source 1} {$source <= $index} {incr source} {
        foreach drive {g d} {
            lappend lines "alter @v$drive$source\[acmag\] = 1"
            lappend lines "ac lin 1 $frequency $frequency"
            lappend lines "print imag(i(vg$source)) imag(i(vd$source)) real(i(vd$source))"
            lappend lines "alter @v$drive$source\[acmag\] = 0"
        }
    }
    lappend lines quit .endc .end
    set folder [file join $scratch ac]
    file mkdir $folder
    set fh [open [file join $folder ac.sp] w]
    puts $fh [join $lines \n]
    close $fh

    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b ac.sp 2>@1} output]
    cd $here

    # Read the three currents of each run in order
    set values [regexp -all -inline -line {^(?:imag|real)\(i\(v[gd]\d+\)\)\s*=\s*(\S+)} $output]
    if {[llength $values] != 2 * 6 * $index} {
        error "ngspice printed [expr {[llength $values] / 2}] currents, [expr {6 * $index}] expected (exit $status):\n[join [lrange [split $output \n] end-15 end] \n]"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set position 1
    set device_index 0
    foreach device [dict keys $looked] {
        foreach drive {g d} {
            set gate [lindex $values $position]
            set drain [lindex $values [expr {$position + 2}]]
            set real [lindex $values [expr {$position + 4}]]
            incr position 6
            if {$drive eq "g"} {
                dict set measured $device cgg [expr {-$gate / $omega}]
                dict set measured $device gm [expr {abs($real)}]
            } else {
                dict set measured $device cgd [expr {$gate / $omega}]
                dict set measured $device cdd [expr {-$drain / $omega}]
            }
        }
    }
    dict size $measured
} -result 3

# Compare each capacitance and ft within 5%
foreach device [dict keys $points] {
    foreach quantity {cgg cgd cdd ft} {
        test capacitance-$device-$quantity "$device $quantity agrees with the AC run within 5%" -body {
            set simulated [dict get $measured $device]
            if {$quantity eq "ft"} {
                set expected [expr {[dict get $simulated gm] / (2 * acos(-1) * [dict get $simulated cgg])}]
            } else {
                set expected [dict get $simulated $quantity]
            }
            set value [dict get $looked $device $quantity]
            set difference [expr {100 * ($value - $expected) / $expected}]
            puts [format "%s: %s lookup %.4g, AC run %.4g (%+.2f %%)" $device $quantity $value $expected $difference]
            expr {abs($difference) < 5}
        } -result 1
    }
}

cleanupTests

# Small synthetic device table
#
# Writes table_small.tsv next to this script when run (tclsh tests/cases/table_small.tcl).
# The tests source it for the closed forms. Every quantity is exponential or linear in
# each axis, the way the lookup interpolates, so lookups off the grid in L, VDS and VSB
# reproduce the closed forms exactly. Along VGS, gm/id is a tent peaking at vpeak,
# exponential on both sides:
#   gm/id = G0 exp(-|vgs - vpeak| / V1)
#   ln id = ln(I0 W/L) + vds/Va - vsb/Vb + sign(vgs - vpeak) G0 V1 (1 - exp(-|vgs - vpeak| / V1))

namespace eval ::table_small {
    variable G0 25.0
    variable vpeak 0.3
    variable V1 0.4
    variable I0 1e-7
    variable Va 2.0
    variable Vb 0.5
    variable Cox 8e-15
    variable Cov 0.3e-15
    variable Cj 0.6e-15
    variable grid {
        l {0.5 2}
        finger_width {2 5}
        vsb {0 0.2}
        vds {0.1 0.3 0.6}
        vgs {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1}
    }
}

# Give every column of one finger at one bias
proc ::table_small::model {l w vsb vds vgs} {
    variable G0
    variable vpeak
    variable V1
    variable I0
    variable Va
    variable Vb
    variable Cox
    variable Cov
    variable Cj
    set distance [expr {abs($vgs - $vpeak)}]
    set sign [expr {$vgs < $vpeak ? -1.0 : 1.0}]
    set gmid [expr {$G0 * exp(-$distance / $V1)}]
    set id [expr {$I0 * $w / $l * exp($vds / $Va - $vsb / $Vb + $sign * $G0 * $V1 * (1.0 - exp(-$distance / $V1)))}]
    set gm [expr {$id * $gmid}]
    dict create id $id gm $gm gds [expr {$id / $Va}] gmb [expr {0.25 * $gm}] \
        cgg [expr {$w * ($Cox * $l * (0.6 + 0.4 * $vgs) + 2 * $Cov)}] \
        cgs [expr {$w * ($Cox * $l * (0.4 + 0.3 * $vgs) + $Cov)}] \
        cgd [expr {$w * $Cov}] \
        cdd [expr {$w * ($Cov + $Cj * (1.0 - 0.2 * $vds))}] \
        vth [expr {0.35 + 0.1 * $vsb - 0.03 * $vds}]
}

# Write the table in the format of doc/tables.rst
proc ::table_small::write {path} {
    variable grid
    set rows 1
    foreach key {l finger_width vsb vds vgs} {
        set rows [expr {$rows * [llength [dict get $grid $key]]}]
    }
    set fh [open $path w]
    fconfigure $fh -translation lf
    puts $fh "# Synthetic bbs device table, written by tests/cases/table_small.tcl from closed forms, not simulated"
    foreach {key value} [list device nfet_01v8_lvt corner tt process tt temp 27 vdd 1.2 kit sky130A \
        library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt} ngspice ngspice-45] {
        puts $fh "# $key\t$value"
    }
    foreach key {finger_width l vsb vds vgs} {
        puts $fh "# $key\t[dict get $grid $key]"
    }
    puts $fh "# diffusion\tad = as = 0.29 w, pd = ps = w + 0.58 (um)"
    puts $fh "# rows\t$rows"
    puts $fh [join {l w vsb vds vgs id gm gds gmb cgg cgs cgd cdd vth} \t]
    foreach l [dict get $grid l] {
        foreach w [dict get $grid finger_width] {
            foreach vsb [dict get $grid vsb] {
                foreach vds [dict get $grid vds] {
                    foreach vgs [dict get $grid vgs] {
                        set values [model $l $w $vsb $vds $vgs]
                        set line [list $l $w $vsb $vds $vgs]
                        foreach key {id gm gds gmb cgg cgs cgd cdd vth} {
                            lappend line [format %.9g [dict get $values $key]]
                        }
                        puts $fh [join $line \t]
                    }
                }
            }
        }
    }
    puts $fh "# end\t$rows"
    close $fh
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set path [file join [file dirname [file normalize [info script]]] table_small.tsv]
    ::table_small::write $path
    puts "table_small: wrote $path"
}

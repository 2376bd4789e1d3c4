# OTA reference window
# usage: tclsh study/bias/ota_window.tcl [--jobs N] [--out FOLDER]
# Runs the OTA from the stand-in references of benches/ota_bias.sp over a grid of tail drop, vrefn above the
# tail and vrefp drop, at both code ends of every corner, and prints which rows of the operating point hold.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib dac.tcl]
cd $root

set jobs 2
set out build/study/ota_window
foreach {option value} $argv {
    switch -- $option {
        --jobs {set jobs $value}
        --out {set out $value}
        default {puts stderr "usage: tclsh study/bias/ota_window.tcl \[--jobs N\] \[--out FOLDER\]"; exit 2}
    }
}

set tails {0.10 0.125 0.15 0.175}
set drops {0.26 0.28 0.30 0.32}
set vrefps {0.30 0.34}
set limits {pair_vds 0.25 room 0.1 psrc 0.30 gain 70}

set spec [bbs::dac::read_spec spec/dac.tsv]
set corners [bbs::corners::read signoff/chanfilt.limits.toml]
set ratios [bbs::dac::ratios [dict get $spec span] [dict get $spec low]]

# Write one deck for a corner, a code end and a point of the grid
proc deck {corner ratio tail drop vrefp} {
    global root
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set ib [expr {6.8e-6 * $ratio}]
    return "* OTA window [dict get $corner name]
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process
.option temp=[dict get $corner temp]
.include $root/benches/ota_bias.sp
.include $root/build/netlist/ota.spice
vsup vdd 0 dc $vdd
xbias vdd 0 ibias vcm vrefn vrefp ota_bias ib=$ib vrefn_v=[expr {$tail + $drop}] vrefp_drop=$vrefp vtail=$tail
vid vid 0 dc 0 ac 0
eip inp vcm vid 0 0.5
ein inn vcm vid 0 -0.5
eop outp_hold 0 vcm 0 1
eon outn_hold 0 vcm 0 1
vop outp outp_hold dc 0 ac 0.5
von outn outn_hold dc 0 ac -0.5
xdut vdd 0 inp inn outp outn vcm ibias vrefn vrefp ota
.control
op
let pair_vds = min(v(xdut.xa), v(xdut.xb)) - v(xdut.tail)
let psrc = v(vdd) - max(v(xdut.ya), v(xdut.yb))
let room = min(min(v(vdd) - v(xdut.gna), v(xdut.gna) - v(xdut.nsa)), min(v(vdd) - v(xdut.boa), v(xdut.boa) - v(xdut.psa)))
print pair_vds psrc room
ac lin 1 1 1
let yout = (i(vop) - i(von)) / 2
alter @vid\[acmag\] = 1
alter @vop\[acmag\] = 0
alter @von\[acmag\] = 0
ac lin 1 1 1
let gm = (i(vop) - i(von)) / 2
let gain = db(mag(gm / ac1.yout))
print gain
.endc
.end
"
}

# Write every point's deck, run them a few at a time and read each log
set folders {}
foreach corner $corners {
    foreach {end code} {low 0 high 31} {
        set ratio [expr {[lindex $ratios $code] * [bbs::dac::mix $corner $spec [dict get $spec phi]]}]
        foreach tail $tails {
            foreach drop $drops {
                foreach vrefp $vrefps {
                    set folder [file join $out [dict get $corner name]-$end-$tail-$drop-$vrefp]
                    file mkdir $folder
                    set fh [open [file join $folder deck.sp] w]
                    puts $fh [deck $corner $ratio $tail $drop $vrefp]
                    close $fh
                    lappend folders $folder
                }
            }
        }
    }
}
puts "ota_window: [llength $folders] points, $jobs at a time, in $out"
set fh [open [file join $out folders.txt] w]
puts $fh [join $folders \n]
close $fh
exec xargs -P $jobs -I FOLDER sh -c {cd FOLDER && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1} < [file join $out folders.txt]

# Print each corner's grid with the rows that fail
set last ""
foreach folder $folders {
    lassign [split [file tail $folder] -] name end tail drop vrefp
    set fh [open [file join $folder run.log] r]
    set text [read $fh]
    close $fh
    set fails {}
    set values {}
    foreach {figure limit} $limits {
        if {![regexp -line "^$figure = (\\S+)" $text -> value]} {
            puts stderr "ota_window: no $figure in $folder/run.log"
            exit 1
        }
        lappend values [format %.3f $value]
        if {$value < $limit} {
            lappend fails $figure
        }
    }
    if {"$name $end" ne $last} {
        puts "$name, code [expr {$end eq "low" ? 0 : 31}]: tail, vrefn - tail, vrefp drop, then [join [dict keys $limits] {, }]"
        set last "$name $end"
    }
    puts [format "  %-6s %-5s %-5s %s %s" $tail $drop $vrefp [join $values] [expr {[llength $fails] ? "fails [join $fails {, }]" : "holds"}]]
}

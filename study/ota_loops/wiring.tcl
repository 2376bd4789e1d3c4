# Booster margins without the wiring of chosen nets

# Usage, from the project root, after a sign-off run has extracted the OTA:
#   tclsh study/ota_loops/wiring.tcl NETLIST HEADER FOLDER
# Each variant drops every extracted capacitor that touches one of its nets and runs the
# ota_loops bench on the copy, in a folder of its own, all variants side by side.

set root [pwd]
lassign $argv netlist header folder
if {$folder eq ""} {
    puts "usage: wiring.tcl NETLIST HEADER FOLDER"
    exit 1
}
set variants {
    extracted {}
    no_gp {gpa gpb}
    no_y {ya yb}
    no_bo {boa bob}
    no_gp_y {gpa gpb ya yb}
}

# Read the extracted netlist
set fh [open $netlist r]
set lines [split [read $fh] \n]
close $fh

# Write each variant and start its run
set jobs {}
foreach {name nets} $variants {
    set dir [file join $folder $name]
    file mkdir $dir
    set kept {}
    set dropped 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^c} [lindex $words 0]] && ([lindex $words 1] in $nets || [lindex $words 2] in $nets)} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    set fh [open [file join $dir ota.spice] w]
    puts -nonewline $fh [join $kept \n]
    close $fh
    puts "$name: dropped $dropped capacitors on [expr {[llength $nets] ? [join $nets {, }] : {no net}}]"
    set env(SIGNOFF_NETLIST) [file join $dir ota.spice]
    set env(SIGNOFF_HEADER) [file normalize $header]
    set env(SIGNOFF_DIR) $dir
    set env(OMP_NUM_THREADS) 1
    lappend jobs $name [open "| [list [info nameofexecutable] [file join $root benches ota_loops.tcl] 2>@1]" r]
}

# Collect the pfet and nfet loop lines of each run
foreach {name channel} $jobs {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        puts "$name: the loop bench failed: $message"
        puts $output
        exit 1
    }
    foreach line [split $output \n] {
        if {[regexp {^loop (g[np][ab]|cmfb) at the high bias} $line]} {
            puts "$name: $line"
        }
    }
}

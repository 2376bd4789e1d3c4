# OTA loop break at a gate

set here [file dirname [file normalize [info script]]]
source [file join $here ota_measure.tcl]

# Breaks as in ota_loops: the net, the drain or source nets that pick the devices
set breaks {
    cmfb {ya yb}
    gna xa
    gnb xb
    gpa ya
    gpb yb
}

# Nets of the top level for the OTA's own ports
set top_nets {vdd vdd vss 0 inp vcm inn vcm outp outp outn outn vcm vcm ibias ibias vrefn vrefn vrefp vrefp}

# Ends of the code range
set codes {low 0 high 31}

# Sweep of every run, from below the trim path's region as in ota_loops
set sweep "dec 50 100 3g"

proc usage {} {
    return "usage: ota_break.tcl ?--net NET ...? ?--bias low|high ...? ?--load copy|none ...?"
}


# Read the options into a dict of lists
proc options {arguments} {
    global breaks codes
    set chosen [dict create net {} bias {} load {}]
    foreach {flag value} $arguments {
        set key [string trimleft $flag -]
        if {![string match --* $flag] || ![dict exists $chosen $key] || $value eq ""} {
            error [usage]
        }
        dict lappend chosen $key $value
    }
    foreach {key all} [list net [dict keys $breaks] bias [dict keys $codes] load {copy none}] {
        if {![llength [dict get $chosen $key]]} {
            dict set chosen $key $all
        }
        foreach value [dict get $chosen $key] {
            if {$value ni $all} {
                error "unknown $key $value, expected one of: [join $all {, }]"
            }
        }
    }
    return $chosen
}

# Write the deck of one break
# The moved gates take the drive through 1 F and their bias from the driving net through 1e12 H.
# With the load copied, a second OTA, broken the same way and on its own bias, hangs its moved
# gates on the driving net, so that net carries exactly the load it has in the closed loop.
proc write_deck {path header ports net load biases} {
    global here codes sweep top_nets
    set copy [expr {$load eq "copy"}]
    set lines [list "* OTA loop broken at $net" "" ".include $header" ".include [file join $here ota_bias.sp]" \
        ".include break_cells.spice" "" "* Supply" "vsup vdd 0 dc {vdd}" "" "* Tuning code of every bias cell, set with alter" "vcode code 0 dc 17"]

    # Add the OTA under test and, with the load copied, its twin
    foreach suffix [expr {$copy ? {"" _copy} : {""}}] {
        lappend lines "" "* OTA$suffix with the integrator load and its inputs at vcm" \
            "xbias$suffix vdd 0 ibias_pin$suffix vcm$suffix vrefn$suffix vrefp$suffix code ota_bias_cell" \
            "vib$suffix ibias_pin$suffix ibias$suffix dc 0"
        if {$suffix eq ""} {
            lappend lines [otabench::unit_instance xdut $ports $top_nets "" [list $net [list $net ${net}_loop]]]
        } else {
            lappend lines [otabench::unit_instance xcopy $ports $top_nets $suffix [list $net [list ${net}_copy $net]]]
        }
        lappend lines "cloadp$suffix outp$suffix 0 1p" "cloadn$suffix outn$suffix 0 1p" "cnode$suffix outp$suffix outn$suffix 10p"
    }

    lappend lines "" "* Break" "lbreak $net ${net}_loop 1e12" "cdrive ${net}_loop drive 1" "vdrive drive 0 dc 0 ac 1"

    # Run each code
    lappend lines "" ".control" "set wr_vecnames" "set wr_singlescale"
    foreach bias $biases {
        lappend lines "" "* Run code [dict get $codes $bias]" "alter vcode dc = [dict get $codes $bias]" \
            "ac $sweep" "wrdata ${bias}_${net}_${load}.txt v($net) v(${net}_loop)"
    }
    lappend lines ".endc" "" ".end" ""
    otabench::spill $path [join $lines \n]
    return $path
}

# Loop gain -v(net)/v(net_loop) of one run
proc loop_gain {path net} {
    set table [otabench::read_table $path]
    set loop {}
    foreach back [otabench::column $table v($net) $path] drive [otabench::column $table v(${net}_loop) $path] {
        lappend loop [otabench::scale [otabench::div $back $drive] -1.0]
    }
    return [list [otabench::column $table scale $path] $loop]
}

proc main {arguments} {
    global env breaks
    set chosen [options $arguments]

    # Read the inputs that sign-off passes
    set folder [otabench::signoff_folder]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set text [otabench::slurp $env(SIGNOFF_NETLIST)]

    # Run each break and load, then take the margin at each bias
    set failed 0
    foreach net [dict get $chosen net] {
        set opened [otabench::open_loops $text ota [list [list $net [dict get $breaks $net]]]]
        otabench::say "break $net at [llength [dict get $opened moved $net]] gates: [join [dict get $opened moved $net] { }]"
        otabench::spill [file join $folder break_cells.spice] [dict get $opened text]
        foreach load [dict get $chosen load] {
            set deck [write_deck [file join $folder break_${net}_$load.sp] $header [dict get $opened ports] $net $load [dict get $chosen bias]]
            otabench::say "ngspice [file tail $deck] in $folder"
            otabench::simulate $deck $folder
            foreach bias [dict get $chosen bias] {
                if {[catch {
                    lassign [loop_gain [file join $folder ${bias}_${net}_${load}.txt] $net] frequencies loop
                    lassign [otabench::worst_crossing $frequencies $loop] margin crossing
                    set name ${net}_${bias}_$load
                    otabench::number $margin $name
                    otabench::say [format "%s_pm_deg = %.6g" $name $margin]
                    otabench::say [format "%s_fc_mhz = %.6g" $name [expr {$crossing / 1e6}]]
                } message]} {
                    incr failed
                    otabench::say "Error: break $net at the $bias bias with load $load: $message"
                }
            }
        }
    }
    if {$failed} {
        error "$failed breaks have no margin"
    }
}

if {[catch {main $argv} message]} {
    puts "Error: ota break bench: $message"
    exit 1
}

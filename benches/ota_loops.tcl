# OTA loop-stability bench

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ota_measure.tcl]
source [file join $root lib map.tcl]
set here [file join $root benches]

# Breaks: the net, the drain or source nets that pick the devices, the row group
set breaks {
    cmfb {ya yb} cm
    gna xa boost
    gnb xb boost
    gpa ya boost
    gpb yb boost
}

# Nets of the top level for the OTA's own ports
set top_nets {vdd vdd vss 0 inp vcm inn vcm outp outp outn outn vcm vcm ibias ibias vrefn vrefn vrefp vrefp}

# Second unit on an inner ladder node: its net suffix and the probed break
set inner_suffix _inner
set inner_probe cmfb_inner

# Map that gives the inner node's grounded capacitance
set map_path [file join $root build map ladder.tsv]

# Ends of the code range
set biases {low 0 high 31}

# Sweep of every probe run
# It starts at 100 Hz, below the trim path's region of about 3 kHz to 60 kHz where the common-mode
# loop's phase sits near -150 deg, so the low end shows the loop's plain negative feedback.
set sweep "dec 50 100 3g"



# Write a deck, with the runs and any node sets
proc write_deck {path header ports ground nodesets runs} {
    global breaks top_nets here inner_suffix inner_probe

    set probed {}
    foreach {net sides group} $breaks {
        lappend probed $net ${net}_loop
    }
    set instance "xdut"
    foreach port $ports {
        if {[dict exists $top_nets $port]} {
            append instance " " [dict get $top_nets $port]
        } elseif {$port in $probed} {
            append instance " " $port
        } else {
            error "the OTA has a port $port that the bench does not know"
        }
    }
    append instance " ota_loops"

    # Add the inner-node unit with only its common-mode loop opened
    set inner [otabench::unit_instance xinner $ports $top_nets $inner_suffix [list cmfb [list $inner_probe ${inner_probe}_loop]]]
    set s $inner_suffix
    set inner_load [list "cnode$s outp$s outn$s 10p"]
    lassign $ground units fraction
    foreach side {p n} {
        if {$units > 0} {
            lappend inner_load "xground${side}_u out$side$s 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=$units m=$units"
        }
        if {$fraction > 0} {
            lappend inner_load "xground${side}_f out$side$s 0 sky130_fd_pr__cap_mim_m3_1 W=$fraction L=$fraction MF=1 m=1"
        }
    }
    set inner_lines [list "xbias$s vdd 0 ibias_pin$s vcm$s vrefn$s vrefp$s code ota_bias_cell" \
        "vib$s ibias_pin$s ibias$s dc 0" $inner {*}$inner_load]

    set probes ""
    foreach net [concat [lmap {net sides group} $breaks {set net}] [list $inner_probe]] {
        append probes "vprobe_$net $net ${net}_loop dc 0 ac 0\n"
        append probes "iprobe_$net 0 $net dc 0 ac 0\n"
    }

    set deck [string map [list @HEADER@ $header @BIAS@ [file join $here ota_bias.sp] @INSTANCE@ $instance \
        @INNER@ [join $inner_lines \n] @PROBES@ $probes @NODESETS@ $nodesets @RUNS@ $runs] {* OTA loop-gain runs

.include @HEADER@
.include @BIAS@
.include loops_cells.spice

* Supply and bias
vsup vdd 0 dc {vdd}
xbias vdd 0 ibias_pin vcm vrefn vrefp code ota_bias_cell
vcode code 0 dc 17
vib ibias_pin ibias dc 0

* Integrator load, inputs at vcm
@INSTANCE@
cloadp outp 0 1p
cloadn outn 0 1p
cnode outp outn 10p

* Unit on an inner ladder node: the node capacitor across and the map's grounded MIM for one unit on each side
@INNER@

* Tian probes, each a 0 V source from the driving net to the moved gates and a current into the driving net
@PROBES@
@NODESETS@
.control
set wr_vecnames
set wr_singlescale
@RUNS@.endc

.end
}]
    otabench::spill $path $deck
    return $path
}

# Runs that find the operating point at the lowest code and list every node
proc op_runs {} {
    global biases
    return "alter vcode dc = [lindex $biases 1]\nop\nprint all > loops_nodes.txt\n"
}

# Node sets from the listed operating point
# Each ac run solves its own operating point, which takes gmin stepping from a cold start on the
# extracted netlist. Starting every one from the listed point avoids that and makes the bench
# about four times faster.
proc nodesets {path} {
    set result ""
    foreach line [split [otabench::slurp $path] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            continue
        }
        if {[regexp {[#(\[]} $name]} {
            continue
        }
        otabench::number $value "node $name in $path"
        append result ".nodeset v($name)=$value\n"
    }
    if {$result eq ""} {
        error "$path lists no nodes"
    }
    return $result
}

# Runs of every probe at both ends of the code range
proc probe_runs {} {
    global breaks biases sweep inner_probe
    set runs ""
    foreach {bias code} $biases {
        append runs "\n* Set code $code\n"
        append runs "alter vcode dc = $code\n"
        foreach {net sides group} [concat $breaks [list $inner_probe {} inner]] {
            append runs "\n* Probe $net at the $bias bias, voltage then current\n"
            append runs "alter @vprobe_$net\[acmag\] = 1\nac $sweep\n"
            append runs "wrdata ${bias}_${net}_v.txt v($net) v(${net}_loop)\n"
            append runs "alter @vprobe_$net\[acmag\] = 0\nalter @iprobe_$net\[acmag\] = 1\nac $sweep\n"
            append runs "wrdata ${bias}_${net}_i.txt i(vprobe_$net)\n"
            append runs "alter @iprobe_$net\[acmag\] = 0\n"
        }
    }
    return $runs
}

# Loop gain of one break from its two probe runs
proc loop_gain {folder bias net} {
    lassign [otabench::probe_tables $folder $bias $net] frequencies voltage vpath current ipath
    set loop [otabench::tian_sweep [otabench::column $voltage v($net) $vpath] \
        [otabench::column $voltage v(${net}_loop) $vpath] [otabench::column $current i(vprobe_$net) $ipath]]
    return [list $frequencies $loop]
}

# Grounded MIM of one unit on each side of an inner ladder node, as {units fraction_um}
proc inner_ground {path} {
    set map [bbs::map::read $path]
    set ground [dict get $map ground_pf]
    if {$ground <= 0} {
        return {0 0}
    }
    lassign [bbs::map::realise [expr {$ground * 1e-12}] [bbs::dac::mim_kit]] units fraction
    return [list $units $fraction]
}

proc main {} {
    global env breaks biases map_path inner_probe
    set folder [otabench::signoff_folder]

    # Break the loops in a copy of the OTA
    set pairs {}
    foreach {net sides group} $breaks {
        lappend pairs [list $net $sides]
    }
    set opened [otabench::open_loops [otabench::slurp $env(SIGNOFF_NETLIST)] ota $pairs]
    dict for {net devices} [dict get $opened moved] {
        otabench::say "break $net at [llength $devices] gates: [join $devices { }]"
    }
    otabench::spill [file join $folder loops_cells.spice] [dict get $opened text]

    # Load the inner-node unit as the map draws its node
    set ground [inner_ground $map_path]
    otabench::say "inner node: 10 pF across, [lindex $ground 0] MIM units and a [lindex $ground 1] um square on each side to ground"

    # Find the operating point, then run the probes from it
    set header [file normalize $env(SIGNOFF_HEADER)]
    set ports [dict get $opened ports]
    file delete [file join $folder loops_nodes.txt]
    set deck [write_deck [file join $folder loops_op.sp] $header $ports $ground "" [op_runs]]
    otabench::say "ngspice [file tail $deck] in $folder"
    otabench::simulate $deck $folder
    set deck [write_deck [file join $folder loops.sp] $header $ports $ground [nodesets [file join $folder loops_nodes.txt]] [probe_runs]]
    otabench::say "ngspice [file tail $deck] in $folder"
    otabench::simulate $deck $folder

    # Margins
    set failed 0
    foreach {bias code} $biases {
        set boost {}
        foreach {net sides group} [concat $breaks [list $inner_probe {} inner]] {
            if {[catch {
                lassign [loop_gain $folder $bias $net] frequencies loop
                set low [otabench::magnitude [lindex $loop 0]]
                set crossings [lmap crossing [otabench::crossings $frequencies $loop] {
                    format "%.2f deg at %.4g MHz" [lindex $crossing 1] [expr {[lindex $crossing 0] / 1e6}]
                }]
                otabench::say [format "loop %s at the %s bias: %.1f dB at %g Hz, crossings %s" \
                    $net $bias [expr {20.0 * log10($low)}] [lindex $frequencies 0] [join $crossings {, }]]
                lassign [otabench::worst_crossing $frequencies $loop] margin crossing
                if {$group eq "cm"} {
                    otabench::figure cm_pm_${bias}_deg $margin
                    otabench::figure cm_fc_${bias}_mhz [expr {$crossing / 1e6}]
                } elseif {$group eq "inner"} {
                    otabench::figure cm_pm_inner_${bias}_deg $margin
                    otabench::figure cm_fc_inner_${bias}_mhz [expr {$crossing / 1e6}]
                } else {
                    lappend boost $margin
                }
            } message]} {
                incr failed
                otabench::say "Error: loop $net at the $bias bias: $message"
            }
        }
        if {[llength $boost] == 4} {
            otabench::figure boost_pm_${bias}_deg [otabench::least $boost "booster margin"]
        }
    }
    if {$failed} {
        error "$failed loops have no margin"
    }
}

if {[catch main message]} {
    puts "Error: ota loops bench: $message"
    exit 1
}

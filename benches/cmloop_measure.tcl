# Filter common-mode loop measurements

source [file join [file dirname [file normalize [info script]]] ota_measure.tcl]

namespace eval cmloop {
    # Nets of the top level for the filter's ports
    variable top_nets {
        vdd vdd vss 0 inp inp inn inn outp outp outn outn vcm vcm iptat iptat iconst iconst
        code[4] code[4] code[3] code[3] code[2] code[2] code[1] code[1] code[0] code[0]
    }
}

# Find one subcircuit in a list of logical lines, as {first last}
proc cmloop::span {lines cell} {
    set first -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set words [otabench::fields [lindex $lines $i]]
        if {$first < 0} {
            if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
                set first $i
            }
        } elseif {[string equal -nocase [lindex $words 0] .ends]} {
            return [list $first $i]
        }
    }
    if {$first < 0} {
        error "the netlist has no subcircuit $cell"
    }
    error "subcircuit $cell has no .ends"
}

# Split an instance line into {name pins model parameters}, or return nothing for another element
proc cmloop::instance {line} {
    set words [otabench::fields $line]
    if {![regexp -nocase {^x} [lindex $words 0]]} {
        return {}
    }
    set end [llength $words]
    while {$end > 1 && [string first = [lindex $words $end-1]] >= 0} {
        incr end -1
    }
    if {$end < 2} {
        error "instance [lindex $words 0] names no subcircuit"
    }
    return [list [lindex $words 0] [lrange $words 1 $end-2] [lindex $words $end-1] [lrange $words $end end]]
}

# Collect every net of a subcircuit body and its ports
proc cmloop::nets {ports body} {
    set nets {}
    foreach port $ports {
        dict set nets [string tolower $port] 1
    }
    foreach line $body {
        set words [otabench::fields $line]
        if {![llength $words] || [string index [lindex $words 0] 0] in {* . +}} {
            continue
        }
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            dict set nets [string tolower $word] 1
        }
    }
    return $nets
}

# Name a node by its two sides: the stem of NAMEp and NAMEn, else both sides joined
proc cmloop::node_name {plus minus} {
    lassign [lsort [list $plus $minus]] first second
    if {[regexp {^(\w+)n$} $first -> stem] && $second eq "${stem}p"} {
        return $stem
    }
    set name ${first}_$second
    if {![regexp {^\w+$} $name]} {
        error "the node on $plus and $minus has no name that a figure can carry"
    }
    return $name
}

# Copy a netlist with every OTA unit of the ladder changed to ota_loops and probed
# Each unit NAME gets the nets cmfb_NAME (its cmfb) and cmfbl_NAME (its moved gates) after the OTA's
# own ports, and the ladder gets the unit's probes vprobe_NAME and iprobe_NAME at AC 0.
# Returns a dict of text and nodes, an ordered dict of each node's units.
proc cmloop::probe_ladder {text ports} {
    set lines [otabench::logical_lines $text]
    lassign [span $lines ladder] first last
    set ports [lmap port $ports {string tolower $port}]
    set outp [lsearch -exact $ports outp]
    set outn [lsearch -exact $ports outn]
    if {$outp < 0 || $outn < 0} {
        error "the OTA has no port outp or outn"
    }
    set body [lrange $lines $first+1 $last-1]
    set nets [nets [lrange [otabench::fields [lindex $lines $first]] 2 end] $body]

    # Change every OTA instance, keeping the nets of each node
    set nodes {}
    set sides {}
    set copy {}
    set probes {}
    foreach line $body {
        set parts [instance $line]
        if {![llength $parts] || ![string equal -nocase [lindex $parts 2] ota]} {
            lappend copy $line
            continue
        }
        lassign $parts name pins model parameters
        if {[llength $pins] != [llength $ports]} {
            error "instance $name has [llength $pins] pins, the OTA [llength $ports] ports"
        }
        set unit [string tolower [string range $name 1 end]]
        if {[lsearch -exact [concat {*}[dict values $nodes]] $unit] >= 0} {
            error "the ladder has two OTA instances named $name"
        }
        set plus [string tolower [lindex $pins $outp]]
        set minus [string tolower [lindex $pins $outn]]
        if {$plus eq $minus} {
            error "instance $name has both outputs on $plus"
        }
        set node [node_name $plus $minus]
        set pair [lsort [list $plus $minus]]
        if {[dict exists $sides $node] && [dict get $sides $node] ne $pair} {
            error "node $node stands for both [join [dict get $sides $node] { and }] and [join $pair { and }]"
        }
        dict set sides $node $pair
        foreach net $pair {
            dict for {other held} $sides {
                if {$other ne $node && $net in $held} {
                    error "net $net is a side of both node $other and node $node, which the bench does not know"
                }
            }
        }
        foreach net [list cmfb_$unit cmfbl_$unit] {
            if {[dict exists $nets $net]} {
                error "the ladder already has a net $net"
            }
        }
        dict lappend nodes $node $unit
        lappend copy [join [concat $name $pins cmfb_$unit cmfbl_$unit ota_loops $parameters]]
        lappend probes "vprobe_$unit cmfb_$unit cmfbl_$unit dc 0 ac 0" "iprobe_$unit 0 cmfb_$unit dc 0 ac 0"
    }
    if {![dict size $nodes]} {
        error "the ladder holds no instance of ota"
    }

    set result [lrange $lines 0 $first]
    lappend result {*}$copy "* Tian probes of every unit's CMFB loop" {*}$probes
    lappend result {*}[lrange $lines $last end]
    return [dict create text [join $result \n] nodes $nodes]
}

# Find the ladder's instance in the filter
proc cmloop::ladder_instance {text} {
    set lines [otabench::logical_lines $text]
    lassign [span $lines chanfilt] first last
    set found {}
    foreach line [lrange $lines $first+1 $last-1] {
        set parts [instance $line]
        if {[llength $parts] && [string equal -nocase [lindex $parts 2] ladder]} {
            lappend found [string tolower [lindex $parts 0]]
        }
    }
    if {[llength $found] != 1} {
        error "the filter holds [llength $found] instances of ladder, 1 expected"
    }
    return [lindex $found 0]
}

# Read the filter's ports in the order of its .subckt line
proc cmloop::filter_ports {text} {
    set lines [otabench::logical_lines $text]
    lassign [span $lines chanfilt] first last
    set ports [lmap port [lrange [otabench::fields [lindex $lines $first]] 2 end] {string tolower $port}]
    if {[lsearch -glob $ports *=*] >= 0} {
        error "subcircuit chanfilt has parameters on its .subckt line"
    }
    return $ports
}

# Break the CMFB loop of every OTA unit and probe the units inside the ladder
# Returns a dict of text, nodes, ladder (the ladder's instance in the filter), ports (the filter's) and moved.
proc cmloop::open_filter {text} {
    set ladder [ladder_instance $text]
    set ports [filter_ports $text]
    set opened [otabench::open_loops $text ota {{cmfb {ya yb}}}]
    set probed [probe_ladder [dict get $opened text] [lrange [dict get $opened ports] 0 end-2]]

    # Refuse an OTA unit that the ladder does not hold, since its loop would stay unprobed
    foreach line [otabench::logical_lines [dict get $probed text]] {
        set parts [instance $line]
        if {[llength $parts] && [string equal -nocase [lindex $parts 2] ota]} {
            error "instance [lindex $parts 0] outside the ladder is an OTA unit, which the bench does not know"
        }
    }
    return [dict create text [dict get $probed text] nodes [dict get $probed nodes] ladder $ladder \
        ports $ports moved [dict get [dict get $opened moved] cmfb]]
}

# Write the filter's instance line at the top level
proc cmloop::top_instance {ports} {
    variable top_nets
    set line "xdut"
    foreach port $ports {
        if {![dict exists $top_nets $port]} {
            error "the filter has a port $port that the bench does not know"
        }
        append line " " [dict get $top_nets $port]
    }
    return "$line chanfilt"
}

# Name the vectors of one unit's probe from the top level
proc cmloop::driven {ladder unit} {
    return "v(xdut.$ladder.cmfb_$unit)"
}

proc cmloop::moved {ladder unit} {
    return "v(xdut.$ladder.cmfbl_$unit)"
}

proc cmloop::current {ladder unit} {
    return "i(v.xdut.$ladder.vprobe_$unit)"
}

# Write the runs of every node at every code, each node's units together, voltage then current
proc cmloop::probe_runs {nodes ladder codes sweep} {
    set saved {}
    dict for {node units} $nodes {
        foreach unit $units {
            lappend saved [driven $ladder $unit] [moved $ladder $unit] [current $ladder $unit]
        }
    }
    set runs "save [join $saved { }]\n"
    foreach {bias code} $codes {
        append runs "\n* Set code $code\nalter vcode dc = $code\n"
        dict for {node units} $nodes {
            set voltages {}
            set currents {}
            foreach unit $units {
                lappend voltages [driven $ladder $unit] [moved $ladder $unit]
                lappend currents [current $ladder $unit]
            }
            append runs "\n* Probe node $node at code $code, voltage then current\n"
            foreach unit $units {
                append runs "alter @v.xdut.$ladder.vprobe_$unit\[acmag\] = 1\n"
            }
            append runs "ac $sweep\nwrdata ${bias}_${node}_v.txt [join $voltages { }]\n"
            foreach unit $units {
                append runs "alter @v.xdut.$ladder.vprobe_$unit\[acmag\] = 0\n"
                append runs "alter @i.xdut.$ladder.iprobe_$unit\[acmag\] = 1\n"
            }
            append runs "ac $sweep\nwrdata ${bias}_${node}_i.txt [join $currents { }]\n"
            foreach unit $units {
                append runs "alter @i.xdut.$ladder.iprobe_$unit\[acmag\] = 0\n"
            }
        }
    }
    return $runs
}

# Write the deck of the filter with its probed ladder in cells
proc cmloop::deck {header cells codebits ports nodes ladder codes sweep options} {
    return [string map [list @HEADER@ $header @CELLS@ $cells @BITS@ $codebits @INSTANCE@ [top_instance $ports] \
        @OPTIONS@ $options @RUNS@ [probe_runs $nodes $ladder $codes $sweep]] {* Filter common-mode loop runs

.include @HEADER@
.include @CELLS@
.include @BITS@

* Supply
vsup vdd 0 dc {vdd}

* Reference currents into the pins, the PTAT one following the temperature
bip 0 iptat i = {iptat_ua*1e-6} * (temper + 273.15) / 300.15
iic 0 iconst dc {iconst_ua*1e-6}

* Code bits at CMOS levels from vcode
vcode code 0 dc 0
xbits vdd 0 code code[4] code[3] code[2] code[1] code[0] code_bits

* Inputs at vcm through 1 kOhm, 1 pF on each output, nothing on the inner nodes
rinp inp vcm 1k
rinn inn vcm 1k
cop outp 0 1p
con outn 0 1p

@INSTANCE@

.option @OPTIONS@

.control
set wr_vecnames
set wr_singlescale
@RUNS@.endc

.end
}]
}

# Average a list of complex values
proc cmloop::mean {values} {
    set sum {0.0 0.0}
    foreach value $values {
        set sum [otabench::add $sum $value]
    }
    return [otabench::scale $sum [expr {1.0 / [llength $values]}]]
}

# Take the loop gain of one node from its two probe runs, as {frequencies loop own}
# Every CMFB loop of the node's units closes through the node's common mode, so all of them are broken
# and excited together. For identical units the probe voltages and currents are equal by symmetry, and
# Tian's formula on their means is exact. own holds each unit's loop gain from its own probe in the
# same runs, whose spread shows how far the units differ.
proc cmloop::node_loop {folder bias node ladder units} {
    lassign [otabench::probe_tables $folder $bias $node] frequencies voltage vpath current ipath
    set driven {}
    set moved {}
    set currents {}
    set own {}
    foreach unit $units {
        set x [otabench::column $voltage [driven $ladder $unit] $vpath]
        set y [otabench::column $voltage [moved $ladder $unit] $vpath]
        set i [otabench::column $current [current $ladder $unit] $ipath]
        lappend driven $x
        lappend moved $y
        lappend currents $i
        dict set own $unit [otabench::tian_sweep $x $y $i]
    }
    set means {}
    foreach series [list $driven $moved $currents] {
        set result {}
        for {set k 0} {$k < [llength $frequencies]} {incr k} {
            lappend result [mean [lmap values $series {lindex $values $k}]]
        }
        lappend means $result
    }
    return [list $frequencies [otabench::tian_sweep {*}$means] $own]
}

# Find the least margin over every node and code, as {margin node bias frequency}
# margins is a dict of node, then bias, to {margin frequency}.
proc cmloop::least {margins} {
    set worst {}
    dict for {node biases} $margins {
        dict for {bias crossing} $biases {
            lassign $crossing margin frequency
            otabench::number $margin "margin of node $node at the $bias bias"
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $node $bias $frequency]
            }
        }
    }
    if {$worst eq ""} {
        error "no margins"
    }
    return $worst
}

# Least margin of a node's loop gain, as {margin frequency rise}
# With a node's CMFB loops opened, a CM path through the neighbouring units' inputs leaves one open-loop
# pole in the right half plane, from below 0.1 Hz to a few hundred hertz. The loop gain then starts on
# the negative real axis beyond -1 and its phase rises from -180 deg, a counterclockwise half-turn that is
# exactly the encirclement such a loop needs. The margins are taken above that rise, where the phase has
# come back over -135 deg. A low end under -135 deg must rise from there. One that falls by more than
# 10 deg, starts below -190 deg or has a gain under 1 is refused. rise is the frequency where the phase
# passes -135 deg on its rise, or 0 when the low end is above it already.
proc cmloop::margin {frequencies loop} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $loop]} {
        error "the loop sweep has [llength $frequencies] frequencies and [llength $loop] points"
    }
    set first [otabench::degrees [lindex $loop 0]]
    if {$first > 90.0} {
        set first [expr {$first - 360.0}]
    }
    if {$first >= -135.0} {
        return [concat [otabench::worst_crossing $frequencies $loop] 0]
    }
    set gain [otabench::magnitude [lindex $loop 0]]
    if {$first < -190.0 || $gain <= 1.0} {
        error [format "the loop phase is %.1f deg at %g Hz with a gain of %.3g, so the feedback is not negative there" \
            $first [lindex $frequencies 0] $gain]
    }

    # Follow the phase up until it passes -135 deg
    set previous $first
    for {set index 1} {$index < [llength $loop]} {incr index} {
        set phase [otabench::degrees [lindex $loop $index]]
        while {$phase - $previous > 180.0} {
            set phase [expr {$phase - 360.0}]
        }
        while {$phase - $previous < -180.0} {
            set phase [expr {$phase + 360.0}]
        }
        if {$phase < $first - 10.0 || $phase < -190.0} {
            error [format "the loop phase falls from %.1f deg at %g Hz to %.1f deg at %g Hz, so the feedback is not negative at low frequencies" \
                $first [lindex $frequencies 0] $phase [lindex $frequencies $index]]
        }
        if {$phase >= -135.0} {
            break
        }
        set previous $phase
    }
    if {$index >= [llength $loop] - 1} {
        error [format "the loop phase never rises above -135 deg from %.1f deg at %g Hz" $first [lindex $frequencies 0]]
    }
    return [concat [otabench::worst_crossing [lrange $frequencies $index end] [lrange $loop $index end]] [lindex $frequencies $index]]
}

# Shared setup and procedures of the bench tests

source [file join $root benches ota_measure.tcl]
set cases [file join $root tests cases]
set post [file join $root benches ota_post.tcl]
set netlist [file join $root build netlist ota.spice]
set bias_netlist [file join $root build netlist bias.spice]
set env(OMP_NUM_THREADS) 1

# Make a scratch folder beside the system's temporary files
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] benches_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set serial 0

# Run ngspice in the kit's HSPICE mode, as sign-off does
set fh [open [file join $scratch .spiceinit] w]
puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $fh
set env(SPICE_USERINIT_DIR) $scratch

set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * 600e3}]
set node 10e-12

# Read and write whole files
proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc spill {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Make a fresh folder under the scratch folder
proc folder {name} {
    set path [file join $::scratch [incr ::serial]_$name]
    file mkdir $path
    return $path
}

# Read the limits of the rows in signoff/ota.toml
proc row_limits {} {
    set limits {}
    set name {}
    foreach line [split [slurp [file join $::root signoff ota.toml]] \n] {
        if {[string trim $line] eq {[[spec]]}} {
            set name {}
        } elseif {[regexp {^name = "(\w+)"} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^(figure|min|max) = "?([^"]+)"?$} $line -> key value]} {
            dict set limits $name $key $value
        }
    }
    return $limits
}

# Tell whether a value lies outside a row's limits
proc outside {row value} {
    set limits [dict get [row_limits] $row]
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return 1
    }
    if {[dict exists $limits max] && $value > [dict get $limits max]} {
        return 1
    }
    return 0
}

# Run ngspice on a deck in a folder and fail on any error line
proc simulate {deck folder} {
    puts "  ngspice [file tail $deck] in [file tail $folder]"
    flush stdout
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|error:|simulation\(s\) aborted|Timestep too small} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "ngspice failed: $message (see $log)"
    }
    return $text
}

# Run a bench's post in a folder and return what it prints
proc post_output {bench folder {home {}}} {
    if {$home eq ""} {
        set home $::root
    }
    set here [pwd]
    cd $home
    set status [catch {exec [info nameofexecutable] $::post $bench $folder 2>@1} output]
    cd $here
    if {$status} {
        error "post failed: $output"
    }
    return $output
}

# Take the name = value lines of a post's output as a dict
proc printed {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Run a bench's post in a folder and return its figures as a dict
proc figures {bench folder {home {}}} {
    return [printed [post_output $bench $folder $home]]
}

# Parameters of the behavioural stand-in
set standin {
    gm0 20e-6 pole_tau 0 zero_tau 0 cubic 0 gout 2e-9 cm_offset 3e-3
    detector_gm 10e-6 cmfb_r 100e3 cmfb_c 1e-12 drive_gm 10e-6
    pair_vds_a 0.27 pair_vds_b 0.28 source_drop_a 0.31 source_drop_b 0.33
    gate_tau 1e-15 nboost_a 15 nboost_b 20 pboost_a 12 pboost_b 30
    pair_source_n 0.5 pair_source_p 0.35 boa_room 0.2 bob_room 0.15
}

# Parameters of the bias cell stand-in
set bias_standin {bias_nominal_ua 6.8 bias_low 0.8 bias_span 1.5 bias_phi 0.814}

# Parameter line of the bias cell stand-in
proc bias_standin_params {} {
    set text ".param"
    dict for {name value} $::bias_standin {
        append text [format " %s=%.12g" $name $value]
    }
    return "$text\n"
}

# Lines that include the bias cell stand-in with its parameters
proc bias_standin_text {} {
    return ".include [file join $::cases bench_bias_standin.sp]\n[bias_standin_params]"
}

# Current of the bias cell stand-in at a code, at 27 C and the nominal reference currents
proc code_current {code} {
    dict with ::bias_standin {
        return [expr {$bias_nominal_ua * 1e-6 * $bias_low * pow($bias_span, $code / 31.0)}]
    }
}

# Write a copy of a bench deck with its includes made whole and the OTA replaced
# A deck that includes the bias cell gets the bias stand-in unless another replacement is given.
proc bench_deck {bench folder dut {bias {}}} {
    set text [slurp [file join $::root benches ota_$bench.sp]]
    set swaps [list ".include ota_bias.sp\n" ".include [file join $::root benches ota_bias.sp]\n" \
        ".include ../build/netlist/ota.spice\n" $dut]
    set line ".include ../build/netlist/bias.spice\n"
    if {[string first $line $text] >= 0} {
        lappend swaps $line [expr {$bias eq "" ? [bias_standin_text] : $bias}]
    }
    foreach {from to} $swaps {
        if {[string first $from $text] < 0} {
            error "ota_$bench.sp has no line [string trim $from]"
        }
        set text [string map [list $from $to] $text]
    }
    return [spill [file join $folder deck.sp] $text]
}

# Write a bench deck that holds the stand-in
proc standin_deck {bench folder changes} {
    set params ".param"
    dict for {name value} [dict merge $::standin $changes] {
        append params [format " %s=%.12g" $name $value]
    }
    return [bench_deck $bench $folder ".include [file join $::cases bench_standin.sp]\n$params\n"]
}

# Run a bench on the stand-in and return its figures
proc standin_run {bench name changes} {
    set folder [folder $name]
    simulate [standin_deck $bench $folder $changes] $folder
    return [figures $bench $folder]
}

# Stand-in pole or zero for a gm phase in degrees
proc time_constant {degrees} {
    return [expr {tan(abs($degrees) * $::pi / 180.0) / $::omega}]
}

# Lead in degrees from an output conductance on the node
proc conductance_lead {gout} {
    return [expr {$gout / ($::omega * $::node) * 180.0 / $::pi}]
}

# Cubic coefficient for a compression amplitude
proc cubic_for {amplitude} {
    return [expr {(1.0 - pow(10.0, -1.0 / 20.0)) / (0.75 * $amplitude * $amplitude)}]
}

# Check a figure against its hand value
proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name not printed"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, hand value $expected"
    }
    return ok
}

# Run a case, or report it as a listed miss
proc check {name description body} {
    if {![dict exists $::misses $name]} {
        uplevel 1 [list test $name $description -body $body -result ok]
        return
    }
    set status [catch {uplevel #0 $body} result]
    if {$status in {0 2} && $result eq "ok"} {
        uplevel 1 [list test $name "$description (listed miss now passes: take it off the list)" -body {return passes} -result ok]
    } else {
        puts "listed miss $name: [dict get $::misses $name] (got: $result)"
    }
}

# Make a project folder that holds only a gm prediction
proc predict_home {text} {
    set home [folder predict]
    file mkdir [file join $home spec]
    if {$text ne ""} {
        spill [file join $home spec ota_predict.tsv] $text
    }
    return $home
}

# Read a SPICE number with its scale suffix
proc spice_value {text} {
    if {![regexp -nocase {^([-+0-9.e]+)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "not a SPICE value: $text"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]])}]
}

# Read the nominal bias current of ota_bias.sp
proc nominal_bias {} {
    set text [slurp [file join $::root benches ota_bias.sp]]
    if {![regexp -line {^\.subckt ota_bias .*\mib=(\S+)} $text -> value]} {
        error "ota_bias.sp gives no ib"
    }
    return [spice_value $value]
}

# Run a bench script on a netlist in a folder at tt, as {status output figures}
proc script_bench {script folder netlist {arguments {}}} {
    set path [spill [file join $folder cells.spice] $netlist]
    set header [spill [file join $folder header.spice] \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n.param vdd=1.2\n.param iptat_ua=25.0 iconst_ua=50.0\n"]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_NETLIST $path SIGNOFF_HEADER $header SIGNOFF_DIR $folder]
    puts "  [join [concat $script $arguments] { }] in [file tail $folder]"
    flush stdout
    set here [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] [file join $::root benches $script] {*}$arguments 2>@1} output]
    cd $here
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        unset ::env($name)
    }
    array set ::env $saved
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return [list $status $output $result]
}

proc loops_bench {folder netlist} {
    return [script_bench ota_loops.tcl $folder $netlist]
}

proc break_bench {folder netlist arguments} {
    return [script_bench ota_break.tcl $folder $netlist $arguments]
}

# Run the offset post, keeping the signed offsets that it prints for each bias
proc offset_figures {folder} {
    set output [post_output offset $folder]
    set result [printed $output]
    foreach line [split $output \n] {
        if {[regexp {^bias (\w+): common-mode offset (\S+) mV, differential offset (\S+) mV$} $line -> bias common differential]} {
            dict set result cm_$bias $common
            dict set result dm_$bias $differential
        }
    }
    return $result
}

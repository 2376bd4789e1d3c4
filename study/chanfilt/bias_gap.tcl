# Tune bench rows on the filter against the ladder with testbench bias

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib dac.tcl]
source [file join $root lib map.tcl]
source [file join $root lib tune.tcl]
source [file join $root lib drift.tcl]
source [file join $root study chanfilt sim_output.tcl]

set runs ""
set drift ""
set sampled {}
set cores 2
set usage "usage: tclsh study/chanfilt/bias_gap.tcl \[--runs FOLDER \[--samples CORNER,...\]\] \[--drift FOLDER\] \[--jobs N\]"
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    set value [lindex $argv $index+1]
    if {$argument in {--runs --drift} && $value ne ""} {
        set [string range $argument 2 end] [file normalize $value]
        incr index
    } elseif {$argument eq "--samples" && $value ne ""} {
        set sampled [split $value ,]
        incr index
    } elseif {$argument eq "--jobs" && [string is integer -strict $value] && $value > 0} {
        set cores $value
        incr index
    } else {
        puts stderr $usage
        exit 2
    }
}
if {$runs eq "" && $drift eq ""} {
    puts stderr $usage
    exit 2
}

set folder [file join $root build study bias_gap]
set corner_names {tt ss_cold ss_hot ff_cold ff_hot}
set last_code 31

# Codes the ladder calibrated to with testbench bias (run t1, gm-C ladder guide)
set ladder_codes {tt 13 ss_cold 26 ss_hot 26 ff_cold 1 ff_hot 1}

# Settings of the ladder with sources: unit currents (ideal DAC or the cell's) and the references
# taken from the cell (the others from the OTA benches' stand-ins)
set settings {
    ideal {current ideal refs {}}
    current {current cell refs {}}
    vcm {current ideal refs vcm}
    vrefn {current ideal refs vrefn}
    vrefp {current ideal refs vrefp}
    refs {current ideal refs {vcm vrefn vrefp}}
    both {current cell refs {vcm vrefn vrefp}}
}
set shown {ideal current vcm vrefn vrefp refs both cell}

set code_sources "
vcode code 0 dc 17
.include [file join $root benches code_bits.sp]
xbits vdd 0 code code\[4\] code\[3\] code\[2\] code\[1\] code\[0\] code_bits
"

set common {
vsup vdd 0 dc {vdd}
vid vid 0 dc 0 ac 1
eip inp vcm vid 0 0.5
ein inn vcm vid 0 -0.5
cop outp 0 1p
con outn 0 1p
.option klu
}

# Sweep the tune bench's grid and print the gains of the four figures to a file
proc sweep_lines {file} {
    list "ac lin 179 10k 900k" "let gdb = db(v(outp) - v(outn))" "let g10 = gdb\[0\]" "let g615 = gdb\[121\]" \
        "let g640 = gdb\[126\]" "let g900 = gdb\[178\]" "print g10 g615 g640 g900 > $file"
}

proc say {text} {
    puts $text
    flush stdout
}

# Ports of a subcircuit, from its .subckt line and continuations
proc ports_of {text name} {
    set body [::bbs::map::subcircuit $text $name]
    regsub -all {\n\+} $body " " body
    lrange [lindex [split $body \n] 0] 2 end
}

# A bench run's deck split around its own body: models and cells, then signoff's parameters
proc deck_frame {run} {
    set text [::bbs::files::slurp [file join $run run.sp] "bench deck"]
    set start [string first "\n.include cells.spice\n" $text]
    set end [string first "\n.endc\n" $text]
    if {$start < 0 || $end < 0} {
        error "[relative $run]/run.sp is not a tune or drift deck"
    }
    set start [expr {$start + [string length "\n.include cells.spice\n"]}]
    list [string range $text 0 $start-1] [string range $text $end+7 end]
}

proc write_deck {here run body} {
    file mkdir $here
    lassign [deck_frame $run] head tail
    file copy -force [file join $run cells.spice] [file join $here cells.spice]
    file copy -force [file join [file dirname [file dirname [file dirname $run]]] spice .spiceinit] \
        [file join $here .spiceinit]
    set fh [open [file join $here run.sp] w]
    puts -nonewline $fh "$head$body\n$tail"
    close $fh
}

# Set the code and the temperature of one point {code temp}
proc point_lines {point} {
    lassign $point code temp
    list "alter vcode dc = $code" "set temp = $temp"
}

proc point_name {point} {
    join $point _
}

# Sweep of a point: the tune bench's grid with the gains of the four figures, or 1 kHz steps for the 3 dB point
proc sweep {kind file} {
    if {$kind eq "rows"} {
        return [sweep_lines $file]
    }
    if {$kind eq "op"} {
        return {}
    }
    list "ac lin 891 10k 900k" "let gdb = db(v(outp) - v(outn))" "wrdata $file gdb"
}

# Filter with the bias cell and the ladder joined through ammeters: the references and every unit current
# The ladder comes first, as in chanfilt, so that a sample's header draws the same mismatch.
proc cell_deck {here run points kind} {
    global code_sources common
    set cells [::bbs::files::slurp [file join $run cells.spice] "bench cells"]
    set bias_ports [ports_of $cells bias]
    set ladder_ports [ports_of $cells ladder]
    set units [lmap port [lsearch -all -inline -glob $bias_ports ibias_*] {string range $port 6 end}]

    set lines [list $common "bip 0 iptat i = {iptat_ua*1e-6} * (temper + 273.15) / 300.15" \
        "iic 0 iconst dc {iconst_ua*1e-6}" $code_sources]
    lappend lines "xladder [join [lmap port $ladder_ports {expr {$port eq "vss" ? 0 : $port}}]] ladder"
    set pins {}
    foreach port $bias_ports {
        lappend pins [expr {[string match ibias_* $port] ? "c_$port" : ($port eq "vss" ? 0 : $port)}]
    }
    lappend lines "xbias [join $pins] bias"
    foreach unit $units {
        lappend lines "vm_$unit c_ibias_$unit ibias_$unit dc 0"
    }

    set names {vcm_v vrefn_v vrefp_v idd_ua}
    set measure [list "let vcm_v = v(vcm)" "let vrefn_v = v(vrefn)" "let vrefp_v = v(vrefp)" "let idd_ua = -1e6 * i(vsup)"]
    foreach unit $units {
        lappend names i_$unit
        lappend measure "let i_$unit = 1e6 * i(vm_$unit)"
    }
    set control [list .control set\ wr_vecnames set\ wr_singlescale]
    foreach point $points {
        set name [point_name $point]
        lappend control {*}[point_lines $point] op {*}$measure "print [join $names] > op_$name.txt" \
            {*}[sweep $kind ac_cell_$name.txt]
    }
    lappend control .endc
    write_deck $here $run [join [concat $lines $control] \n]
    return $here
}

# Ladder alone with sources on every bias pin, switched between the settings by the control block
proc source_deck {here run corner points ops kind} {
    global common root settings
    set cells [::bbs::files::slurp [file join $run cells.spice] "bench cells"]
    set ladder_ports [ports_of $cells ladder]
    set units [lmap port [lsearch -all -inline -glob $ladder_ports ibias_*] {string range $port 6 end}]
    set refs [::bbs::map::subcircuit [::bbs::files::slurp [file join $root benches ota_bias.sp] "bench bias"] ota_refs]

    set lines [list $common $refs "vcode code 0 dc 17" "vrn_f rn_f 0 dc 0.44" "vrp_f rp_f 0 dc 0.9" \
        "vcm_f cm_f 0 dc 0.6" "vrep_u rep_u 0 dc 6.8" "grep vdd cm_s rep_u 0 0.5u" "xrefs vdd 0 cm_s rn_s rp_s ota_refs"]
    foreach {net short} {vrefn rn vrefp rp vcm cm} {
        lappend lines "vsel_$short sel_$short 0 dc 1" \
            "b$short $net 0 v = v(sel_$short) * v(${short}_s) + (1 - v(sel_$short)) * v(${short}_f)"
    }
    foreach unit $units {
        lappend lines "vu_$unit u_$unit 0 dc 6.8" "gb_$unit vdd ibias_$unit u_$unit 0 1u"
    }
    lappend lines "xladder [join [lmap port $ladder_ports {expr {$port eq "vss" ? 0 : $port}}]] ladder"

    set control [list .control set\ wr_vecnames set\ wr_singlescale]
    foreach point $points {
        lassign $point code temp
        set name [point_name $point]
        set op [dict get $ops $name]
        set ideal [ideal_current $corner $code $temp]
        set mean [mean_current $op]
        foreach {setting choice} $settings {
            set cell_current [expr {[dict get $choice current] eq "cell"}]
            lappend control {*}[point_lines $point]
            foreach {net short} {vrefn rn vrefp rp vcm cm} {
                lappend control "alter vsel_$short dc = [expr {$net in [dict get $choice refs] ? 0 : 1}]"
            }
            lappend control "alter vrn_f dc = [dict get $op vrefn_v]" "alter vrp_f dc = [dict get $op vrefp_v]" \
                "alter vcm_f dc = [dict get $op vcm_v]" "alter vrep_u dc = [expr {$cell_current ? $mean : $ideal}]"
            foreach unit $units {
                lappend control "alter vu_$unit dc = [expr {$cell_current ? [dict get $op i_$unit] : $ideal}]"
            }
            if {$setting eq "ideal"} {
                lappend control op "let vcm_v = v(cm_s)" "let vrefn_v = v(rn_s)" "let vrefp_v = v(rp_s)" \
                    "print vcm_v vrefn_v vrefp_v > standin_$name.txt"
            }
            lappend control {*}[sweep $kind ac_${setting}_$name.txt]
        }
    }
    lappend control .endc
    write_deck $here $run [join [concat $lines $control] \n]
    return $here
}

# Unit current (uA) of the ideal DAC and reference mix at a corner and a temperature
proc ideal_current {corner code temp} {
    global root
    set spec [::bbs::dac::read_spec [file join $root spec dac.tsv]]
    set corners [::bbs::corners::read [file join $root signoff chanfilt.limits.toml]]
    set ratio [lindex [::bbs::dac::ratios [dict get $spec span] [dict get $spec low]] $code]
    set mix [::bbs::dac::mix [::bbs::corners::get $corners $corner] $spec [dict get $spec phi] $temp]
    expr {[dict get $spec nominal_ua] * $ratio * $mix}
}

proc mean_current {op} {
    set values [dict values [dict filter $op key i_*]]
    expr {[::tcl::mathop::+ {*}$values] / [llength $values]}
}


# Values printed as 'name = number', one a line
proc read_values {path} {
    set result {}
    foreach line [split [string trim [::bbs::files::slurp $path "printed values"]] \n] {
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            error "[relative $path]: '$line' is not 'name = number'"
        }
        dict set result $name [finite $value "[relative $path]: $name"]
    }
    return $result
}

# Rows of a point in one setting: calibration figure against code 31 of the same setting, and attenuations
proc rows {here setting point} {
    global last_code
    lassign $point code temp
    set gains [read_values [file join $here ac_${setting}_[point_name $point].txt]]
    set top [read_values [file join $here ac_${setting}_[point_name [list $last_code $temp]].txt]]
    list [expr {[dict get $top g640] - [dict get $gains g640]}] \
        [expr {[dict get $gains g10] - [dict get $gains g615]}] [expr {[dict get $gains g10] - [dict get $gains g900]}]
}

# 3 dB point (kHz) of a point in one setting
proc three_db_khz {here setting point} {
    lassign [::bbs::drift::read_sweep [file join $here ac_${setting}_[point_name $point].txt]] frequencies gains
    expr {[::bbs::drift::three_db $frequencies $gains] / 1e3}
}

proc corner_temp {corner} {
    global root
    dict get [::bbs::corners::get [::bbs::corners::read [file join $root signoff chanfilt.limits.toml]] $corner] temp
}

# Print the cell's references and currents at each point beside the stand-ins and the ideal DAC
proc report_bias {corner base points} {
    foreach point $points {
        lassign $point code temp
        set name [point_name $point]
        set op [read_values [file join $base cell op_$name.txt]]
        set standin [read_values [file join $base sources standin_$name.txt]]
        set ideal [ideal_current $corner $code $temp]
        set currents [dict values [dict filter $op key i_*]]
        set mean [mean_current $op]
        set spread [expr {([::tcl::mathfunc::max {*}$currents] - [::tcl::mathfunc::min {*}$currents]) / $mean * 100}]
        say [format "  code %2d at %3d C: unit current %.4f uA, ideal %.4f uA (%+.2f%%), spread over units %.3f%%" \
            $code $temp $mean $ideal [expr {($mean / $ideal - 1) * 100}] $spread]
        say [format "                   vcm %.4f V (stand-in %.4f), vrefn %.4f V (%.4f), vrefp %.4f V (%.4f)" \
            [dict get $op vcm_v] [dict get $standin vcm_v] [dict get $op vrefn_v] [dict get $standin vrefn_v] \
            [dict get $op vrefp_v] [dict get $standin vrefp_v]]
    }
}

proc ops_of {base points} {
    set ops {}
    foreach point $points {
        dict set ops [point_name $point] [read_values [file join $base cell op_[point_name $point].txt]]
    }
    return $ops
}

# Cell decks first, whose figures the source decks take
set plan {}
set decks {}
foreach corner [expr {$runs eq "" ? {} : $corner_names}] {
    set run [file join $runs spec tune $corner]
    set found [::bbs::tune::replay [::bbs::tune::read_visits [file join $run tune.txt]]]
    set filter_code [dict get $found cal_code]
    set temp [corner_temp $corner]
    set points [lmap code [lsort -integer -unique [list [dict get $ladder_codes $corner] $filter_code $last_code]] {
        list $code $temp
    }]
    dict set plan rows_$corner [list run $run kind rows corner $corner filter_code $filter_code points $points \
        base [file join $folder rows $corner]]
}
foreach corner [expr {$runs eq "" ? {} : $sampled}] {
    foreach run [lsort -dictionary [glob -nocomplain -type d [file join $runs spec tune ${corner}_sample_*]]] {
        set code [dict get [::bbs::tune::replay [::bbs::tune::read_visits [file join $run tune.txt]]] cal_code]
        dict set plan samples_[file tail $run] [list run $run kind op corner $corner filter_code $code \
            points [list [list $code [corner_temp $corner]]] base [file join $folder samples [file tail $run]]]
    }
}

# The drift bench sets its own temperatures, so corners that differ only in temperature give the same run
set seen {}
if {$drift ne ""} {
    set corners [::bbs::corners::read [file join $root signoff chanfilt.limits.toml]]
    foreach run [lsort [glob -nocomplain -type d [file join $drift spec drift *]]] {
        set corner [file tail $run]
        set same [dict remove [::bbs::corners::get $corners $corner] line name temp]
        if {[dict exists $seen $same]} {
            say "drift at $corner is the run at [dict get $seen $same]"
            continue
        }
        dict set seen $same $corner
        set code [dict get [::bbs::tune::replay [::bbs::tune::read_visits [file join $run tune.txt]]] cal_code]
        set points [lmap temp $::bbs::drift::temperatures {list $code $temp}]
        dict set plan drift_$corner [list run $run kind drift corner $corner filter_code $code points $points \
            base [file join $folder drift $corner]]
    }
}

# A deck that already ran to the end is kept; delete its folder to run it again
proc finished {here} {
    set rc [file join $here rc]
    if {[file exists $rc] && [string trim [::bbs::files::slurp $rc "return code"]] eq "0"} {
        say "kept: [relative $here]"
        return 1
    }
    return 0
}

dict for {key job} $plan {
    set here [file join [dict get $job base] cell]
    if {![finished $here]} {
        lappend decks [cell_deck $here [dict get $job run] [dict get $job points] [dict get $job kind]]
    }
}
run_decks $decks $cores
set decks {}
dict for {key job} $plan {
    if {[dict get $job kind] eq "op"} {
        continue
    }
    set base [dict get $job base]
    if {![finished [file join $base sources]]} {
        lappend decks [source_deck [file join $base sources] [dict get $job run] [dict get $job corner] \
            [dict get $job points] [ops_of $base [dict get $job points]] [dict get $job kind]]
    }
}
run_decks $decks $cores

# Report
dict for {key job} $plan {
    dict with job {}
    if {$kind eq "op"} {
        set name [point_name [lindex $points 0]]
        set op [read_values [file join $base cell op_$name.txt]]
        set recorded [dict get [::bbs::tune::read_visits [file join $run tune.txt]] result]
        set same [expr {abs([dict get $op vcm_v] - [dict get $recorded vcm_v]) < 1e-6
            && abs([dict get $op idd_ua] / [dict get $recorded idd_ua] - 1) < 1e-4}]
        set currents [dict values [dict filter $op key i_*]]
        set mean [mean_current $op]
        set square 0.0
        foreach current $currents {
            set square [expr {$square + ($current - $mean) ** 2}]
        }
        set sigma [expr {sqrt($square / ([llength $currents] - 1)) / $mean * 100}]
        set ideal [ideal_current $corner $filter_code [corner_temp $corner]]
        say [format "[file tail $run]: code %2d, unit current %+.2f%% from the ideal DAC, sigma over units %.3f%%, vcm %.4f V, %s" \
            $filter_code [expr {($mean / $ideal - 1) * 100}] $sigma [dict get $op vcm_v] \
            [expr {$same ? "vcm and supply current as the tune run" : "NOT the tune run's draw"}]]
        continue
    }
    if {$kind eq "rows"} {
        set ladder_code [dict get $ladder_codes $corner]
        say "\n$corner: ladder code $ladder_code, filter code $filter_code"
        report_bias $corner $base $points
        foreach point $points {
            if {[lindex $point 0] == $last_code} {
                continue
            }
            foreach setting $shown {
                set here [file join $base [expr {$setting eq "cell" ? "cell" : "sources"}]]
                lassign [rows $here $setting $point] cal a615 a900
                say [format "  code %2d %-8s cal_tone %6.3f dB  atten_615 %7.3f dB  atten_900 %6.2f dB" \
                    [lindex $point 0] $setting $cal $a615 $a900]
            }
        }
    } else {
        say "\ndrift at $corner, code $filter_code"
        report_bias $corner $base $points
        foreach setting $shown {
            set here [file join $base [expr {$setting eq "cell" ? "cell" : "sources"}]]
            set f3 {}
            foreach point $points {
                dict set f3 [lindex $point 1] [three_db_khz $here $setting $point]
            }
            set move [::bbs::drift::largest_move $f3]
            say [format "  %-8s f3 %s kHz, drift %.2f kHz at %d C" $setting \
                [join [lmap {temp value} $f3 {format "%d C %.2f" $temp $value}] ", "] [dict get $move drift] [dict get $move temp]]
        }
    }
}

# Tune bench rows on the filter against the ladder with testbench bias

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib dac.tcl]
source [file join $root lib map.tcl]
source [file join $root lib tune.tcl]
source [file join $root study chanfilt sim_output.tcl]

set runs ""
set cores 2
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    set value [lindex $argv $index+1]
    if {$argument eq "--runs" && $value ne ""} {
        set runs [file normalize $value]
        incr index
    } elseif {$argument eq "--jobs" && [string is integer -strict $value] && $value > 0} {
        set cores $value
        incr index
    } else {
        puts stderr "usage: tclsh study/chanfilt/bias_gap.tcl --runs FOLDER \[--jobs N\]"
        exit 2
    }
}
if {$runs eq ""} {
    puts stderr "usage: tclsh study/chanfilt/bias_gap.tcl --runs FOLDER \[--jobs N\]"
    exit 2
}

set folder [file join $root build study bias_gap]
set corner_names {tt ss_cold ss_hot ff_cold ff_hot}
set last_code 31

# Codes the ladder calibrated to with testbench bias (run t1, gm-C ladder guide)
set ladder_codes {tt 13 ss_cold 26 ss_hot 26 ff_cold 1 ff_hot 1}

# Settings of the ladder with sources: unit currents (ideal DAC or the cell's) and references
# (the OTA benches' stand-ins or the cell's)
set settings {
    ideal {current ideal refs standin}
    current {current cell refs standin}
    refs {current ideal refs cell}
    both {current cell refs cell}
}

set code_sources {
vcode code 0 dc 17
bc4 code[4] 0 v = {vdd} * floor((v(code) + 0.5) / 16)
bc3 code[3] 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc2 code[2] 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc1 code[1] 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc0 code[0] 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
}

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

# The corner's tune deck split around its own body: models and cells, then signoff's parameters
proc deck_frame {corner} {
    global runs
    set text [::bbs::files::slurp [file join $runs spec tune $corner run.sp] "tune deck"]
    set start [string first "\n.include cells.spice\n" $text]
    set end [string first "\n.endc\n" $text]
    if {$start < 0 || $end < 0} {
        error "[relative [file join $runs spec tune $corner]]/run.sp is not a tune deck"
    }
    set start [expr {$start + [string length "\n.include cells.spice\n"]}]
    list [string range $text 0 $start-1] [string range $text $end+7 end]
}

proc write_deck {here corner body} {
    global runs
    file mkdir $here
    lassign [deck_frame $corner] head tail
    file copy -force [file join $runs spec tune $corner cells.spice] [file join $here cells.spice]
    file copy -force [file join $runs spice .spiceinit] [file join $here .spiceinit]
    set fh [open [file join $here run.sp] w]
    puts -nonewline $fh "$head$body\n$tail"
    close $fh
}

# Filter with the bias cell and the ladder joined through ammeters: the references and every unit current
proc cell_deck {corner codes} {
    global folder runs code_sources common
    set cells [::bbs::files::slurp [file join $runs spec tune $corner cells.spice] "tune cells"]
    set bias_ports [ports_of $cells bias]
    set ladder_ports [ports_of $cells ladder]
    set units [lmap port [lsearch -all -inline -glob $bias_ports ibias_*] {string range $port 6 end}]

    set lines [list $common "bip 0 iptat i = {iptat_ua*1e-6} * (temper + 273.15) / 300.15" \
        "iic 0 iconst dc {iconst_ua*1e-6}" $code_sources]
    set pins {}
    foreach port $bias_ports {
        lappend pins [expr {[string match ibias_* $port] ? "c_$port" : ($port eq "vss" ? 0 : $port)}]
    }
    lappend lines "xbias $pins bias"
    foreach unit $units {
        lappend lines "vm_$unit c_ibias_$unit ibias_$unit dc 0"
    }
    lappend lines "xladder [lmap port $ladder_ports {expr {$port eq "vss" ? 0 : $port}}] ladder"

    set names {vcm_v vrefn_v vrefp_v}
    set measure [list "let vcm_v = v(vcm)" "let vrefn_v = v(vrefn)" "let vrefp_v = v(vrefp)"]
    foreach unit $units {
        lappend names i_$unit
        lappend measure "let i_$unit = 1e6 * i(vm_$unit)"
    }
    set control [list .control]
    foreach code $codes {
        lappend control "alter vcode dc = $code" op {*}$measure "print [join $names] > op_$code.txt" \
            {*}[sweep_lines ac_cell_$code.txt]
    }
    lappend control .endc
    set here [file join $folder $corner cell]
    write_deck $here $corner [join [concat $lines $control] \n]
    return $here
}

# Ladder alone with sources on every bias pin, switched between the settings by the control block
proc source_deck {corner codes ops} {
    global folder runs common root settings
    set cells [::bbs::files::slurp [file join $runs spec tune $corner cells.spice] "tune cells"]
    set ladder_ports [ports_of $cells ladder]
    set units [lmap port [lsearch -all -inline -glob $ladder_ports ibias_*] {string range $port 6 end}]
    set refs [::bbs::map::subcircuit [::bbs::files::slurp [file join $root benches ota_bias.sp] "bench bias"] ota_refs]

    set lines [list $common $refs "vsel sel 0 dc 1" "vrn_f rn_f 0 dc 0.44" "vrp_f rp_f 0 dc 0.9" "vcm_f cm_f 0 dc 0.6" \
        "vrep_u rep_u 0 dc 3.4" "grep vdd cm_s rep_u 0 0.5u" "xrefs vdd 0 cm_s rn_s rp_s ota_refs" \
        "brn vrefn 0 v = v(sel) * v(rn_s) + (1 - v(sel)) * v(rn_f)" \
        "brp vrefp 0 v = v(sel) * v(rp_s) + (1 - v(sel)) * v(rp_f)" \
        "bcm vcm 0 v = v(sel) * v(cm_s) + (1 - v(sel)) * v(cm_f)"]
    foreach unit $units {
        lappend lines "vu_$unit u_$unit 0 dc 6.8" "gb_$unit vdd ibias_$unit u_$unit 0 1u"
    }
    lappend lines "xladder [lmap port $ladder_ports {expr {$port eq "vss" ? 0 : $port}}] ladder"

    set control [list .control]
    foreach code $codes {
        set op [dict get $ops $code]
        set ideal [ideal_current $corner $code]
        set mean [mean_current $op]
        foreach {name setting} $settings {
            set cell_current [expr {[dict get $setting current] eq "cell"}]
            lappend control "alter vsel dc = [expr {[dict get $setting refs] eq "standin" ? 1 : 0}]" \
                "alter vrn_f dc = [dict get $op vrefn_v]" "alter vrp_f dc = [dict get $op vrefp_v]" \
                "alter vcm_f dc = [dict get $op vcm_v]" "alter vrep_u dc = [expr {($cell_current ? $mean : $ideal) / 2}]"
            foreach unit $units {
                lappend control "alter vu_$unit dc = [expr {$cell_current ? [dict get $op i_$unit] : $ideal}]"
            }
            if {$name eq "ideal"} {
                lappend control op "let vcm_v = v(cm_s)" "let vrefn_v = v(rn_s)" "let vrefp_v = v(rp_s)" \
                    "print vcm_v vrefn_v vrefp_v > standin_$code.txt"
            }
            lappend control {*}[sweep_lines ac_${name}_$code.txt]
        }
    }
    lappend control .endc
    set here [file join $folder $corner sources]
    write_deck $here $corner [join [concat $lines $control] \n]
    return $here
}

# Unit current (uA) of the ideal DAC and reference mix at a corner
proc ideal_current {corner code} {
    global root
    set spec [::bbs::dac::read_spec [file join $root spec dac.tsv]]
    set corners [::bbs::corners::read [file join $root signoff chanfilt.limits.toml]]
    set ratio [lindex [::bbs::dac::ratios [dict get $spec span] [dict get $spec low]] $code]
    expr {[dict get $spec nominal_ua] * $ratio * [::bbs::dac::mix [::bbs::corners::get $corners $corner] $spec [dict get $spec phi]]}
}

proc mean_current {op} {
    set values [dict values [dict filter $op key i_*]]
    expr {[::tcl::mathop::+ {*}$values] / [llength $values]}
}

# Run ngspice in every folder, a few at a time, and fail on an error line
proc run_decks {folders} {
    global cores
    set waiting $folders
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $cores && [llength $waiting]} {
            set here [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            file delete [file join $here rc]
            exec sh -c "cd '$here' && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1; echo \$? > rc" &
            lappend running $here
            say "ngspice: [relative $here]"
        }
        after 1000
        set still {}
        foreach here $running {
            if {[file exists [file join $here rc]]} {
                set rc [string trim [::bbs::files::slurp [file join $here rc] "return code"]]
                set log [::bbs::files::slurp [file join $here run.log] "ngspice log"]
                if {$rc ne "0" || [regexp -line {^(Error|ERROR).*$} $log]} {
                    error "ngspice failed in [relative $here] (see run.log)"
                }
            } else {
                lappend still $here
            }
        }
        set running $still
    }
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

# Rows of a code in one setting: calibration figure against code 31 of the same setting, and attenuations
proc rows {here setting code} {
    global last_code
    set gains [read_values [file join $here ac_${setting}_$code.txt]]
    set top [read_values [file join $here ac_${setting}_$last_code.txt]]
    list [expr {[dict get $top g640] - [dict get $gains g640]}] \
        [expr {[dict get $gains g10] - [dict get $gains g615]}] [expr {[dict get $gains g10] - [dict get $gains g900]}]
}

# Cell decks first, whose figures the source decks take
set plan {}
set decks {}
foreach corner $corner_names {
    set found [::bbs::tune::replay [::bbs::tune::read_visits [file join $runs spec tune $corner tune.txt]]]
    set filter_code [dict get $found cal_code]
    set codes [lsort -integer -unique [list [dict get $ladder_codes $corner] $filter_code $last_code]]
    dict set plan $corner [list filter_code $filter_code codes $codes]
    lappend decks [cell_deck $corner $codes]
}
run_decks $decks

set decks {}
foreach corner $corner_names {
    set ops {}
    foreach code [dict get $plan $corner codes] {
        dict set ops $code [read_values [file join $folder $corner cell op_$code.txt]]
    }
    dict set plan $corner ops $ops
    lappend decks [source_deck $corner [dict get $plan $corner codes] $ops]
}
run_decks $decks

# Report
foreach corner $corner_names {
    set ladder_code [dict get $ladder_codes $corner]
    set filter_code [dict get $plan $corner filter_code]
    say "\n$corner: ladder code $ladder_code, filter code $filter_code"
    foreach code [dict get $plan $corner codes] {
        set op [dict get $plan $corner ops $code]
        set standin [read_values [file join $folder $corner sources standin_$code.txt]]
        set ideal [ideal_current $corner $code]
        set currents [dict values [dict filter $op key i_*]]
        set mean [mean_current $op]
        set spread [expr {([::tcl::mathfunc::max {*}$currents] - [::tcl::mathfunc::min {*}$currents]) / $mean * 100}]
        say [format "  code %2d: unit current %.4f uA, ideal %.4f uA (%+.2f%%), spread over units %.3f%%" \
            $code $mean $ideal [expr {($mean / $ideal - 1) * 100}] $spread]
        say [format "           vcm %.4f V (stand-in %.4f), vrefn %.4f V (%.4f), vrefp %.4f V (%.4f)" \
            [dict get $op vcm_v] [dict get $standin vcm_v] [dict get $op vrefn_v] [dict get $standin vrefn_v] \
            [dict get $op vrefp_v] [dict get $standin vrefp_v]]
    }
    foreach code [lsort -integer -unique [list $ladder_code $filter_code]] {
        foreach setting {ideal current refs both cell} {
            set here [file join $folder $corner [expr {$setting eq "cell" ? "cell" : "sources"}]]
            lassign [rows $here $setting $code] cal a615 a900
            say [format "  code %2d %-8s cal_tone %6.3f dB  atten_615 %7.3f dB  atten_900 %6.2f dB" $code $setting $cal $a615 $a900]
        }
    }
}

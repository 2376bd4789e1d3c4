# Planted fault tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib halving.tcl]
source [file join $root lib study.tcl]
set scratch [makeDirectory fault_scratch]
set halved_file [file join $root spec ota_halved.tsv]

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Halved devices of the small table as name, fingers and width
proc halved {rule} {
    set devices [bbs::devtable::read [file join $::root tests cases halving_small.tsv]]
    set result {}
    foreach device [bbs::halving::table $devices $rule] {
        lappend result [dict get $device name] [dict get $device m] [dict get $device w]
    }
    return $result
}

# Halving rule
test fault-halve-count {MB0 and MPFA stay whole, even counts halve, MT rounds down, small odd counts and single fingers halve in width} -body {
    halved count
} -result {MB0 15 5 MT 7 5 M1A 4 4 MXA 5 2.5 MNTA 1 1 MPFA 1 0.6 MQ 1 0.6}

test fault-halve-floor {the floor rule rounds every odd count down} -body {
    set result [halved floor]
    set index [lsearch -exact $result MXA]
    lrange $result $index+1 $index+2
} -result {2 5}

test fault-halve-reasons {each choice is given in words} -body {
    lmap device [bbs::halving::table [bbs::devtable::read [file join $root tests cases halving_small.tsv]]] {
        dict get $device reason
    }
} -result {{kept, bias input} {odd, rounded down} {half the fingers} {odd, half width} {one finger, half width} {kept, no model at W = 0.3 um} {odd, rounded down, no model at W = 0.3 um}}

test fault-halve-written {the halved table is written in the device table format and reads back} -body {
    set devices [bbs::halving::table [bbs::devtable::read [file join $root tests cases halving_small.tsv]]]
    set path [file join $scratch halved.tsv]
    bbs::halving::write $path $devices tests/cases/halving_small.tsv count
    lmap device [bbs::devtable::read $path] {dict get $device m}
} -result {15 7 4 5 1 1 1}

test fault-halve-rule {an unknown rule fails} -body {
    bbs::halving::table {} half
} -returnCodes error -result {unknown halving rule 'half'}

# Separate output error
# One node: a unit input OTA, and a load OTA tied back on the node, 2 C_u across it, at w = 1.
# Y = (0.1 + 0.05j) + 1.2 (0.1 + 0.05j) + 0.3j + 0.5 + 2j = 0.72 + 2.41j, so V = 1 / Y.
set node [dict create capacitors {{C1 1 1 2.0}} otas {{gin 0 1 1 1} {gl 1 1 -1 1}} nodes 1]
set model {gm {1.0 0.0} yout {0.1 0.05}}

test fault-ladder-output {an output error and capacitance of one OTA enter the node as the hand calculation has them} -body {
    lassign [bbs::ladder::response $node 1.0 ota $model errors {gl -0.5} out_errors {gl 0.2} out_caps {gl 0.3}] re im
    set norm [expr {0.72 ** 2 + 2.41 ** 2}]
    list [expr {abs($re - 0.72 / $norm) < 1e-12}] [expr {abs($im + 2.41 / $norm) < 1e-12}]
} -result {1 1}

test fault-ladder-same {an output error equal to the instance's error gives the response of the error alone} -body {
    set a [bbs::ladder::response $node 0.7 ota $model errors {gl -0.5}]
    set b [bbs::ladder::response $node 0.7 ota $model errors {gl -0.5} out_errors {gl -0.5}]
    expr {$a eq $b}
} -result 1

# Halved OTA figures
test fault-read {the halved OTA figures are read by corner, and by corner and bias end} -body {
    set halved [bbs::study::read_halved $halved_file]
    list [lsort [dict keys [dict get $halved nominal]]] [dict keys [dict get $halved ends tt]] \
        [string is double -strict [dict get $halved ends ff_hot high cout_half_ff]]
} -result {{ff_cold ff_hot ss_cold ss_hot tt} {low high} 1}

test fault-read-missing-row {a file without one corner's bias end fails} -body {
    set text [::bbs::files::slurp $halved_file x]
    regsub -line {^ss_hot\thigh\t.*\n} $text "" text
    bbs::study::read_halved [scratch_file missing.tsv $text]
} -returnCodes error -match glob -result {*no high bias row for ss_hot}

test fault-read-missing-file {a missing file fails} -body {
    bbs::study::read_halved [file join $scratch none.tsv]
} -returnCodes error -match glob -result {halved OTA figures * cannot read}

test fault-read-garbled {a word where a figure belongs fails} -body {
    set text [::bbs::files::slurp $halved_file x]
    regsub -line {^(tt\t[^\t]+\t)[^\t]+} $text {\1half} text
    bbs::study::read_halved [scratch_file garbled.tsv $text]
} -returnCodes error -match glob -result {*'half' of gm_half_us is not a number}

test fault-read-short {a row with a field missing fails} -body {
    set text [::bbs::files::slurp $halved_file x]
    regsub -line {^(tt\tlow\t.*)\t[^\t]+$} $text {\1} text
    bbs::study::read_halved [scratch_file short.tsv $text]
} -returnCodes error -match glob -result {*cannot read*}

test fault-read-ratio {a ratio that is not the halved figure over the whole fails} -body {
    set text [string map {"\tlow\t" "\tlow\t1"} [::bbs::files::slurp $halved_file x]]
    bbs::study::read_halved [scratch_file ratio.tsv $text]
} -returnCodes error -match glob -result {*gm_ratio * is not gm_half_us over gm_whole_us}

# The measured ratio against a hand calculation
# Halved, the pair has half the fingers and half the current, so it keeps its density and its gm/ID,
# and the gm ratio is the tail's: MT at 7 of 15 fingers on the same MB0.
test fault-ratio-tt {the gm ratio at tt is within 2% of 7/15} -body {
    set ratio [dict get [bbs::study::read_halved $halved_file] nominal tt gm_ratio]
    expr {abs($ratio / (7.0 / 15.0) - 1.0) < 0.02}
} -result 1

test fault-errors {the halved instance takes the gm ratio, the output ratio and the Cout change over C_u} -body {
    set setup [dict create halved [bbs::study::read_halved $halved_file] gm_ref 40e-6 f_unit 650e3]
    set options [bbs::study::halved_errors $setup tt g4a]
    set halved [dict get $setup halved]
    set position [expr {log(1.0 / 0.8) / log(1.22 / 0.8)}]
    foreach name {cout_whole_ff cout_half_ff} {
        set $name [expr {(1 - $position) * [dict get $halved ends tt low $name] + $position * [dict get $halved ends tt high $name]}]
    }
    set unit [expr {40e-6 / (2 * 3.14159265358979 * 650e3)}]
    list [expr {[dict get $options errors g4a] == [dict get $halved nominal tt gm_ratio] - 1}] \
        [expr {abs([dict get $options out_caps g4a] - ($cout_half_ff - $cout_whole_ff) * 1e-15 / $unit) < 1e-9}] \
        [expr {abs([dict get $options out_errors g4a] + 0.5) < 0.1}]
} -result {1 1 1}

# Planted fault patch
set patch_file [file join $root tests faults halved_resonator.patch]

# Copy what the patch and its build touch into a scratch tree
proc fault_tree {name} {
    set tree [file join $::scratch $name]
    file delete -force $tree
    file mkdir [file join $tree build] [file join $tree signoff]
    foreach item {bin lib spec scripts Makefile} {
        file copy [file join $::root $item] $tree
    }
    file copy [file join $::root signoff chanfilt.limits.toml] [file join $tree signoff]
    file link -symbolic [file join $tree build tables] [file join $::root build tables]

    # Take the bias cell's table as make design sized it, which the patch leaves alone
    set sized [file join $::root build size bias.tsv]
    file mkdir [file join $tree build size]
    if {[file exists $sized]} {
        file copy $sized [file join $tree build size]
    } else {
        exec sh -c "cd '$tree' && tclsh bin/bbs map && tclsh bin/bbs size --cell bias" 2>@1
    }
    return $tree
}

# Take the text a patch gives a new file
proc patch_new_file {patch path} {
    set text [::bbs::files::slurp $patch "fault patch"]
    set start [string first "diff --git a/$path b/$path\n" $text]
    if {$start < 0} {
        error "the patch does not touch $path"
    }
    set lines {}
    set body 0
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        if {[string match "diff *" $line]} {
            break
        }
        if {[string match "@@ -0,0 *" $line]} {
            set body 1
        } elseif {$body && [string match +* $line]} {
            lappend lines [string range $line 1 end]
        } elseif {$body && $line ne ""} {
            error "the patch changes $path instead of adding it"
        }
    }
    return [join $lines \n]\n
}

# Read the build command of the halved_resonator fault
proc fault_build {} {
    set text [::bbs::files::slurp [file join $::root signoff filter.toml] "signoff configuration"]
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {[string match "fault\]\]*" $block] && [regexp -line {^name = "halved_resonator"$} $block]
            && [regexp -line {^build = "(.*)"$} $block -> command]} {
            return $command
        }
    }
    error "signoff/filter.toml gives the halved_resonator fault no build"
}

# Instance lines of the ladder subcircuit, by name
proc ladder_instances {netlist} {
    set text [::bbs::files::slurp $netlist "ladder netlist"]
    if {![regexp {\n\.subckt ladder .*?\n\.ends} $text body]} {
        error "$netlist has no ladder subcircuit"
    }
    set result {}
    foreach line [split $body \n] {
        if {[regexp {^x(\S+) .* (\S+)$} $line -> name cell]} {
            dict set result $name $cell
        }
    }
    return $result
}

test fault-patch-header {the patch says first that it is a deliberate test bug} -body {
    set text [::bbs::files::slurp $patch_file "fault patch"]
    set header [string range $text 0 [string first "\ndiff " $text]]
    list [string match -nocase "*deliberate test bug*" [lindex [split $text \n] 0]] \
        [string match "*MB0*" $header] [string match "*MPFA*MPFB*" $header]
} -result {1 1 1}

test fault-patch-applies {the patch applies to the tree without fuzz or offset} -body {
    set tree [fault_tree applies]
    set output [exec patch -p1 --dry-run --batch --forward -d $tree -i $patch_file 2>@1]
    set files [lmap {- file} [regexp -all -inline -line {^checking file (\S+)$} $output] {set file}]
    list [lsort $files] [regexp -nocase {hunk|fuzz|offset|fail} $output]
} -result {{bin/bbs lib/schematic.tcl spec/ota_half.tsv} 0}

test fault-patch-table {the halved table in the patch is what the count rule gives from the hand OTA now} -body {
    set devices [bbs::halving::table [bbs::devtable::read [file join $root spec ota_hand.tsv]] count]
    set path [file join $scratch ota_half.tsv]
    bbs::halving::write $path $devices spec/ota_hand.tsv count
    expr {[patch_new_file $patch_file spec/ota_half.tsv] eq [::bbs::files::slurp $path "halved table"]}
} -result 1

test fault-patch-ladder {after the patch and its build, only g4a of the ladder is ota_half, in the ladder's netlist and the filter's, with the patched devices} -body {
    set tree [fault_tree ladder]
    set home [file join $tree home]
    file mkdir $home
    set saved $::env(HOME)
    set ::env(HOME) $home
    try {
        # Netlist the tree as it stands, then patch and run the fault's own build
        puts "fault: netlisting the tree, then patching it and running the fault's build"
        exec tclsh [file join $tree bin bbs] map
        exec sh -c "cd '$tree' && tclsh bin/bbs netlist --out build/xschem && make netlist-only SCHEMATICS='ladder chanfilt'" 2>@1
        set whole [ladder_instances [file join $tree build netlist ladder.spice]]
        set whole_filter [ladder_instances [file join $tree build netlist chanfilt.spice]]
        exec patch -s -p1 --batch --forward -d $tree -i $patch_file
        exec sh -c "cd '$tree' && [fault_build]" 2>@1
    } finally {
        set ::env(HOME) $saved
    }
    set netlist [file join $tree build netlist ladder.spice]
    set half [ladder_instances $netlist]
    set changed [dict filter $half script {name cell} {expr {$cell ne [dict get $whole $name]}}]
    set half_filter [ladder_instances [file join $tree build netlist chanfilt.spice]]
    set changed_filter [dict filter $half_filter script {name cell} {expr {$cell ne [dict get $whole_filter $name]}}]

    # Compare every device of the ota_half subcircuit with the patched table
    regsub -all {\n\+} [::bbs::files::slurp $netlist "ladder netlist"] " " text
    regexp {\n\.subckt ota_half .*?\n\.ends} $text body
    set wrong {}
    foreach device [bbs::devtable::read [file join $tree spec ota_half.tsv]] {
        set name [dict get $device name]
        if {![regexp -line "^X$name \[^\n\]*" $body line] || ![regexp {\mW=(\S+)} $line -> w] || ![regexp {\mmult=(\d+)} $line -> m]
            || $w != [dict get $device w] || $m != [dict get $device m]} {
            lappend wrong $name
        }
    }
    list [dict size $whole] [lsort -unique [dict values $whole]] $changed $wrong [expr {$whole_filter eq $whole}] $changed_filter
} -result {16 ota {g4a ota_half} {} 1 {g4a ota_half}}

cleanupTests

# Device table lookup tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib lookup.tcl]
source [file join $root tests cases table_small.tcl]
set small [file join $root tests cases table_small.tsv]
set scratch [makeDirectory lookup_scratch]
set table [bbs::tables::read $small]
set pi 3.14159265358979

# Relative difference, and a check that it is small
proc differ {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}
proc near {value expected {tolerance 1e-6}} {
    expr {[differ $value $expected] < $tolerance}
}

# Look up on the small table at a base point with some options changed
proc at {changes} {
    set options [dict merge {-l 0.5 -w 2 -vds 0.3 -vsb 0} $changes]
    if {![dict exists $options -gmid] && ![dict exists $options -id_w]} {
        dict set options -vgs [expr {[dict exists $options -vgs] ? [dict get $options -vgs] : 0.5}]
    }
    bbs::lookup::point $::table {*}$options
}

# Hand values on the small table
test lookup-grid {a grid point gives the closed-form figures} -body {
    set result [at {}]
    set model [::table_small::model 0.5 2 0 0.3 0.5]
    set gm [dict get $model gm]
    set id [dict get $model id]
    list [near [dict get $result gm_id] [expr {25 * exp(-0.2 / 0.4)}]] \
        [near [dict get $result id_w] [expr {$id / 2}]] \
        [near [dict get $result gm_gds] [expr {$gm / ($id / 2.0)}]] \
        [near [dict get $result ft] [expr {$gm / (2 * $pi * [dict get $model cgg])}]] \
        [near [dict get $result cgg_w] [expr {[dict get $model cgg] / 2}]]
} -result {1 1 1 1 1}

test lookup-off-grid {a point between grid values of L, VDS and VSB interpolates} -body {
    set result [at {-l 1 -w 5 -vds 0.2 -vsb 0.1 -vgs 0.7}]
    set model [::table_small::model 1 5 0.1 0.2 0.7]

    # Capacitances blend linearly with the weight of log L, 1/2 between 0.5 and 2 um
    set cgg [expr {5 * (8e-15 * 1.25 * (0.6 + 0.4 * 0.7) + 2 * 0.3e-15)}]
    list [near [dict get $result id_w] [expr {[dict get $model id] / 5}]] \
        [near [dict get $result gm_id] [expr {25 * exp(-1)}]] \
        [near [dict get $result cgg_w] [expr {$cgg / 5}]] \
        [near [dict get $result ft] [expr {[dict get $model gm] / (2 * $pi * $cgg)}]] \
        [near [dict get $result vth] [dict get $model vth]]
} -result {1 1 1 1 1}

test lookup-gmid {a gm/id on the falling branch gives its gate voltage} -body {
    set result [at {-l 1 -w 5 -vds 0.2 -vsb 0.1 -gmid 15}]
    set vgs [expr {0.3 + 0.4 * log(25.0 / 15)}]

    # Drain current blends in its logarithm between vgs 0.5 and 0.6
    set t [expr {($vgs - 0.5) / 0.1}]
    set low [dict get [::table_small::model 1 5 0.1 0.2 0.5] id]
    set high [dict get [::table_small::model 1 5 0.1 0.2 0.6] id]
    set id [expr {exp((1 - $t) * log($low) + $t * log($high))}]
    list [near [dict get $result vgs] $vgs] [near [dict get $result gm_id] 15] \
        [near [dict get $result id_w] [expr {$id / 5}]]
} -result {1 1 1}

test lookup-id_w {a current density gives its gate voltage} -body {
    set low [expr {[dict get [::table_small::model 0.5 2 0 0.3 0.5] id] / 2}]
    set high [expr {[dict get [::table_small::model 0.5 2 0 0.3 0.6] id] / 2}]
    set result [at [list -id_w [expr {sqrt($low * $high)}]]]
    list [near [dict get $result vgs] 0.55] [near [dict get $result gm_id] [expr {25 * exp(-0.625)}]]
} -result {1 1}

test lookup-options {two bias options fail} -body {
    bbs::lookup::point $table -l 0.5 -w 2 -vds 0.3 -vsb 0 -vgs 0.5 -gmid 10
} -returnCodes error -result {lookup needs exactly one of -gmid, -vgs and -id_w}

# Edges of the small table, just outside and just inside
set top [expr {[dict get [::table_small::model 0.5 2 0 0.3 1] id] / 2}]
set bottom [expr {[dict get [::table_small::model 0.5 2 0 0.3 0] id] / 2}]
set range [format "%.4g A/um to %.4g A/um" $bottom $top]
foreach {name changes message} [list \
    l-under {-l 0.499} {l = 0.499 um is outside the table (0.5 um to 2 um)} \
    l-over {-l 2.001} {l = 2.001 um is outside the table (0.5 um to 2 um)} \
    vds-under {-vds 0.0999} {vds = 0.0999 V is outside the table (0.1 V to 0.6 V)} \
    vds-over {-vds 0.6001} {vds = 0.6001 V is outside the table (0.1 V to 0.6 V)} \
    vsb-under {-vsb -0.001} {vsb = -0.001 V is outside the table (0 V to 0.2 V)} \
    vsb-over {-vsb 0.2001} {vsb = 0.2001 V is outside the table (0 V to 0.2 V)} \
    vgs-under {-vgs -0.001} {vgs = -0.001 V is outside the table (0 V to 1 V)} \
    vgs-over {-vgs 1.001} {vgs = 1.001 V is outside the table (0 V to 1 V)} \
    gmid-over {-gmid 25.01} {gm/id = 25.01 /V is above the largest the device reaches at this point (25 /V at vgs = 0.3 V)} \
    gmid-under {-gmid 4.34} {gm/id = 4.34 /V is below the smallest in the table at this point (4.344 /V)} \
    id_w-over [list -id_w [expr {$top * 1.001}]] "id_w = * A/um is outside the table at this point ($range)" \
    id_w-under [list -id_w [expr {$bottom * 0.999}]] "id_w = * A/um is outside the table at this point ($range)" \
    w-missing {-w 4} {finger width w = 4 um is not in the table (2, 5 um)} \
] {
    test lookup-edge-$name "$changes fails" -body {
        at $changes
    } -returnCodes error -match glob -result "nfet_01v8_lvt tt: $message"
}
foreach {name changes} [list \
    l-bottom {-l 0.5001} l-top {-l 1.999} vds-bottom {-vds 0.1001} vds-top {-vds 0.5999} \
    vsb-bottom {-vsb 0.0001} vsb-top {-vsb 0.1999} vgs-bottom {-vgs 0.0001} vgs-top {-vgs 0.999} \
    gmid-top {-gmid 24.99} gmid-bottom {-gmid 4.35} \
    id_w-top [list -id_w [expr {$top * 0.999}]] id_w-bottom [list -id_w [expr {$bottom * 1.001}]] \
] {
    test lookup-inside-$name "$changes passes" -body {
        dict exists [at $changes] ft
    } -result 1
}

# Sizes outside the model bins fail before the table range is checked
test lookup-bin-length {nfet_03v3_nvt at L 1 um has no model bin} -body {
    set header [dict replace [dict get $table header] device nfet_03v3_nvt]
    bbs::lookup::point [dict replace $table header $header] -l 1.0 -w 2 -vds 0.3 -vsb 0 -vgs 0.5
} -returnCodes error -result {nfet_03v3_nvt: L = 1.0 um has no model bin}

test lookup-bin-width {a finger width of 0.3 um has no model bin} -body {
    at {-w 0.3}
} -returnCodes error -result {nfet_01v8_lvt: W = 0.3 um has no model bin}

# The command, in a copy of the tool whose build folder holds the small table
set copy [file join $scratch tool]
file mkdir [file join $copy bin] [file join $copy lib] [file join $copy build tables tt]
file copy -force [file join $root bin bbs] [file join $copy bin bbs]
foreach file [glob -directory [file join $root lib] *.tcl] {
    file copy -force $file [file join $copy lib]
}
file copy -force $small [file join $copy build tables tt nfet_01v8_lvt.tsv]
file mkdir [file join $copy signoff] [file join $copy spec]
file copy -force [file join $root signoff chanfilt.limits.toml] [file join $copy signoff]
file copy -force [file join $root spec study_corners.toml] [file join $copy spec]

test lookup-command {bbs lookup prints its six figures} -body {
    set output [exec [info nameofexecutable] [file join $copy bin bbs] lookup nfet_01v8_lvt \
        --corner tt --l 1 --w 5 --vds 0.2 --vsb 0.1 --gmid 15 2>@1]
    puts "bbs lookup on the small table:\n$output"
    set expected [at {-l 1 -w 5 -vds 0.2 -vsb 0.1 -gmid 15}]
    set lines [split $output \n]
    set checks {}
    foreach name {vgs id_w gm_id gm_gds ft cgg_w} line $lines {
        lappend checks [expr {[regexp "^$name = (\\S+)\$" $line -> value] && [near $value [dict get $expected $name] 1e-5]}]
    }
    list [llength $lines] $checks
} -result {6 {1 1 1 1 1 1}}

# Run the command and return its exit code and message
proc command {tool args} {
    set status [catch {exec [info nameofexecutable] [file join $tool bin bbs] lookup {*}$args 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    list $code [string map {"\nchild process exited abnormally" ""} $output]
}

foreach {name arguments message} {
    no-corner {nfet_01v8_lvt --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: --corner is missing.*}
    two-biases {nfet_01v8_lvt --corner tt --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5 --gmid 10} {bbs lookup: exactly one of --gmid, --vgs and --id_w is needed, 2 given}
    no-bias {nfet_01v8_lvt --corner tt --l 0.5 --vds 0.3 --vsb 0} {bbs lookup: exactly one of --gmid, --vgs and --id_w is needed, 0 given}
    unknown-device {nfet_05v0_nvt --corner tt --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: unknown device 'nfet_05v0_nvt'*}
    no-value {nfet_01v8_lvt --corner tt --l --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: --l needs a value}
    not-number {nfet_01v8_lvt --corner tt --l 0.5u --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: --l needs a number, not '0.5u'}
    no-table {nfet_01v8_lvt --corner ss_cold --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: no table for nfet_01v8_lvt at corner ss_cold (*), run 'tclsh bin/bbs tables --corner ss_cold' first}
    outside {nfet_01v8_lvt --corner tt --l 0.5 --w 2 --vds 0.7 --vsb 0 --vgs 0.5} {bbs lookup: nfet_01v8_lvt tt: vds = 0.7 V is outside the table (0.1 V to 0.6 V)}
    wrong-kit-corner {nfet_01v8_lvt --corner nokit --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: corner 'nokit' is not in signoff/chanfilt.limits.toml, whose corners are tt, ss_cold, ss_hot, ff_cold, ff_hot}
    study-corner {nfet_01v8_lvt --corner tt_85c --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: corner 'tt_85c' is not in signoff/chanfilt.limits.toml, whose corners are tt, ss_cold, ss_hot, ff_cold, ff_hot}
    study-no-table {nfet_01v8_lvt --corner tt_85c --limits spec/study_corners.toml --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: no table for nfet_01v8_lvt at corner tt_85c, run 'tclsh bin/bbs tables --limits spec/study_corners.toml --corner tt_85c --device nfet_01v8_lvt' first}
    study-not-corner {nfet_01v8_lvt --corner ss_cold --limits spec/study_corners.toml --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: corner 'ss_cold' is not in spec/study_corners.toml, whose corners are tt_m30c, tt_0c, tt_55c, tt_85c}
    no-limits {nfet_01v8_lvt --corner tt --limits spec/nokit.toml --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5} {bbs lookup: limits file */spec/nokit.toml: cannot read}
    limits-no-value {nfet_01v8_lvt --corner tt --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5 --limits} {bbs lookup: --limits needs a value}
} {
    test lookup-command-$name "bbs lookup $name exits 1" -body {
        lassign [command $copy {*}$arguments] status output
        list $status [string match $message $output]
    } -result {1 1}
}

# The project's own command rejects bad arguments before it reads a table
foreach {name arguments} {
    no-corner {nfet_01v8_lvt --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5}
    two-biases {nfet_01v8_lvt --corner tt --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5 --gmid 10}
    unknown-device {nfet_05v0_nvt --corner tt --l 0.5 --vds 0.3 --vsb 0 --vgs 0.5}
} {
    test lookup-bbs-$name "bin/bbs lookup $name exits non-zero" -body {
        lindex [command $root {*}$arguments] 0
    } -result 1
}

# Second simulation: real tables at tt against an operating point of one finger in ngspice
set points {
    nfet_01v8_lvt {-l 0.5 -w 4 -vds 0.26 -vsb 0.15 -gmid 20}
    pfet_01v8_lvt {-l 0.5 -w 5 -vds 0.26 -vsb 0.15 -gmid 15}
}
set real [dict create]
set simulated [dict create]

foreach device [dict keys $points] {
    test lookup-real-$device "the real $device table at tt reads and looks up off the grid" -body {
        set path [file join $root build tables tt $device.tsv]
        if {![file exists $path]} {
            error "$path is missing, the tables must be built first (tclsh bin/bbs tables --corner tt)"
        }
        set start [clock milliseconds]
        set table [bbs::tables::load $root $device tt]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts "$device: [dict get $table count] rows read in $seconds s"
        set result [bbs::lookup::point $table {*}[dict get $points $device]]
        dict set real $device $result
        puts "$device: lookup at [dict get $points $device] gives vgs [format %.5f [dict get $result vgs]] V"
        expr {$seconds < 30}
    } -result 1
}

test lookup-real-command {bbs lookup on the real nfet table prints what the lookup returns} -body {
    set output [exec [info nameofexecutable] [file join $root bin bbs] lookup nfet_01v8_lvt \
        --corner tt --l 0.5 --w 4 --vds 0.26 --vsb 0.15 --gmid 20 2>@1]
    set checks {}
    foreach name {vgs id_w gm_id gm_gds ft cgg_w} line [split $output \n] {
        lappend checks [expr {[regexp "^$name = (\\S+)\$" $line -> value]
            && [near $value [dict get $real nfet_01v8_lvt $name] 1e-5]}]
    }
    set checks
} -result {1 1 1 1 1 1}

test lookup-sim-run {ngspice runs one finger of each device at the looked-up bias} -body {
    if {![dict size $real]} {
        error "no real table was read, the tables must be built first (tclsh bin/bbs tables --corner tt)"
    }
    set folder [file join $scratch sim]
    file mkdir $folder
    set header [dict get [bbs::tables::load $root nfet_01v8_lvt tt] header]
    set library [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $header library]]
    set lines [list "* lookup check, one finger per device at tt" ".lib $library" ".temp [dict get $header temp]"]
    set prints {}
    set index 0
    dict for {device result} $real {
        incr index
        set header [dict get [bbs::tables::load $root $device tt] header]
        if {![regexp {ad = as = ([0-9.]+) w, pd = ps = w \+ ([0-9.]+)} [dict get $header diffusion] -> factor extra]} {
            error "$device: cannot read the diffusion '[dict get $header diffusion]'"
        }
        dict with result {
            set area [expr {$factor * $w}]
            set perimeter [expr {$w + $extra}]
            set sign [expr {[string match pfet_* $device] ? -1 : 1}]
            lappend lines "vd$index d$index 0 dc [expr {$sign * $vds}]"
            lappend lines "vg$index g$index 0 dc [format %.9g [expr {$sign * $vgs}]]"
            lappend lines "vb$index b$index 0 dc [expr {-$sign * $vsb}]"
            lappend lines "xm$index d$index g$index 0 b$index sky130_fd_pr__$device w=$w l=$l nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
        }
        foreach quantity {id gm gds} {
            lappend prints "@m.xm$index.msky130_fd_pr__$device\[$quantity\]"
        }
    }
    lappend lines .control op "print [join $prints { }]" quit .endc .end
    set fh [open [file join $folder op.sp] w]
    puts $fh [join $lines \n]
    close $fh

    # Run from the scratch folder, where the kit's models write their side files
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b op.sp 2>@1} output]
    cd $here
    set index 0
    dict for {device result} $real {
        incr index
        foreach quantity {id gm gds} {
            set pattern "@m\\.xm$index\\.msky130_fd_pr__${device}\\\[$quantity\\\] = (\\S+)"
            if {![regexp -line $pattern $output -> value]} {
                error "ngspice gave no $quantity for $device (exit $status):\n[join [lrange [split $output \n] end-15 end] \n]"
            }
            dict set simulated $device $quantity [expr {abs($value)}]
        }
    }
    dict size $simulated
} -result 2

foreach device [dict keys $points] {
    test lookup-sim-$device-id_w "$device id_w agrees with ngspice within 2%" -body {
        set w [dict get $real $device w]
        set simulatedDensity [expr {[dict get $simulated $device id] / $w}]
        set difference [expr {100 * ([dict get $real $device id_w] - $simulatedDensity) / $simulatedDensity}]
        puts [format "%s: id_w lookup %.5g A/um, ngspice %.5g A/um (%+.2f %%)" $device \
            [dict get $real $device id_w] $simulatedDensity $difference]
        expr {abs($difference) < 2}
    } -result 1

    test lookup-sim-$device-vgs "$device vgs from the simulated id_w agrees within 5 mV" -body {
        set table [bbs::tables::load $root $device tt]
        set options [dict remove [dict get $points $device] -gmid]
        set w [dict get $real $device w]
        set back [bbs::lookup::point $table {*}$options -id_w [expr {[dict get $simulated $device id] / $w}]]
        set difference [expr {1000 * ([dict get $back vgs] - [dict get $real $device vgs])}]
        puts [format "%s: vgs lookup %.5f V, simulated at %.5f V (%+.2f mV)" $device \
            [dict get $back vgs] [dict get $real $device vgs] $difference]
        expr {abs($difference) < 5}
    } -result 1

    test lookup-sim-$device-gm_gds "$device gm/gds agrees with ngspice within 5%" -body {
        set ratio [expr {[dict get $simulated $device gm] / [dict get $simulated $device gds]}]
        set difference [expr {100 * ([dict get $real $device gm_gds] - $ratio) / $ratio}]
        puts [format "%s: gm/gds lookup %.4g, ngspice %.4g (%+.2f %%)" $device \
            [dict get $real $device gm_gds] $ratio $difference]
        expr {abs($difference) < 5}
    } -result 1
}

cleanupTests

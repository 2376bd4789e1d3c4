# Device table sweeps

package require Tcl 8.6
package provide bbs::sweep 1.0

source [file join [file dirname [file normalize [info script]]] devtable.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]
source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval ::bbs::sweep {
    variable limits signoff/chanfilt.limits.toml
    variable sizes spec/ota_hand.tsv
    variable kit sky130A
    variable quantities {id gm gds gmbs cgg cgs cgd cdd vth cgso cgdo capbd}
    variable columns {l w vsb vds vgs id gm gds gmb cgg cgs cgd cdd vth}
    variable finger 5

    # Grid of every device: lengths, body bias and gate sweep (start stop step), all in um and V
    variable grids {
        nfet_01v8_lvt {
            l {0.35 0.5 0.7 1 1.5 2 3 4 6 8 12 20}
            vsb {0 0.1 0.2 0.3 0.4 0.5 0.7 0.9}
            vgs {0 1.3 0.025}
        }
        pfet_01v8_lvt {
            l {0.35 0.5 0.7 1 1.5 2 3 4 6 8 12 20}
            vsb {0 0.1 0.2 0.3 0.4 0.5 0.7 0.9}
            vgs {0 1.3 0.025}
        }
        nfet_03v3_nvt {
            l {0.5 0.6 0.7 0.8 0.9}
            vsb {0 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0}
            vgs {-0.4 1.3 0.025}
        }
    }
    variable vds {0.025 0.05 0.075 0.1 0.125 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1.0 1.3}

    # Diffusion of one finger, the shared-diffusion estimate of the leaf cells
    variable diffusion_um 0.29
}

proc ::bbs::sweep::usage {} {
    error "usage: bbs tables \[--corner NAME ...\] \[--device NAME ...\] \[--limits FILE\] \[--jobs N\] \[--force\]"
}

# Numbers as the table writes them
proc ::bbs::sweep::number {value} {
    return [format %.6g $value]
}

proc ::bbs::sweep::vgs_list {device} {
    variable grids
    lassign [dict get $grids $device vgs] start stop step
    set count [expr {int(round(($stop - $start) / $step))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [number [expr {$start + $index * $step}]]
    }
    return $values
}

# Finger widths: 5 um and every width of the model in the device table
proc ::bbs::sweep::widths {root device} {
    variable sizes
    variable finger
    set widths [list $finger]
    foreach row [::bbs::devtable::read [file join $root $sizes]] {
        if {[dict get $row model] eq $device} {
            lappend widths [number [dict get $row w]]
        }
    }
    return [lsort -real -unique $widths]
}

proc ::bbs::sweep::library {corner} {
    return "\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
}

proc ::bbs::sweep::ngspice_version {} {
    if {[catch {exec ngspice -v} text]} {
        if {![regexp {ngspice-[0-9A-Za-z.+-]+} $text]} {
            error "ngspice cannot be run: $text"
        }
    }
    if {![regexp {ngspice-[0-9A-Za-z.+-]+} $text version]} {
        error "ngspice -v gives no version line"
    }
    return $version
}

# Header lines of a table, in the order the parser expects
proc ::bbs::sweep::header {root corner device version} {
    variable grids
    variable vds
    variable kit
    variable diffusion_um
    set widths [widths $root $device]
    set rows [expr {[llength [dict get $grids $device l]] * [llength $widths]
                    * [llength [dict get $grids $device vsb]] * [llength $vds]
                    * [llength [vgs_list $device]]}]
    return [list \
        device $device \
        corner [dict get $corner name] \
        process [dict get $corner process] \
        temp [number [dict get $corner temp]] \
        vdd [number [dict get $corner vdd]] \
        kit $kit \
        library [library $corner] \
        ngspice $version \
        finger_width $widths \
        l [dict get $grids $device l] \
        vsb [dict get $grids $device vsb] \
        vds $vds \
        vgs [vgs_list $device] \
        diffusion "ad = as = $diffusion_um w, pd = ps = w + [number [expr {2 * $diffusion_um}]] (um)" \
        rows $rows]
}

# Sign of the terminal voltages: a pfet is swept with its gate and drain below its source
proc ::bbs::sweep::polarity {device} {
    return [expr {[string match pfet_* $device] ? -1 : 1}]
}

# Write the ngspice deck of one device at one corner
proc ::bbs::sweep::deck {root folder corner device version} {
    variable grids
    variable vds
    variable quantities
    variable diffusion_um
    set sign [polarity $device]
    set widths [widths $root $device]
    set pdk $::env(PDK_ROOT)

    set lines {}
    lappend lines "* $device table sweep at [dict get $corner name]"
    lappend lines ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
    lappend lines ".temp [number [dict get $corner temp]]"
    lappend lines "vd d 0 dc [number [expr {$sign * 0.6}]]"
    lappend lines "vg g 0 dc 0"
    lappend lines "vs s 0 dc 0"
    lappend lines "vb b 0 dc 0"

    # Place one finger of every length and width between the same nodes
    set saves {}
    set index 0
    foreach l [dict get $grids $device l] {
        foreach w $widths {
            ::bbs::devtable::check_size $device $w $l
            incr index
            set area [number [expr {$diffusion_um * $w}]]
            set perimeter [number [expr {$w + 2 * $diffusion_um}]]
            lappend lines "xm$index d g s b sky130_fd_pr__$device w=$w l=$l nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
            foreach quantity $quantities {
                lappend saves "@m.xm$index.msky130_fd_pr__$device\[$quantity\]"
            }
        }
    }

    # Sweep the gate at each drain and body bias
    lassign [dict get $grids $device vgs] start stop step
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "save [join $saves { }]"
    set run 0
    foreach vsb [dict get $grids $device vsb] {
        foreach drain $vds {
            lappend lines "alter vb dc = [number [expr {-$sign * $vsb}]]"
            lappend lines "alter vd dc = [number [expr {$sign * $drain}]]"
            lappend lines "dc vg [number [expr {$sign * $start}]] [number [expr {$sign * $stop}]] [number [expr {$sign * $step}]]"
            lappend lines "wrdata run$run.txt all"
            lappend lines "destroy all"
            incr run
        }
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"

    set fh [open [file join $folder sweep.sp] w]
    puts $fh [join $lines \n]
    close $fh
    return $index
}

# Read one wrdata file into a dict of vector name to list of values
proc ::bbs::sweep::read_run {path} {
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    set columns {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "$path: a line of [llength $values] values under $count names"
        }
        lappend columns $values
    }
    set result {}
    set index 0
    foreach name $names {
        set vector {}
        foreach values $columns {
            lappend vector [lindex $values $index]
        }
        dict set result $name $vector
        incr index
    }
    return $result
}

# Run one device at one corner and write its table
proc ::bbs::sweep::job {root corner device} {
    variable grids
    variable vds
    variable quantities
    variable columns
    set name [dict get $corner name]
    set folder [file join $root build tables run $name $device]
    file delete -force $folder
    file mkdir $folder
    set version [ngspice_version]
    set header [header $root $corner $device $version]
    set count [deck $root $folder $corner $device $version]

    # Simulate with one thread
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec sh -c "cd '$folder' && ngspice -b sweep.sp > ngspice.log 2>&1"} message]
    if {$status} {
        error "ngspice failed for $device at $name ($message), see [file join $folder ngspice.log]"
    }
    set fh [open [file join $folder ngspice.log] r]
    set log [read $fh]
    close $fh
    if {[regexp -line {^(Error|ERROR).*$} $log line] || [regexp -line {.*could not find a valid modelname.*} $log line]} {
        error "ngspice reports '$line' for $device at $name, see [file join $folder ngspice.log]"
    }

    # Sign of each quantity for magnitudes: cgs and cgd are -dQg/dVs and -dQg/dVd
    set flip {cgs -1 cgd -1}
    set sign [polarity $device]
    set widths [dict get $header finger_width]
    set gates [dict get $header vgs]

    set rows {}
    set run 0
    set data {}
    foreach vsb [dict get $grids $device vsb] {
        foreach drain $vds {
            dict set data $vsb $drain [read_run [file join $folder run$run.txt]]
            incr run
        }
    }
    set index 0
    foreach l [dict get $grids $device l] {
        foreach w $widths {
            incr index
            foreach vsb [dict get $grids $device vsb] {
                foreach drain $vds {
                    set vectors [dict get $data $vsb $drain]
                    set scale [dict get $vectors v-sweep]
                    if {[llength $scale] != [llength $gates]} {
                        error "$device at $name: [llength $scale] gate points, [llength $gates] expected"
                    }
                    set values {}
                    foreach quantity $quantities {
                        set key "@m.xm$index.msky130_fd_pr__$device\[$quantity\]"
                        if {![dict exists $vectors $key]} {
                            error "$device at $name: ngspice wrote no $key"
                        }
                        lappend values [dict get $vectors $key]
                    }
                    # Add the overlap and the drain junction to the intrinsic capacitances
                    foreach vgs $gates applied $scale id [lindex $values 0] gm [lindex $values 1] \
                        gds [lindex $values 2] gmb [lindex $values 3] cgg [lindex $values 4] \
                        cgs [lindex $values 5] cgd [lindex $values 6] cdd [lindex $values 7] \
                        vth [lindex $values 8] cgso [lindex $values 9] cgdo [lindex $values 10] \
                        capbd [lindex $values 11] {
                        if {abs($sign * $applied - $vgs) > 1e-6} {
                            error "$device at $name: gate at $applied V where $vgs V was expected"
                        }
                        lappend rows [join [list $l $w $vsb $drain $vgs \
                            [format %.6g [expr {abs($id)}]] [format %.6g [expr {abs($gm)}]] \
                            [format %.6g [expr {abs($gds)}]] [format %.6g [expr {abs($gmb)}]] \
                            [format %.6g [expr {$cgg + $cgso + $cgdo}]] \
                            [format %.6g [expr {$cgso - $cgs}]] [format %.6g [expr {$cgdo - $cgd}]] \
                            [format %.6g [expr {$cdd + $cgdo + $capbd}]] \
                            [format %.6g [expr {abs($vth)}]]] \t]
                    }
                }
            }
        }
    }
    if {[llength $rows] != [dict get $header rows]} {
        error "$device at $name: [llength $rows] rows, [dict get $header rows] expected"
    }

    # Write the table, renamed into place only when complete
    set target [file join $root build tables $name $device.tsv]
    file mkdir [file dirname $target]
    set fh [open $target.part w]
    puts $fh "# bbs device table, written by bbs tables"
    dict for {key value} $header {
        puts $fh "# $key\t$value"
    }
    puts $fh [join $columns \t]
    puts $fh [join $rows \n]
    puts $fh "# end\t[llength $rows]"
    close $fh
    file rename -force $target.part $target

    # Check the table as the tools read it, which also writes its parsed form
    ::bbs::tables::load $root $device $name

    # Drop the raw sweeps, keeping the deck and log
    file delete {*}[glob -nocomplain -directory $folder run*.txt]
    return [llength $rows]
}

# A finished table has the header this build would write and its end line
proc ::bbs::sweep::finished {root corner device version} {
    set path [file join $root build tables [dict get $corner name] $device.tsv]
    if {![file exists $path]} {
        return 0
    }
    set expected [header $root $corner $device $version]
    set fh [open $path r]
    gets $fh
    set found {}
    foreach key [dict keys $expected] {
        if {[gets $fh line] < 0 || ![regexp {^# (\S+)\t(.*)$} $line -> got value] || $got ne $key} {
            close $fh
            return 0
        }
        dict set found $key $value
    }
    close $fh
    dict for {key value} $expected {
        if {[dict get $found $key] ne $value} {
            return 0
        }
    }

    # Check the end line
    set size [file size $path]
    set fh [open $path r]
    seek $fh [expr {max(0, $size - 64)}]
    set tail [read $fh]
    close $fh
    return [regexp "\n# end\t[dict get $expected rows]\n\$" $tail]
}

# Processor time of this process and its finished children, from /proc
proc ::bbs::sweep::cpu_seconds {} {
    set fh [open /proc/self/stat r]
    set text [read $fh]
    close $fh
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

# Ask nproc without the thread limits, which it would otherwise report as the core count
proc ::bbs::sweep::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict [string trim $count]]} {
        return 1
    }
    return [string trim $count]
}

proc ::bbs::sweep::main {root arguments} {
    variable limits
    variable grids

    # Read the options
    set names {}
    set devices {}
    set file $limits
    set jobs [cores]
    set force 0
    set single {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -- $argument {
            --corner - --device {
                set into [expr {$argument eq "--corner" ? "names" : "devices"}]
                incr index
                while {$index < [llength $arguments] && ![string match --* [lindex $arguments $index]]} {
                    lappend $into [lindex $arguments $index]
                    incr index
                }
                incr index -1
                if {![llength [set $into]]} {
                    usage
                }
            }
            --limits {
                set file [lindex $arguments [incr index]]
                if {$file eq "" || [string match --* $file]} {
                    usage
                }
            }
            --jobs {
                set jobs [lindex $arguments [incr index]]
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    error "--jobs needs a whole number of at least 1"
                }
            }
            --force {
                set force 1
            }
            --job {
                set single [lrange $arguments [expr {$index + 1}] [expr {$index + 2}]]
                incr index 2
            }
            default usage
        }
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "PDK_ROOT must point at the folder that holds sky130A"
    }
    set corners [::bbs::corners::read [file join $root $file]]
    foreach device $devices {
        if {![dict exists $grids $device]} {
            error "unknown device '$device', one of [join [dict keys $grids] {, }] expected"
        }
    }
    if {![llength $devices]} {
        set devices [dict keys $grids]
    }

    # Keep the signed-off tables: another corner file may not reuse a corner name of the limits
    if {[file normalize [file join $root $file]] ne [file normalize [file join $root $limits]]} {
        set locked [::bbs::corners::names [::bbs::corners::read [file join $root $limits]]]
        foreach name [::bbs::corners::names $corners] {
            if {$name in $locked} {
                error "corner '$name' of $file is a corner of $limits, whose table it would replace"
            }
        }
    }

    # Build one table, as a worker of the parallel run
    if {[llength $single]} {
        lassign $single name device
        set start [clock milliseconds]
        set rows [job $root [::bbs::corners::get $corners $name] $device]
        puts [format "rows %d seconds %.1f cpu %.1f" $rows [expr {([clock milliseconds] - $start) / 1000.0}] [cpu_seconds]]
        return
    }

    if {![llength $names]} {
        set names [::bbs::corners::names $corners]
    }
    set version [ngspice_version]
    set queue {}
    foreach name $names {
        set corner [::bbs::corners::get $corners $name]
        foreach device $devices {
            if {!$force && [finished $root $corner $device $version]} {
                puts "tables: $name $device is built, kept"
                continue
            }
            lappend queue [list $name $device]
        }
    }
    puts "tables: [llength $queue] to build for [join $names { }], $jobs at a time, $version"
    flush stdout
    run_queue $root $queue $jobs $file
}

# Run the workers, up to jobs at once, and report each as it ends
proc ::bbs::sweep::run_queue {root queue jobs {file ""}} {
    variable limits
    variable running
    variable output
    variable status
    array unset output
    array unset status
    set running 0
    set failed {}
    set times {}
    set start [clock milliseconds]
    set total [llength $queue]
    set done 0
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue item]
            lassign $item name device
            set command [list [info nameofexecutable] [file join $root bin bbs] tables]
            if {$file ne "" && $file ne $limits} {
                lappend command --limits $file
            }
            lappend command --job $name $device
            set pipe [open "|$command 2>@1" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::bbs::sweep::collect $pipe $item]
            set output($item) ""
            incr running
            puts "tables: $name $device started"
            flush stdout
        }
        vwait ::bbs::sweep::running

        # Report the workers that ended
        foreach item [array names status] {
            incr done
            set text [string trim $output($item)]
            if {$status($item) == 0 && [regexp {rows (\d+) seconds ([0-9.]+) cpu ([0-9.]+)} $text -> rows seconds cpu]} {
                puts [format "tables: %s done in %.1f s (%.1f s of processor time), %d points (%d of %d)" \
                    $item $seconds $cpu $rows $done $total]
                dict lappend times [lindex $item 0] $cpu
            } else {
                puts "tables: $item FAILED: $text"
                lappend failed $item
            }
            flush stdout
            unset status($item)
        }
    }

    # Report the time per corner as one core would take it
    dict for {name list} $times {
        set sum 0.0
        foreach seconds $list {
            set sum [expr {$sum + $seconds}]
        }
        puts [format "tables: %s took %.1f s of processor time (%d tables)" $name $sum [llength $list]]
    }
    puts [format "tables: %.1f s in all" [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[llength $failed]} {
        error "[llength $failed] tables failed: [join $failed {, }]"
    }
}

proc ::bbs::sweep::collect {pipe item} {
    variable running
    variable output
    variable status
    append output($item) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        append output($item) "\n$message"
        set status($item) 1
    } else {
        set status($item) 0
    }
    incr running -1
}

# OTA figures collector tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory figures_scratch]

proc write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# A project tree with the collector, the libraries it reads and made-up runs at one corner, tt
proc tree {name changes} {
    set top [file join $::scratch $name]
    file mkdir [file join $top study chanfilt] [file join $top lib] [file join $top signoff] [file join $top spec]
    foreach script {ota_figures.tcl sim_output.tcl} {
        file copy -force [file join $::root study chanfilt $script] [file join $top study chanfilt]
    }
    foreach library {corners.tcl files.tcl runlog.tcl} {
        file copy -force [file join $::root lib $library] [file join $top lib]
    }
    write [file join $top signoff chanfilt.limits.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"

    set deck ".subckt ota_bias vdd vss ibias vcm vrefn vrefp ib=6.8u\n.ends\nlet ibias = 0.8*\$ibnom\nlet ibias = 1.22*\$ibnom\n"
    set posts [dict create ota_ac {} ota_noise {} ota_comp {comp_mv = 61.1}]
    set ac {}
    foreach bias {low high} gm {31.86 47.48} {
        append ac "gm_${bias}_us = $gm\ngm600_${bias}_us = $gm\ngm_arg_${bias}_deg = -0.15\ngout_dc_${bias}_us = 0.0014\n"
        append ac "gout_${bias}_us = -0.009\ncout_${bias}_ff = 95\ngain_${bias}_db = 87\nlag_${bias}_deg = 0.17\n"
    }
    dict set posts ota_ac $ac
    dict set posts ota_noise "vn_10k_nv = 32\nvn_100k_nv = 26.1\nvn_600k_nv = 25.6\nvn_int_uv = 20.6\nin_100k_low_pa = 0.93\nin_100k_nominal_pa = 1.03\nin_100k_high_pa = 1.13\ncin_ff = 80.6\n"
    dict for {bench post} $posts {
        set folder [file join $top build signoff study.sim.$bench spec $bench tt]
        set cells "* ota, extracted\n"
        if {[dict exists $changes $bench]} {
            lassign [dict get $changes $bench] from to
            set post [string map [list $from $to] $post]
            set cells [string map [list $from $to] $cells]
        }
        write [file join $folder post.log] $post
        write [file join $folder cells.spice] $cells
        write [file join $folder run.sp] $deck
    }
    write [file join $top build signoff chanfilt.sim.ota_gm spec values.csv] \
        "row,where,value,unit,netlist\nota_gm_sigma,\"tt, sigma/mean of 30 samples\",0.00396,,layout\n"
    return $top
}

proc collect {top} {
    exec [info nameofexecutable] [file join $top study chanfilt ota_figures.tcl] 2>@1
    set fh [open [file join $top spec ota_measured.tsv] r]
    set text [read $fh]
    close $fh
    return $text
}

test figures-written {the collector writes both tables and the mismatch line from the runs} -body {
    set text [collect [tree good {}]]
    list [regexp -line {^tt\tlow\t5.44\t31.86\t31.86\t-0.15\t0.0014\t-0.009\t95\t87\t0.17$} $text] \
        [regexp -line {^tt\t6.8\t32\t26.1\t25.6\t20.6\t0.93\t1.03\t1.13\t80.6\t61.1$} $text] \
        [regexp -line {^sigma_gm_pct\t0.396$} $text]
} -result {1 1 1}

test figures-garbled {a figure that is not a number fails} -body {
    collect [tree garbled {ota_ac {"gm_arg_low_deg = -0.15" "gm_arg_low_deg = nan"}}]
} -returnCodes error -match glob -result {*gm_arg_low_deg is not a number: 'nan'*}

test figures-missing {a figure the post did not print fails} -body {
    collect [tree missing {ota_noise {"cin_ff = 80.6" ""}}]
} -returnCodes error -match glob -result {*prints no cin_ff*}

test figures-schematic {a run on the schematic, not the layout, fails} -body {
    collect [tree schematic {ota_comp {"extracted" "schematic"}}]
} -returnCodes error -match glob -result {*was not made on the layout*}

cleanupTests

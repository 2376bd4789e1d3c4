# OTA bench figures

source [file join [file dirname [file normalize [info script]]] ota_measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib runlog.tcl]

# Node capacitance of the integrator, across the differential node
set capacitance 10e-12

# Input-referred noise densities printed (nV/sqrt(Hz)) and the band of the integrated noise (Hz)
set noise_points {vn_10k_nv 10e3 vn_100k_nv 100e3 vn_600k_nv 600e3}
set noise_band {1e3 615e3}

# Nets compared between the start-up transient and the operating point
set settled_nets {v(outp) v(outn) v(xdut.xa) v(xdut.xb) v(xdut.ya) v(xdut.yb) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb) v(xdut.cmfb)}

proc figure {name value} {
    otabench::number $value $name
    puts [format "%s = %.6g" $name $value]
    flush stdout
    return $value
}

proc read_run {name} {
    global folder
    set path [file join $folder $name]
    return [list [otabench::read_table $path] $path]
}

# Read the single point of each named vector
proc points {file args} {
    lassign [read_run $file] table path
    set result {}
    foreach name $args {
        lappend result [otabench::point $table $name $path]
    }
    return $result
}

proc frequency {file} {
    lassign [read_run $file] table path
    return [otabench::point $table scale $path]
}

proc bench_gm {} {
    lassign [points gm.txt v(inp) v(inn) i(vop) i(von)] vip vin iop ion
    set gm [expr {[lindex [otabench::transconductance $iop $ion $vip $vin] 0] * 1e6}]
    figure gm_us $gm
    figure gm_err_pct [otabench::error_percent $gm [otabench::predicted_gm [file join spec ota_predict.tsv]]]
}

proc bench_ac {} {
    global capacitance
    foreach {bias code} {low 0 high 31} {
        puts "code $code"

        # Transconductance and output admittance at 1 Hz and 600 kHz
        foreach frequency {1 600k} {
            lassign [points ${bias}_gm_$frequency.txt v(inp) v(inn) i(vop) i(von)] vip vin iop ion
            set gm($frequency) [otabench::transconductance $iop $ion $vip $vin]
            lassign [points ${bias}_yout_$frequency.txt v(outp) v(outn) i(vop) i(von)] vop von iop ion
            set yout($frequency) [otabench::admittance $iop $ion $vop $von]
        }
        set edge [frequency ${bias}_gm_600k.txt]
        if {$edge != [frequency ${bias}_yout_600k.txt]} {
            error "the $bias bias gm and yout runs are at different frequencies"
        }
        figure gm_${bias}_us [expr {[lindex $gm(1) 0] * 1e6}]
        figure lag_${bias}_deg [otabench::lag $gm(600k) $yout(600k) $edge $capacitance]
        figure gain_${bias}_db [otabench::gain $gm(1) $yout(1)]

        # gm and the output port at the band edge, for the filter study: the lag above is
        # -(gm_arg + gout / (2 pi f C) in degrees) from these
        set port [otabench::port_figures $gm(600k) $yout(1) $yout(600k) $edge]
        figure gm600_${bias}_us [dict get $port gm_us]
        figure gm_arg_${bias}_deg [dict get $port gm_arg_deg]
        figure gout_dc_${bias}_us [dict get $port gout_dc_us]
        figure gout_${bias}_us [dict get $port gout_us]
        figure cout_${bias}_ff [dict get $port cout_ff]

        # Bias current of the OTA
        lassign [points ${bias}_op.txt i(vib)] current
        figure ibias_${bias}_ua [expr {$current * 1e6}]

        # Headroom
        lassign [points ${bias}_op.txt v(vdd) v(xdut.tail) v(xdut.xa) v(xdut.xb) v(xdut.ya) v(xdut.yb)] vdd tail xa xb ya yb
        lappend headroom(pair_vds_v) [figure pair_vds_${bias}_v \
            [otabench::least [list [expr {$xa - $tail}] [expr {$xb - $tail}]] "pair VDS"]]
        lappend headroom(psrc_vsd_v) [figure psrc_vsd_${bias}_v \
            [otabench::least [list [expr {$vdd - $ya}] [expr {$vdd - $yb}]] "pfet source VSD"]]

        # Room each booster output leaves its load and its pair device
        lassign [points ${bias}_op.txt v(xdut.gna) v(xdut.gnb) v(xdut.nsa) v(xdut.nsb) v(xdut.boa) v(xdut.bob) v(xdut.psa) v(xdut.psb)] \
            gna gnb nsa nsb boa bob psa psb
        set rooms [list [expr {$vdd - $gna}] [expr {$gna - $nsa}] [expr {$vdd - $gnb}] [expr {$gnb - $nsb}] \
            [expr {$vdd - $boa}] [expr {$boa - $psa}] [expr {$vdd - $bob}] [expr {$bob - $psb}]]
        puts [format "booster room in V: gna %.3f %.3f, gnb %.3f %.3f, boa %.3f %.3f, bob %.3f %.3f (to vdd, to the pair source)" {*}$rooms]
        lappend headroom(boost_room_v) [figure boost_room_${bias}_v [otabench::least $rooms "booster output room"]]

        # Booster gains
        lassign [points ${bias}_yout_1.txt v(xdut.xa) v(xdut.xb) v(xdut.gna) v(xdut.gnb) v(xdut.ya) v(xdut.yb) v(xdut.gpa) v(xdut.gpb)] \
            xa xb gna gnb ya yb gpa gpb
        lappend headroom(nboost_db) [figure nboost_${bias}_db \
            [otabench::least [list [otabench::ratio_db $gna $xa] [otabench::ratio_db $gnb $xb]] "nfet booster gain"]]
        lappend headroom(pboost_db) [figure pboost_${bias}_db \
            [otabench::least [list [otabench::ratio_db $gpa $ya] [otabench::ratio_db $gpb $yb]] "pfet booster gain"]]
    }

    # Take the least headroom and booster gain over both codes
    foreach name {pair_vds_v psrc_vsd_v boost_room_v nboost_db pboost_db} {
        figure $name [otabench::least $headroom($name) $name]
    }
}

# Noise and input capacitance, for the filter study
# The noise tables hold the density of the differential output current (half the difference of the currents
# out of outp and outn, outputs held at vcm) and the same referred to the differential input by ngspice.
proc bench_ota_noise {} {
    global noise_points noise_band
    lassign [read_run nominal_noise.txt] table path
    lassign [otabench::spectrum $table inoise_spectrum $path] frequencies densities
    foreach {name frequency} $noise_points {
        figure $name [expr {[otabench::density_at $frequencies $densities $frequency] * 1e9}]
    }
    figure vn_int_uv [expr {sqrt([otabench::band_power $frequencies $densities {*}$noise_band]) * 1e6}]

    # Short-circuit output noise current at 100 kHz at each bias
    foreach bias {low nominal high} {
        lassign [read_run ${bias}_noise.txt] table path
        lassign [otabench::spectrum $table onoise_spectrum $path] frequencies densities
        figure in_100k_${bias}_pa [expr {[otabench::density_at $frequencies $densities 100e3] * 1e12}]
    }

    # Differential input capacitance at the band edge, at the nominal bias
    lassign [points nominal_cin_600k.txt v(inp) v(inn) i(vip) i(vin)] vip vin iip iin
    set admittance [otabench::input_admittance $iip $iin $vip $vin]
    figure cin_ff [expr {[otabench::capacitance $admittance [frequency nominal_cin_600k.txt]] * 1e15}]
}

proc bench_comp {} {
    lassign [read_run comp.txt] table path
    set inputs {}
    set outputs {}
    foreach vip [otabench::column $table v(inp) $path] vin [otabench::column $table v(inn) $path] \
        iop [otabench::column $table i(vop) $path] ion [otabench::column $table i(von) $path] {
        lappend inputs [expr {$vip - $vin}]
        lappend outputs [expr {($iop - $ion) / 2.0}]
    }
    lassign [otabench::triangle_transfer $inputs $outputs 2e-3] grid transfer
    figure comp_gm_us [expr {[otabench::slope $grid $transfer] * 1e6}]
    figure comp_mv [expr {[otabench::compression $grid $transfer] * 1e3}]
}

proc bench_start {} {
    global settled_nets
    lassign [read_run start_op.txt] op op_path
    lassign [read_run start_tran.txt] tran tran_path
    set times [otabench::column $tran scale $tran_path]
    set start [expr {[lindex $times end] - 5e-6}]

    # Common-mode error over the last 5 us
    set errors {}
    foreach outp [otabench::column $tran v(outp) $tran_path] outn [otabench::column $tran v(outn) $tran_path] \
        vcm [otabench::column $tran v(vcm) $tran_path] {
        lappend errors [expr {($outp + $outn) / 2.0 - $vcm}]
    }
    figure cm_error_mv [expr {[otabench::excursion $times $errors 0.0 $start] * 1e3}]

    # Distance from the operating point over the last 5 us
    set distances {}
    foreach net $settled_nets {
        set level [otabench::point $op $net $op_path]
        lappend distances [otabench::excursion $times [otabench::column $tran $net $tran_path] $level $start]
    }
    figure settle_mv [expr {[otabench::greatest $distances "distance from the operating point"] * 1e3}]
}

proc bench_offset {} {
    # Read the offsets at each bias
    set offsets {}
    foreach bias {low nominal high} {
        lassign [points $bias.txt v(outp) v(outn) v(vcm)] outp outn vcm
        set common [expr {[otabench::common_offset $outp $outn $vcm] * 1e3}]
        set differential($bias) [expr {($outp - $outn) * 1e3}]
        puts [format "bias %s: common-mode offset %+.4f mV, differential offset %+.4f mV" $bias $common $differential($bias)]
        dict set offsets $bias $common
    }

    # Take the worst common mode over the biases
    lassign [otabench::largest_offset $offsets] bias worst
    puts "largest common-mode offset at the $bias bias"
    figure cm_offset_mv [expr {abs($worst)}]
    figure dm_offset_mv $differential(nominal)
}

# Run the named bench on the folder of its run
lassign $argv bench folder
if {$folder eq ""} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
}
if {$bench ni {gm ac comp start offset ota_noise}} {
    puts "Error: usage: tclsh benches/ota_post.tcl gm|ac|comp|start|offset|ota_noise ?folder?"
    exit 2
}
if {[catch {::bbs::runlog::check $folder; bench_$bench} message]} {
    puts "Error: ota $bench bench: $message"
    exit 1
}

# Predicted against simulated lag and booster nodes

source lib/size.tcl
source benches/ota_measure.tcl

proc say {text} {
    puts "lag_check: $text"
    flush stdout
}

# Read the figures of a signoff run by row and corner
proc bench_figures {run} {
    set figures {}
    set fh [open [file join $run spec values.csv] r]
    gets $fh
    while {[gets $fh line] >= 0} {
        lassign [split $line ,] row where value
        dict set figures $row $where $value
    }
    close $fh
    return $figures
}

# Read the operating point of the ota_ac bench at the highest bias
proc bench_nodes {run corner} {
    set table [otabench::read_table [file join $run spec ota_ac $corner high_op.txt]]
    set nodes {}
    foreach node {xa gna nsa ya boa psa} {
        dict set nodes $node [otabench::point $table v(xdut.$node) high_op.txt]
    }
    return $nodes
}

# Set up the step as main does
set root [pwd]
set ::bbs::size::root $root
set targets [::bbs::size::read_targets spec/ota_size.tsv]
set ::bbs::size::vtail [dict get $targets vtail_v]
set ::bbs::size::vrefn [dict get $targets vrefn_v]
set ::bbs::size::vrefp_drop [dict get $targets vrefp_drop_v]
set corners [::bbs::corners::read signoff/chanfilt.limits.toml]
set names [::bbs::corners::names $corners]
say "loading the tables"
::bbs::size::load_tables $names

# Compare each table with its run
set worst 0.0
foreach {table run} $argv {
    set sizes [::bbs::size::hand_sizes $table]
    set figures [bench_figures $run]
    say "$table against $run: lag low and high bias (deg), then nodes at the highest bias (V), simulated / predicted"
    foreach corner $names {
        set line [format "  %-8s" $corner]
        foreach bias {low high} {
            set predicted [::bbs::size::predict $targets $corners $sizes $corner [dict get $targets bias_$bias]]
            set simulated [dict get $figures ota_lag_$bias $corner]
            set error [expr {[dict get $predicted lag_deg] / $simulated - 1}]
            set worst [expr {max($worst, abs($error))}]
            append line [format " lag %.4f / %.4f (%+.1f%%)" $simulated [dict get $predicted lag_deg] [expr {$error * 100}]]
        }
        set nodes [bench_nodes $run $corner]
        foreach node {xa gna ya boa} {
            append line [format "  %s %.4f / %.4f" $node [dict get $nodes $node] [dict get $predicted $node]]
        }
        puts $line
    }
}
say [format "worst lag error %.1f%%" [expr {$worst * 100}]]
if {[dict size $::bbs::size::clamped]} {
    say "points held at a table edge: [dict keys $::bbs::size::clamped]"
}

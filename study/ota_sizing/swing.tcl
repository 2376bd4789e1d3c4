# Start-up swing of the booster nets
source benches/ota_measure.tcl

foreach folder $argv {
    set table [otabench::read_table $folder/start_tran.txt]
    set times [otabench::column $table scale x]
    set line "[llength $times] points"
    foreach net {v(xdut.ya) v(xdut.gpa) v(xdut.gna)} {
        set low 1e9; set high -1e9
        foreach t $times v [otabench::column $table $net x] {
            if {$t >= 25e-6} { set low [expr {min($low, $v)}]; set high [expr {max($high, $v)}] }
        }
        append line [format "  %s p-p %.3g mV" $net [expr {($high - $low) * 1e3}]]
    }
    puts "$folder: $line"
}

# DAC bench figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dac_measure.tcl]
source [file join $root lib runlog.tcl]

set folder [::bbs::runlog::folder $argv]
if {[catch {
    ::bbs::runlog::check $folder
    set corner [dacbench::corner]
    puts [format "dac: corner %s at %s C, iptat %s uA, iconst %s uA" [dict get $corner name] \
        [dict get $corner temp] [dict get $corner params iptat_ua] [dict get $corner params iconst_ua]]
    set spec [::bbs::dac::read_spec [file join $root spec dac.tsv]]
    set codes [dacbench::read_codes [file join $folder dac.txt]]
    puts "dac: $::bbs::dac::codes codes read from [file join $folder dac.txt]"
    set figures [dacbench::figures $codes $spec $corner]
} message]} {
    puts stderr "dac_post: $message"
    exit 1
}

# Name the steps that do not rise
if {![dict get $figures monotonic]} {
    set falls [dict get [::bbs::dac::steps [dict get $codes gms]] falls]
    puts "dac: gm does not rise from codes [join $falls {, }] to the next"
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

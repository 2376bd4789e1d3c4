# Start-up bench figures
# usage: tclsh benches/startup_post.tcl [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR, then .)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib startup.tcl]
source [file join $root lib runlog.tcl]

set folder [::bbs::runlog::folder $argv]
if {[catch {
    ::bbs::runlog::check $folder
    set result [bbs::startup::figures $folder]
} message]} {
    puts "Error: startup bench: $message"
    exit 1
}

# Print each figure, then the worst nodes in words
foreach {name value} [dict get $result figures] {
    puts [format "%s = %.6g" $name $value]
}
lassign [dict get $result worst_error] node code run value
puts [format "largest common-mode error: node %s, %.4g mV from vcm, code %s, %s run" $node $value $code $run]
lassign [dict get $result worst_swing] node code run value
puts [format "largest common-mode swing: node %s, %.4g mV peak to peak, code %s, %s run" $node $value $code $run]

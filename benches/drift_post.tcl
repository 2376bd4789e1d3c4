# Drift bench figures
# usage: tclsh benches/drift_post.tcl [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR, then .)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib tune.tcl]
source [file join $root lib drift.tcl]
source [file join $root lib runlog.tcl]

set folder [::bbs::runlog::folder $argv]
if {[catch {
    ::bbs::runlog::check $folder
    set figures [bbs::drift::figures $folder]
} message]} {
    puts stderr "drift_post: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

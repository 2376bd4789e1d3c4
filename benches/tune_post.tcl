# Tune bench figures: replays the calibration search on the codes benches/tune.sp ran
# usage: tclsh benches/tune_post.tcl [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR, then .)

source [file join [file dirname [file dirname [file normalize [info script]]]] lib tune.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib runlog.tcl]

set folder [::bbs::runlog::folder $argv]
if {[catch {
    ::bbs::runlog::check $folder
    set figures [bbs::tune::replay [bbs::tune::read_visits [file join $folder tune.txt]]]
} message]} {
    puts stderr "tune_post: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

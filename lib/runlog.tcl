# Checks on the ngspice log of a bench run

package require Tcl 8.6
package provide bbs::runlog 1.0

namespace eval ::bbs::runlog {
    # When gmin stepping and source stepping both fail, ngspice takes the end of a short transient from
    # zero as the operating point and says so only in this note. That end need not be a DC solution: on
    # the bias cell at ss_cold it once read a unit current 8.6% off its DC value.
    variable fallback "Transient op started"

    # The fallback comes only after source stepping has failed, so that warning marks it too, whatever
    # a later ngspice prints for the fallback itself
    variable failed "source stepping failed"
}

# Run folder of a post script: the one named on its command line, else signoff's, else this one
proc ::bbs::runlog::folder {arguments} {
    global env
    set folder [lindex $arguments 0]
    if {$folder eq ""} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    }
    return $folder
}

# Fail unless the folder holds the log of an ngspice run and no operating point of the run came from a transient
proc ::bbs::runlog::check {folder} {
    variable fallback
    variable failed
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "no run log $path, so the operating points of the run cannot be checked"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {![regexp -line {^Circuit: } $text]} {
        error "$path names no circuit, so it is not the log of an ngspice run"
    }
    set count [regexp -all -- $fallback $text]
    set failures [regexp -all -nocase -- $failed $text]
    if {$count || $failures} {
        error "$path: operating points not solved at DC: ngspice notes its transient fallback ('$fallback')\
            $count time(s), and '$failed' $failures time(s)"
    }
    return ok
}

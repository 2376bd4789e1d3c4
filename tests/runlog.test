# Run log check: the operating points of a bench run must be DC solutions

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib runlog.tcl]
set scratch [makeDirectory runlog_scratch]

# A run folder holding a copy of a log from tests/cases, or the text given
proc run_folder {name {case ""} {text ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    if {$case ne ""} {
        file copy -force [file join $::root tests cases $case] [file join $folder run.log]
    } elseif {$text ne ""} {
        set fh [open [file join $folder run.log] w]
        puts -nonewline $fh $text
        close $fh
    }
    return $folder
}

# Source stepping that completes is a DC solution, so the clean log passes
test runlog-clean {a log whose operating points all converged at DC passes} -body {
    ::bbs::runlog::check [run_folder clean runlog_clean.txt]
} -result ok

test runlog-fallback {a log with one transient operating point fails and counts it} -body {
    ::bbs::runlog::check [run_folder fallback runlog_fallback.txt]
} -returnCodes error -match glob -result {*: operating points not solved at DC: ngspice notes its transient fallback (*) 1 time(s), and 'source stepping failed' 1 time(s)}

test runlog-two-fallbacks {two transient operating points are both counted} -body {
    set fh [open [file join $root tests cases runlog_fallback.txt]]
    set text [read $fh]
    close $fh
    ::bbs::runlog::check [run_folder two "" "$text\nNote: Transient op started\nNote: Transient op finished successfully\n"]
} -returnCodes error -match glob -result {*transient fallback (*) 2 time(s)*}

# A later ngspice may word the fallback note differently; the failed source stepping before it still counts
test runlog-source-failed {a log where source stepping failed fails without the fallback note} -body {
    set fh [open [file join $root tests cases runlog_fallback.txt]]
    set text [read $fh]
    close $fh
    ::bbs::runlog::check [run_folder reworded "" [string map {"Transient op started" "Operating point by transient"} $text]]
} -returnCodes error -match glob -result {*transient fallback (*) 0 time(s), and 'source stepping failed' 1 time(s)}

test runlog-missing {a folder without a run log fails} -body {
    ::bbs::runlog::check [run_folder missing]
} -returnCodes error -match glob -result {no run log *, so the operating points of the run cannot be checked}

test runlog-garbled {a log that names no circuit is not an ngspice log and fails} -body {
    ::bbs::runlog::check [run_folder garbled "" "Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n"]
} -returnCodes error -match glob -result {*names no circuit, so it is not the log of an ngspice run}

# The folder of a post script, with SIGNOFF_DIR set and unset
proc folder_of {arguments signoff_dir} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$signoff_dir ne ""} {
        set ::env(SIGNOFF_DIR) $signoff_dir
    }
    set folder [::bbs::runlog::folder $arguments]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    return $folder
}

test runlog-folder-order {the folder named comes first, then signoff's, then this one} -body {
    list [folder_of {/named} /signoff] [folder_of {} /signoff] [folder_of {} ""]
} -result {/named /signoff .}

removeDirectory runlog_scratch
cleanupTests

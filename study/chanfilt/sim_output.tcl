# Reading signoff sim output for the study scripts
# The script that sources this sets root, the project's root.

source [file join $root lib runlog.tcl]

# Path below the project root, for messages
proc relative {path} {
    global root
    set prefix $root/
    return [expr {[string first $prefix $path] == 0 ? [string range $path [string length $prefix] end] : $path}]
}

proc finite {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Figures of a post's log, as a dict; each name must come once, as a number
proc post_figures {path names} {
    set figures {}
    set lineno 0
    foreach line [split [::bbs::files::slurp $path "signoff sim output"] \n] {
        incr lineno
        if {[regexp {^Error} $line]} {
            error "[relative $path]:$lineno: $line"
        }
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "[relative $path]:$lineno: $name is printed twice"
            }
            dict set figures $name [finite [string trim $value] "[relative $path]:$lineno: $name"]
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "[relative $path] prints no $name"
        }
        dict set result $name [dict get $figures $name]
    }
    return $result
}

# Run ngspice in every folder, a few at a time, and fail on an error line or an operating point that
# ngspice took from its transient fallback
proc run_decks {folders cores} {
    set waiting $folders
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $cores && [llength $waiting]} {
            set here [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            file delete [file join $here rc]
            exec sh -c "cd '$here' && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1; echo \$? > rc" &
            lappend running $here
            puts "ngspice: [relative $here]"
            flush stdout
        }
        after 1000
        set still {}
        foreach here $running {
            if {[file exists [file join $here rc]]} {
                set rc [string trim [::bbs::files::slurp [file join $here rc] "return code"]]
                set log [::bbs::files::slurp [file join $here run.log] "ngspice log"]
                if {$rc ne "0" || [regexp -line {^(Error|ERROR).*$} $log]} {
                    error "ngspice failed in [relative $here] (see run.log)"
                }
                ::bbs::runlog::check $here
            } else {
                lappend still $here
            }
        }
        set running $still
    }
}

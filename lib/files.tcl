# File reading for the tool

package require Tcl 8.6
package provide bbs::files 1.0

namespace eval ::bbs::files {}

# Read a whole file, or fail naming what it was for
proc ::bbs::files::slurp {path what} {
    if {![file readable $path] || [catch {open $path r} fh]} {
        error "$what $path: cannot read"
    }
    set text [::read $fh]
    close $fh
    return $text
}

# Worst value over corners and largest passing value

package require Tcl 8.6
package provide bbs::pick 1.0

namespace eval ::bbs::pick {
    namespace export worst largest_passing
}

# Pick the corner of the least or greatest value, the first corner on a tie
proc ::bbs::pick::worst {values direction} {
    if {$direction ni {least greatest}} {
        error "worst: direction must be least or greatest, not '$direction'"
    }
    if {![llength $values] || [llength $values] % 2} {
        error "worst: corner and value pairs expected, found '$values'"
    }
    set pick ""
    foreach {corner value} $values {
        if {![string is double -strict $value]} {
            error "worst: the value at $corner is '$value', not a number"
        }
        if {$pick eq "" || ($direction eq "least" && $value < $best) || ($direction eq "greatest" && $value > $best)} {
            set pick $corner
            set best $value
        }
    }
    return [list $pick $best]
}

# Largest value from low to high that passes test, with every value below it passing: {passing failing}
# Steps up from low until the test fails, then bisects that step to the tolerance. A fixed-seed margin is not
# smooth in the sigma, because the calibrated code of a sample can jump, so a plain bisection could step over
# an early failure. test is a command prefix called with a value, and must pass at low. failing is empty when
# nothing up to high fails.
proc ::bbs::pick::largest_passing {test low high step tolerance} {
    if {![{*}$test $low]} {
        error "the test fails already at the low end ($low)"
    }

    # Step up to the first failure
    set failing ""
    for {set index 1} {$low + $index * $step <= $high + 1e-12} {incr index} {
        set value [expr {$low + $index * $step}]
        if {![{*}$test $value]} {
            set failing $value
            break
        }
        set passing $value
    }
    if {$failing eq ""} {
        return [list [expr {$index > 1 ? $passing : $low}] {}]
    }
    set passing [expr {$failing - $step}]

    # Bisect the failing step
    while {$failing - $passing > $tolerance} {
        set middle [expr {($passing + $failing) / 2.0}]
        if {[{*}$test $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    list $passing $failing
}

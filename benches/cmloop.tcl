# Filter common-mode loop bench

set here [file dirname [file normalize [info script]]]
source [file join $here cmloop_measure.tcl]
source [file join [file dirname $here] lib runlog.tcl]

# Ends of the code range
set codes {low 0 high 31}

# Sweep of every probe run
# It starts at 0.1 Hz, near or below the open-loop pole in the right half plane that the inner nodes
# show (see cmloop::margin), and runs past the CMFB's non-dominant poles.
set sweep "dec 25 0.1 1g"

# KLU gives the default solver's margins to 1e-6 deg on the filter, in about 18% less time.
# A plain Newton start fails on the filter and falls back on gmin stepping, so the runs go there at once.
set options "klu noopiter"



proc main {} {
    global env here codes sweep options
    set folder [otabench::signoff_folder]

    # Break every unit's CMFB loop and probe it inside the ladder
    set filter [cmloop::open_filter [otabench::slurp $env(SIGNOFF_NETLIST)]]
    set ladder [dict get $filter ladder]
    set nodes [dict get $filter nodes]
    otabench::say "break cmfb at [llength [dict get $filter moved]] gates of every unit: [join [dict get $filter moved] { }]"
    dict for {node units} $nodes {
        otabench::say "node $node: [join $units { }]"
    }
    set cells [file join $folder cmloop_cells.spice]
    otabench::spill $cells [dict get $filter text]

    # Run every node at both codes in one deck
    # The deck is named run.sp so that its log is the run.log that the run log check reads.
    set deck [file join $folder run.sp]
    file delete [file join $folder run.log]
    foreach {bias code} $codes {
        foreach node [dict keys $nodes] {
            file delete [file join $folder ${bias}_${node}_v.txt] [file join $folder ${bias}_${node}_i.txt]
        }
    }
    otabench::spill $deck [cmloop::deck [file normalize $env(SIGNOFF_HEADER)] $cells [file join $here code_bits.sp] \
        [dict get $filter ports] $nodes $ladder $codes $sweep $options]
    otabench::say "ngspice [file tail $deck] in $folder"
    set start [clock milliseconds]
    otabench::simulate $deck $folder
    ::bbs::runlog::check $folder
    otabench::say [format "ngspice took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Take the margins of every node
    set margins {}
    set failed 0
    foreach {bias code} $codes {
        dict for {node units} $nodes {
            if {[catch {
                lassign [cmloop::node_loop $folder $bias $node $ladder $units] frequencies loop own
                set low [otabench::magnitude [lindex $loop 0]]
                lassign [cmloop::margin $frequencies $loop] margin crossing rise
                otabench::say [format "node %s at code %d: %.1f dB at %g Hz, least margin %.2f deg at %.4g MHz%s" \
                    $node $code [expr {20.0 * log10($low)}] [lindex $frequencies 0] $margin [expr {$crossing / 1e6}] \
                    [expr {$rise > 0 ? [format ", phase risen above -135 deg at %.3g Hz" $rise] : ""}]]
                otabench::figure pm_${node}_${bias}_deg $margin
                otabench::figure fc_${node}_${bias}_mhz [expr {$crossing / 1e6}]
                dict set margins $node $bias [list $margin $crossing]

                # Print each unit's own margin, whose spread shows how far the units differ
                if {[llength $units] > 1} {
                    set spread {}
                    dict for {unit gain} $own {
                        if {[catch {cmloop::margin $frequencies $gain} result]} {
                            lappend spread "$unit no margin"
                        } else {
                            lappend spread [format "%s %.2f" $unit [lindex $result 0]]
                        }
                    }
                    otabench::say "node $node at code $code, each unit's own margin (deg): [join $spread {, }]"
                }
            } message]} {
                incr failed
                otabench::say "Error: node $node at code $code: $message"
            }
        }
    }
    if {$failed} {
        error "$failed node loops have no margin"
    }

    # Print the least margin
    lassign [cmloop::least $margins] margin node bias crossing
    otabench::figure pm_min_deg $margin
    otabench::say [format "least margin %.2f deg on node %s at code %d, crossing at %.4g MHz" \
        $margin $node [dict get $codes $bias] [expr {$crossing / 1e6}]]
}

if {[catch main message]} {
    puts "Error: cmloop bench: $message"
    exit 1
}

# Stand-in filter for the tune and drift decks

# Pole of code 31 and the pole capacitor
set standin_top 50e6
set standin_cap 1e-9

# Pole frequency (Hz) of each code for a curve of calibration figures (dB), code 31 at the top pole
proc standin_poles {curve} {
    set loss31 [expr {10 * log10(1 + pow(640e3 / $::standin_top, 2))}]
    set poles {}
    for {set code 0} {$code < 32} {incr code} {
        if {$code == 31} {
            lappend poles $::standin_top
        } else {
            lappend poles [expr {640e3 / sqrt(pow(10, ([lindex $curve $code] + $loss31) / 10) - 1)}]
        }
    }
    return $poles
}

# Write the stand-in: one pole whose frequency the code pins set, so that each code's 640 kHz tone lies
# exactly where the curve puts it. The code is read as the sum of the pins over the supply, so a pin off
# its CMOS level moves the pole. vcm is v(iptat) + 10 v(iconst) with 1 kOhm on each reference pin, and
# the supply draws 1.2 V / 10 kOhm at tt. With ptat set, the pole also scales with the PTAT current over
# its 25 uA at 27 C, and the leak keeps the pole node defined while that current is still zero.
proc standin_filter {path curve ptat} {
    set points {}
    set code 0
    foreach pole [standin_poles $curve] {
        lappend points $code [format %.12g [expr {2 * acos(-1) * $pole * $::standin_cap}]]
        incr code
    }
    set scale [expr {$ptat ? "v(iptat) / 0.025 * " : ""}]
    set lines [list "* Stand-in filter: one pole set by the code pins" \
        ".subckt chanfilt vdd vss inp inn outp outn vcm iptat iconst code\[4\] code\[3\] code\[2\] code\[1\] code\[0\]" \
        "rdd vdd vss 10k" "rpt iptat vss 1k" "rco iconst vss 1k" \
        "bvcm vcm vss v = v(iptat) + 10 * v(iconst)" \
        "bcode c vss v = (16 * v(code\[4\]) + 8 * v(code\[3\]) + 4 * v(code\[2\]) + 2 * v(code\[1\]) + v(code\[0\])) / v(vdd, vss)" \
        "bdiff d vss v = v(inp) - v(inn)" \
        "bpole vss p i = ${scale}pwl(v(c), [join $points {, }]) * (v(d) - v(p))" \
        "cpole p vss $::standin_cap" "rleak p vss 1e12" "eop outp vss p vss 0.5" "eon outn vss p vss -0.5" ".ends"]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# Copy a bench deck into a folder with the stand-in in place of the models and the filter's netlist
# Each setting is a .param or .temp line added after the deck's own parameters.
proc standin_deck {deck folder curve {ptat 0} {settings {}}} {
    file mkdir $folder
    standin_filter [file join $folder standin.sp] $curve $ptat
    set fh [open [file join $::root benches $deck]]
    set text [read $fh]
    close $fh
    set text [regsub -line {^\.lib .*$} $text ""]
    set text [string map [list ".include ../build/netlist/chanfilt.spice" ".include [file join $folder standin.sp]" \
        ".include tune_search.sp" ".include [file join $::root benches tune_search.sp]" \
        ".include code_bits.sp" ".include [file join $::root benches code_bits.sp]"] $text]
    set text [regsub -line {^(\.param iptat_ua=.*)$} $text "\\1\n[join $settings \n]"]
    set fh [open [file join $folder $deck] w]
    puts $fh $text
    close $fh

    # Run in the folder, where the deck writes its records
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b $deck >& run.log}]} {
            error "ngspice failed on the stand-in deck, see [file join $folder run.log]"
        }
    } finally {
        cd $here
    }
    return $folder
}

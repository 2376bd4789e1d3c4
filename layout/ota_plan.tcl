# OTA layout plan options

namespace eval ::otaplan {
    variable ports {vdd vss inp inn outp outn vcm ibias vrefn vrefp}
    variable twins {{xa xb} {ya yb} {gna gnb} {gpa gpb} {outp outn} {nsa nsb} {psa psb} {boa bob} {nda ndb} {pda pdb} {cs1 cs2}}

    # Rows from the bottom up, so that xa and xb stay inside the lead, pair, ncas and native rows
    variable stack {mirror lead pair ncas native cmfb pcasa pcasb psrc pboost pload}

    # Nets that take the tracks nearest their rows
    variable first {xa xb outp outn ya yb gna gnb gpa gpb tail}
}

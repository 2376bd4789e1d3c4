# Leaf cells

if {[info commands ::bbs::layoutplan::unit_geometry] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib layoutplan.tcl]
}

namespace eval ::leaf {
    variable layers {
        nfet {diff ndiff gate nfetlvt contact ndc}
        pfet {diff pdiff gate pfetlvt contact pdc}
        nvt  {diff mvndiff gate nnfet contact mvndc}
    }
    variable taps {
        psub  {diff psubdiff contact psc}
        nwell {diff nsubdiff contact nsc}
    }
}

# Paint one rectangle given in um
proc ::leaf::rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Paint a square centred on a point
proc ::leaf::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via with its metal pads centred on a point
proc ::leaf::via {layer x y} {
    switch -- $layer {
        via1 {
            square metal1 $x $y 0.16
            square metal2 $x $y 0.16
            square via1 $x $y 0.13
        }
        via2 {
            square metal2 $x $y 0.16
            square metal3 $x $y 0.165
            square via2 $x $y 0.14
        }
        via3 {
            square metal3 $x $y 0.19
            square metal4 $x $y 0.165
            square via3 $x $y 0.16
        }
        default {
            error "no via on layer '$layer'"
        }
    }
}

# Draw a contacted source or drain column of a unit
proc ::leaf::column {contact x y w} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.02}] [expr {$x + 0.085}] [expr {$y + $w + 0.02}]
    rect metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + $w}]
    rect $contact [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    rect via1 [expr {$x - 0.13}] [expr {$y + $w - 0.30}] [expr {$x + 0.13}] [expr {$y + $w - 0.04}]
    rect metal2 [expr {$x - 0.16}] [expr {$y + $w - 0.33}] [expr {$x + 0.16}] [expr {$y + $w - 0.01}]
}

# Draw one transistor unit with its diffusion's lower left corner at x y
proc ::leaf::mos {kind x y w l} {
    variable layers
    if {![dict exists $layers $kind]} {
        error "no unit of kind '$kind'"
    }
    set shape [::bbs::layoutplan::unit_geometry $w $l]
    dict with shape {}
    set diff [dict get $layers $kind diff]
    set left [expr {$x + $sd}]
    set right [expr {$x + $sd + $l}]
    set middle [expr {$x + $gate}]
    set padhalf [expr {max($l / 2.0, 0.165)}]
    set cy [expr {$y + $gatey}]

    # Diffusion and gate
    rect $diff $x $y $left [expr {$y + $w}]
    rect $diff $right $y [expr {$x + $length}] [expr {$y + $w}]
    rect [dict get $layers $kind gate] $left $y $right [expr {$y + $w}]
    rect poly $left [expr {$y + $bottom}] $right $y
    rect poly $left [expr {$y + $w}] $right $cy
    rect poly [expr {$middle - $padhalf}] [expr {$cy - 0.165}] [expr {$middle + $padhalf}] [expr {$cy + 0.165}]

    # Gate contact up to metal2
    square locali $middle $cy 0.165
    square metal1 $middle $cy 0.165
    square polycont $middle $cy 0.085
    square mcon $middle $cy 0.085
    square via1 $middle $cy 0.13
    square metal2 $middle $cy 0.16

    # Source and drain columns
    column [dict get $layers $kind contact] [expr {$x + $source}] $y $w
    column [dict get $layers $kind contact] [expr {$x + $drain}] $y $w
    return $shape
}

# Draw a dummy end unit, whose terminals the caller ties
proc ::leaf::dummy {kind x y w l} {
    return [mos $kind $x $y $w $l]
}

# Draw a straight tap strip with its contacts trimmed at both ends
proc ::leaf::tap_segment {kind x0 y0 x1 y1 {trim 0.215}} {
    variable taps
    if {![dict exists $taps $kind]} {
        error "no tap of kind '$kind'"
    }
    rect [dict get $taps $kind diff] $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set a [expr {$x0 + $trim}]
        set b [expr {$x1 - $trim}]
        rect locali $x0 [expr {$middle - 0.165}] $x1 [expr {$middle + 0.165}]
        rect metal1 $x0 [expr {$middle - 0.165}] $x1 [expr {$middle + 0.165}]
        rect [dict get $taps $kind contact] $a [expr {$middle - 0.085}] $b [expr {$middle + 0.085}]
        rect mcon $a [expr {$middle - 0.085}] $b [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        set a [expr {$y0 + $trim}]
        set b [expr {$y1 - $trim}]
        rect locali [expr {$middle - 0.165}] $y0 [expr {$middle + 0.165}] $y1
        rect metal1 [expr {$middle - 0.165}] $y0 [expr {$middle + 0.165}] $y1
        rect [dict get $taps $kind contact] [expr {$middle - 0.085}] $a [expr {$middle + 0.085}] $b
        rect mcon [expr {$middle - 0.085}] $a [expr {$middle + 0.085}] $b
    }
}

# Draw a guard ring of the given width around a box
proc ::leaf::ring {kind x0 y0 x1 y1 width} {
    # Side contacts stop short of the corners, so the cut arrays of two sides never meet.
    set side [expr {$width + 0.3}]
    tap_segment $kind $x0 $y0 $x1 [expr {$y0 + $width}]
    tap_segment $kind $x0 [expr {$y1 - $width}] $x1 $y1
    tap_segment $kind $x0 $y0 [expr {$x0 + $width}] $y1 $side
    tap_segment $kind [expr {$x1 - $width}] $y0 $x1 $y1 $side
}

# Draw a unit MIM capacitor of w by l um with its lower left corner at x y
proc ::leaf::mim {x y w l} {
    if {$w < 2.0 || $l < 2.0} {
        error "MIM unit $w x $l um is under 2 um"
    }
    set x1 [expr {$x + $w}]
    set y1 [expr {$y + $l}]

    # Bottom plate on metal3 with a tab to the left
    rect metal3 [expr {$x - 1.0}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    rect mimcap $x $y $x1 $y1

    # Top plate contact and metal4
    rect metal4 [expr {$x + 0.19}] [expr {$y + 0.19}] [expr {$x1 - 0.19}] [expr {$y1 - 0.19}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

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
    variable prefixes {nfet nlvt pfet plvt nvt nvt}
}

# Spell a size for a cell name, as in 0p5 for 0.5
proc ::leaf::tag {value} {
    regsub {\.?0+$} [format %.3f $value] {} text
    return [string map {. p - m} $text]
}

# Make a new cell the edit cell, or return 0 if it is drawn already
# Clear the cell after loading it, because load reads a .mag of that name if one lies in the working folder.
proc ::leaf::open_cell {name} {
    if {$name in [cellname list allcells]} {
        return 0
    }
    load $name -silent
    box -10000um -10000um 10000um 10000um
    select area
    delete
    erase *
    return 1
}

# Place an instance of a cell with its origin at x y
proc ::leaf::place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [format %.3fum $x] [format %.3fum $y]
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
# Only local interconnect runs the height of the column, and metal1 is a pad under the via at its top.
# A full metal1 strap would couple each column to its neighbours across the whole finger width.
proc ::leaf::column {contact x y w} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.02}] [expr {$x + 0.085}] [expr {$y + $w + 0.02}]
    rect $contact [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    rect metal1 [expr {$x - 0.16}] [expr {$y + $w - 0.50}] [expr {$x + 0.16}] [expr {$y + $w}]
    rect mcon [expr {$x - 0.085}] [expr {$y + $w - 0.385}] [expr {$x + 0.085}] [expr {$y + $w - 0.215}]
    rect via1 [expr {$x - 0.13}] [expr {$y + $w - 0.30}] [expr {$x + 0.13}] [expr {$y + $w - 0.04}]
    rect metal2 [expr {$x - 0.16}] [expr {$y + $w - 0.33}] [expr {$x + 0.16}] [expr {$y + $w - 0.01}]
}

# Paint a cell of fingers sharing their diffusion, its lower left diffusion corner at the origin
proc ::leaf::paint_mos {kind w l {fingers 1}} {
    variable layers
    set shape [::bbs::layoutplan::cell_geometry $w $l $fingers]
    dict with shape {}
    set diff [dict get $layers $kind diff]
    set padhalf [expr {max($l / 2.0, 0.165)}]

    # Diffusion and gates
    set x 0
    foreach centre $gates {
        set x0 [expr {$centre - $l / 2.0}]
        set x1 [expr {$centre + $l / 2.0}]
        rect $diff $x 0 $x0 $w
        rect [dict get $layers $kind gate] $x0 0 $x1 $w
        rect poly $x0 $gatey $x1 0
        rect poly $x0 $w $x1 $top
        rect poly [expr {$centre - $padhalf}] [expr {$gatey - 0.165}] [expr {$centre + $padhalf}] [expr {$gatey + 0.165}]
        set x $x1
    }
    rect $diff $x 0 $length $w

    # Gate contacts up to metal2
    foreach centre $gates {
        square locali $centre $gatey 0.165
        square metal1 $centre $gatey 0.165
        square polycont $centre $gatey 0.085
        square mcon $centre $gatey 0.085
        square via1 $centre $gatey 0.13
        square metal2 $centre $gatey 0.16
    }

    # Source and drain columns
    foreach centre $columns {
        column [dict get $layers $kind contact] $centre 0 $w
    }
    return $shape
}

# Draw the cell of a kind, size and finger count and return its name
proc ::leaf::unit {kind w l {fingers 1}} {
    variable layers
    variable prefixes
    if {![dict exists $layers $kind]} {
        error "no unit of kind '$kind'"
    }
    set name [dict get $prefixes $kind]_w[tag $w]_l[tag $l]
    if {$fingers > 1} {
        append name _f$fingers
    }
    if {[open_cell $name]} {
        paint_mos $kind $w $l $fingers
    }
    return $name
}

# Draw the dummy end cell of a kind and size, its source and drain tied to its gate on metal2
proc ::leaf::dummy {kind w l} {
    variable layers
    variable prefixes
    if {![dict exists $layers $kind]} {
        error "no unit of kind '$kind'"
    }
    set name [dict get $prefixes $kind]_w[tag $w]_l[tag $l]_dummy
    if {[open_cell $name]} {
        set shape [paint_mos $kind $w $l]
        dict with shape {}
        rect metal2 [expr {$source - 0.16}] [expr {$gatey - 0.16}] [expr {$drain + 0.16}] [expr {$gatey + 0.16}]
        foreach x [list $source $drain] {
            rect metal2 [expr {$x - 0.16}] [expr {$gatey - 0.16}] [expr {$x + 0.16}] [expr {$w - 0.01}]
        }
    }
    return $name
}

# Draw a straight tap strip with its contacts trimmed at both ends
proc ::leaf::tap_segment {kind x0 y0 x1 y1 {trim 0.215}} {
    variable taps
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

# Draw a guard ring cell of w by h um, its origin at the outer lower left corner
# An n-well ring carries its well, grown by the margin on every side.
proc ::leaf::ring {kind w h width margin} {
    variable taps
    if {![dict exists $taps $kind]} {
        error "no tap of kind '$kind'"
    }
    set name ring_${kind}_[tag $w]x[tag $h]
    if {![open_cell $name]} {
        return $name
    }
    if {$kind eq "nwell"} {
        rect nwell [expr {-$margin}] [expr {-$margin}] [expr {$w + $margin}] [expr {$h + $margin}]
    }

    # Side contacts stop short of the corners, so the cut arrays of two sides never meet.
    set side [expr {$width + 0.3}]
    tap_segment $kind 0 0 $w $width
    tap_segment $kind 0 [expr {$h - $width}] $w $h
    tap_segment $kind 0 0 $width $h $side
    tap_segment $kind [expr {$w - $width}] 0 $w $h $side
    return $name
}

# Draw the unit MIM capacitor cell of w by l um, its origin at the lower left of the top plate
proc ::leaf::mim {w l} {
    if {$w < 2.0 || $l < 2.0} {
        error "MIM unit $w x $l um is under 2 um"
    }
    set name mim_[tag $w]x[tag $l]
    if {![open_cell $name]} {
        return $name
    }

    # Bottom plate on metal3 with a tab to the left
    rect metal3 -1.0 -0.2 [expr {$w + 0.2}] [expr {$l + 0.2}]
    rect mimcap 0 0 $w $l

    # Top plate contact and metal4
    rect metal4 0.19 0.19 [expr {$w - 0.19}] [expr {$l - 0.19}]
    rect mimcc 0.2 0.2 [expr {$w - 0.2}] [expr {$l - 0.2}]
    return $name
}

# ============================================================================
# nwell_island.tcl : shared n-well with its n-tap
# ============================================================================

namespace eval prim {
    variable wells {}
}

# Every deep n-well and n-well island drawn so far is kept with its box in
# the cell's own coordinates, so that whichever of the two comes second
# fails when it lies within the kit's n-well to deep n-well space.
proc prim::keep_wells_apart {proc kind box} {
    variable wells
    set placed [paint::placed_box $box]
    set space  [kit::rule nwell_dnwell_space]
    foreach well $wells {
        lassign $well other other_box
        if {$other eq $kind} {
            continue
        }
        set gap [box_distance $placed $other_box]
        if {$gap < $space - 1e-9} {
            error [format "%s: n-well and deep n-well lie %.3f um apart, below the kit's\
                n-well to deep n-well space %s" $proc $gap $space]
        }
    }
    lappend wells [list $kind $placed]
}

# Island geometry
#   the n-tap loop or strip sits a diffusion space outside the box, and the
#   n-well covers both with the kit's enclosure and at least its minimum
#   width. Paints without ports; returns the n-tap box B (without a tap,
#   none) and the n-well box.
proc prim::nwell_island_paint {box tap} {
    set ports [dict create]
    if {$tap ne "none"} {
        lassign [island_tap ntap $box $tap] box m1
        dict set ports B $m1
    }
    set encl [expr {max([kit::rule nwell_ntap_encl], [kit::rule nwell_pdiff_encl])}]
    set well [at_least [paint::grow $box $encl] [kit::rule nwell_width]]
    keep_wells_apart nwell_island nwell $well
    paint::rect nwell {*}$well
    dict set ports nwell $well
    return $ports
}

proc prim::nwell_island {args} {
    set p [options nwell_island {box {} tap loop} $args]
    set box   [checked_box nwell_island [dict get $p box]]
    set tap   [island_tap_kind nwell_island [dict get $p tap]]
    set ports [nwell_island_paint $box $tap]
    if {[dict exists $ports B]} {
        paint::port B m1 {*}[dict get $ports B]
    }
    return $ports
}

# ============================================================================
# dummy.tcl : half-width dummy switch, drain and source shorted
# ============================================================================

namespace eval prim {}

# Sized from the switch it serves. An even finger count gives half the
# fingers at the served finger width, so both devices share one model bin;
# an odd count gives every finger at half the width.
proc prim::dummy {args} {
    set p [options dummy {width 1.0 length 0.15 fingers 2 body ptap bus 0.5} $args]
    lassign [switch_params dummy $p] W L nf busw body
    if {$nf % 2 == 0} {
        set dummy_width   $W
        set dummy_fingers [expr {$nf / 2}]
    } else {
        set dummy_width   [expr {$W / 2.0}]
        set dummy_fingers $nf
        if {$dummy_width < [kit::rule gate_width_min]} {
            error "dummy: width $W with an odd finger count $nf gives dummy fingers of\
                   $dummy_width um, below the kit minimum [kit::rule gate_width_min]"
        }
        on_grid dummy "half width" $dummy_width
    }
    set ports [switch_device $dummy_width $L $dummy_fingers $body $busw]

    # Side strap joining the source and drain buses
    set last [expr {[dict get $ports xtot] - [kit::rule licon_diff_encl_end] \
                    + [kit::rule m1_mcon_encl]}]
    set x1 [expr {$last + [kit::rule m1_space]}]
    set x2 [expr {$x1 + $busw}]
    lassign [dict get $ports S] sx1 sy1 - sy2
    lassign [dict get $ports D] dx1 dy1 - dy2
    paint::rect m1 $sx1 $sy1 $x2 $sy2
    paint::rect m1 $dx1 $dy1 $x2 $dy2
    paint::rect m1 $x1 $dy1 $x2 $sy2

    foreach name {D G B W} {
        if {[dict exists $ports $name]} {
            paint::port $name m1 {*}[dict get $ports $name]
        }
    }
    return $ports
}

# ============================================================================
# dummy_test.tcl : sampling switch with its dummy on the hold node
# ============================================================================

proc build_cell {} {
    set W 1.5
    set L 0.15
    set N 4
    set served [paint::placed 0 0 {S IN D H G CK B B} {
        prim::switch -width $W -length $L -fingers $N
    }]

    # Dummy to the right, its tap clear of the switch diffusion
    set dx [paint::snap [expr {[dict get $served xtot] + 2 * [kit::rule diff_space] + [tap::width]}]]
    set dummy [paint::placed $dx 0 {D "" G CKB B ""} {
        prim::dummy -width $W -length $L -fingers $N
    }]

    # Hold node: drain bus of the switch to the drain bus of the dummy
    lassign [dict get $served D] - y1 x1 y2
    set x2 [lindex [paint::shift [dict get $dummy D] $dx 0] 0]
    paint::rect m1 $x1 $y1 $x2 $y2
}

# ============================================================================
# mirror_fingers_odd.tcl : mirror with an odd finger count, must fail
# ============================================================================

proc build_cell {} {
    prim::mirror -width 2.0 -length 2.0 -ratio 4 -fingers 3
}

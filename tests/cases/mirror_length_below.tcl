# ============================================================================
# mirror_length_below.tcl : mirror one grid step under minimum length, must fail
# ============================================================================

proc build_cell {} {
    prim::mirror -width 2.0 -length 0.145 -ratio 4 -fingers 2
}

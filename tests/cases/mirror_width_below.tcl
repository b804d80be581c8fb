# ============================================================================
# mirror_width_below.tcl : mirror one grid step under minimum width, must fail
# ============================================================================

proc build_cell {} {
    prim::mirror -width 0.415 -length 2.0 -ratio 4 -fingers 2
}

# ============================================================================
# switch_width_below.tcl : switch one grid step under minimum width, must fail
# ============================================================================

proc build_cell {} {
    prim::switch -width 0.415 -length 0.15 -fingers 1
}

# ============================================================================
# pair_width_below.tcl : pair one grid step under minimum width, must fail
# ============================================================================

proc build_cell {} {
    prim::switch_pair -width 0.415 -length 0.15 -fingers 4
}

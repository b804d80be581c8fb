# ============================================================================
# dummy_width_below.tcl : dummy one grid step under minimum width, must fail
# ============================================================================

proc build_cell {} {
    prim::dummy -width 0.415 -length 0.15 -fingers 2
}

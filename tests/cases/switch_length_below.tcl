# ============================================================================
# switch_length_below.tcl : switch one grid step under minimum length, must fail
# ============================================================================

proc build_cell {} {
    prim::switch -width 1.0 -length 0.145 -fingers 1
}

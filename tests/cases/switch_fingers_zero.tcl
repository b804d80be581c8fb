# ============================================================================
# switch_fingers_zero.tcl : switch with no fingers, must fail
# ============================================================================

proc build_cell {} {
    prim::switch -width 1.0 -length 0.15 -fingers 0
}

# ============================================================================
# pair_fingers_zero.tcl : pair of no fingers, must fail
# ============================================================================

proc build_cell {} {
    prim::switch_pair -width 1.0 -length 0.15 -fingers 0
}

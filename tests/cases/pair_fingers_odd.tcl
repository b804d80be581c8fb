# ============================================================================
# pair_fingers_odd.tcl : pair of an odd finger count, must fail
# ============================================================================

proc build_cell {} {
    prim::switch_pair -width 1.0 -length 0.15 -fingers 3
}

# ============================================================================
# pair_fingers_six.tcl : pair of six fingers a side, not ABBA, must fail
# ============================================================================

proc build_cell {} {
    prim::switch_pair -width 1.0 -length 0.15 -fingers 6
}

# ============================================================================
# pair_eight.tcl : pair of eight fingers a side, ABBAABBA, must build
# ============================================================================

proc build_cell {} {
    prim::switch_pair -width 1.0 -length 0.15 -fingers 8
}

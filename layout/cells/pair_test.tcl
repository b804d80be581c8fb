# ============================================================================
# pair_test.tcl : matched switch pair of four fingers a side
# ============================================================================

proc build_cell {} {
    prim::switch_pair -width 1.5 -length 0.15 -fingers 4
}

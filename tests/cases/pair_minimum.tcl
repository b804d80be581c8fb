# ============================================================================
# pair_minimum.tcl : pair at minimum width and track, must build
# ============================================================================

proc build_cell {} {
    prim::switch_pair -width 0.42 -length 0.15 -fingers 4 -track 0.26
}

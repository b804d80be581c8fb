# ============================================================================
# dummy_minimum.tcl : dummy of a minimum two-finger switch, must build
# ============================================================================

proc build_cell {} {
    prim::dummy -width 0.42 -length 0.15 -fingers 2
}

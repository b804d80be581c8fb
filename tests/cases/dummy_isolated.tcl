# ============================================================================
# dummy_isolated.tcl : dummy in its own p-well, must build
# ============================================================================

proc build_cell {} {
    prim::dummy -width 1.0 -length 0.15 -fingers 4 -body isolated
}

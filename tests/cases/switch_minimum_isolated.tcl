# ============================================================================
# switch_minimum_isolated.tcl : minimum switch in its own p-well, must build
# ============================================================================

proc build_cell {} {
    prim::switch -width 0.42 -length 0.15 -fingers 1 -body isolated
}

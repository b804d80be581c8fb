# ============================================================================
# switch_minimum.tcl : switch exactly at the kit minimum, must build
# ============================================================================

proc build_cell {} {
    prim::switch -width 0.42 -length 0.15 -fingers 1
}

# ============================================================================
# dummy_half_width_minimum.tcl : odd-finger dummy, half width at minimum, must build
# ============================================================================

proc build_cell {} {
    prim::dummy -width 0.84 -length 0.15 -fingers 3
}

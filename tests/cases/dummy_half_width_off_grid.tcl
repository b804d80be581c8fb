# ============================================================================
# dummy_half_width_off_grid.tcl : odd-finger dummy, half width off grid, must fail
# ============================================================================

proc build_cell {} {
    prim::dummy -width 1.005 -length 0.15 -fingers 3
}

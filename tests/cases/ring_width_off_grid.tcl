# ============================================================================
# ring_width_off_grid.tcl : guard ring with a width off the grid, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {0 0 2 2} -type ptap -width 0.252
}

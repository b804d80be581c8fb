# ============================================================================
# ring_gap_grid.tcl : metal 1 cut one grid step wide, must fail
# ============================================================================

# The cut lies between the corner and the first contact of the left side.
proc build_cell {} {
    prim::guard_ring -box {0 0 3 3} -type ptap -width 0.25 -pin PTAP
    paint::erase_rect m1 -0.25 0 0 [kit::rule grid]
}

# ============================================================================
# ring_width_below.tcl : guard ring with a width just below the minimum, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {0 0 2 2} -type ptap -width 0.245
}

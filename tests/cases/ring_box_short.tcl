# ============================================================================
# ring_box_short.tcl : guard ring with a box of three numbers, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {0 0 2} -type ptap
}

# ============================================================================
# ring_box_empty.tcl : guard ring with a box with x2 below x1, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {2 0 0 2} -type nwell
}

# ============================================================================
# ring_box_text.tcl : guard ring with a box holding a word, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {0 0 two 2} -type ptap
}

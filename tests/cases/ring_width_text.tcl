# ============================================================================
# ring_width_text.tcl : guard ring with a width that is no number, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {0 0 2 2} -type nwell -width wide
}

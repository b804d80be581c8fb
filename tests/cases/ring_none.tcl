# ============================================================================
# ring_none.tcl : switch with no guard ring, must fail the check
# ============================================================================

proc build_cell {} {
    prim::switch -width 0.42 -length 0.15 -fingers 1
}

# ============================================================================
# ring_type_unknown.tcl : guard ring of an unknown type, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {0 0 2 2} -type pwell
}

# ============================================================================
# ring_label_missing.tcl : closed ring whose label is erased, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {0 0 3 3} -type ptap -width 0.25 -pin PTAP
    select top cell
    erase labels
}

# ============================================================================
# ring_gap_metal.tcl : p-tap ring cut in metal 1 only, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {0 0 3 3} -type ptap -width 0.25 -pin PTAP
    foreach layer {mcon m1} {
        paint::erase_rect $layer -0.25 1.2 0 1.8
    }
}

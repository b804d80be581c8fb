# ============================================================================
# ring_gap_diffusion.tcl : p-tap ring cut in diffusion only, must fail
# ============================================================================

proc build_cell {} {
    prim::guard_ring -box {0 0 3 3} -type ptap -width 0.25 -pin PTAP
    foreach layer {psc psd} {
        paint::erase_rect $layer -0.25 1.2 0 1.8
    }
}

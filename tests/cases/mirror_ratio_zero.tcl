# ============================================================================
# mirror_ratio_zero.tcl : mirror with a ratio of zero, must fail
# ============================================================================

proc build_cell {} {
    prim::mirror -width 2.0 -length 2.0 -ratio 0 -fingers 2
}

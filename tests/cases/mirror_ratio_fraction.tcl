# ============================================================================
# mirror_ratio_fraction.tcl : mirror with a fractional ratio, must fail
# ============================================================================

proc build_cell {} {
    prim::mirror -width 2.0 -length 2.0 -ratio 2.5 -fingers 2
}

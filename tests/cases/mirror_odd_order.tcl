# ============================================================================
# mirror_odd_order.tcl : 1:3 mirror of four-gate units, must build
# ============================================================================

proc build_cell {} {
    prim::mirror -width 1.0 -length 0.5 -ratio 3 -fingers 4
}

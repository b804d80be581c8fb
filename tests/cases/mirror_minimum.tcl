# ============================================================================
# mirror_minimum.tcl : 1:1 mirror exactly at the kit minimum, must build
# ============================================================================

proc build_cell {} {
    prim::mirror -width 0.42 -length 0.15 -ratio 1 -fingers 2
}

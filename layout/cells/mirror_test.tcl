# ============================================================================
# mirror_test.tcl : 1:4 NMOS current mirror with long gates
# ============================================================================

proc build_cell {} {
    prim::mirror -width 2.0 -length 2.0 -ratio 4 -fingers 2
}

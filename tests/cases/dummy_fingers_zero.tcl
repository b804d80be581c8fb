# ============================================================================
# dummy_fingers_zero.tcl : dummy served by a switch of no fingers, must fail
# ============================================================================

proc build_cell {} {
    prim::dummy -width 1.5 -length 0.15 -fingers 0
}

# ============================================================================
# switch_test_main.tcl : main sampling switch candidate in deep n-well
# ============================================================================

proc build_cell {} {
    prim::switch -width 1.5 -length 0.15 -fingers 10 -body isolated -bus 0.8
}

# ============================================================================
# switch_test_min.tcl : smallest single-finger switch on a p-tap
# ============================================================================

proc build_cell {} {
    prim::switch -width 0.42 -length 0.15 -fingers 1 -body ptap
}

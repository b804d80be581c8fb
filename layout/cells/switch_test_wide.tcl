# ============================================================================
# switch_test_wide.tcl : many-finger switch on a p-tap
# ============================================================================

proc build_cell {} {
    prim::switch -width 1.0 -length 0.3 -fingers 16 -body ptap
}

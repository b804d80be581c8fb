# ============================================================================
# switch_body_unknown.tcl : switch with an unknown body option, must fail
# ============================================================================

proc build_cell {} {
    prim::switch -width 1.0 -length 0.15 -fingers 1 -body nwell
}

# ============================================================================
# dummy_fingers_fraction.tcl : dummy with a fractional finger count, must fail
# ============================================================================

proc build_cell {} {
    prim::dummy -width 1.5 -length 0.15 -fingers 2.5
}

# ============================================================================
# dummy_half_width_below.tcl : odd-finger dummy, half width under minimum, must fail
# ============================================================================

proc build_cell {} {
    prim::dummy -width 0.83 -length 0.15 -fingers 3
}

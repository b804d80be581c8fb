# ============================================================================
# pair_track_below.tcl : pair with tracks narrower than a via, must fail
# ============================================================================

proc build_cell {} {
    prim::switch_pair -width 1.0 -length 0.15 -fingers 4 -track 0.255
}

# ============================================================================
# mirror_strip_long.tcl : mirror too long for taps at its ends, must fail
# ============================================================================

proc build_cell {} {
    prim::mirror -width 2.0 -length 2.0 -ratio 8 -fingers 2
}

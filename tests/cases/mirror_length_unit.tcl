# ============================================================================
# mirror_length_unit.tcl : mirror with a length in SPICE units, must fail
# ============================================================================

proc build_cell {} {
    prim::mirror -width 2.0 -length 2u -ratio 4 -fingers 2
}

# ============================================================================
# mirror_width_text.tcl : mirror with a width that is no number, must fail
# ============================================================================

proc build_cell {} {
    prim::mirror -width abc -length 2.0 -ratio 4 -fingers 2
}

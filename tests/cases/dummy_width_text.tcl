# ============================================================================
# dummy_width_text.tcl : dummy with a width that is no number, must fail
# ============================================================================

proc build_cell {} {
    prim::dummy -width abc -length 0.15 -fingers 2
}

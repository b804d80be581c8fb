# ============================================================================
# switch_width_text.tcl : switch with a width that is no number, must fail
# ============================================================================

proc build_cell {} {
    prim::switch -width abc -length 0.15 -fingers 1
}

# ============================================================================
# pair_width_text.tcl : pair with a width that is no number, must fail
# ============================================================================

proc build_cell {} {
    prim::switch_pair -width wide -length 0.15 -fingers 4
}

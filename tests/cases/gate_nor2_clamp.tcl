# ============================================================================
# gate_nor2_clamp.tcl : clamped NOR2 of two fingers, must build
# ============================================================================

proc build_cell {} {
    prim::gate -kind nor2 -wn 0.84 -wp 1.68 -fingers 2 -clamp 1
}

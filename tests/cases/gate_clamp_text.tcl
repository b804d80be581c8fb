# ============================================================================
# gate_clamp_text.tcl : NOR2 with a clamp in words, must fail
# ============================================================================

proc build_cell {} {
    prim::gate -kind nor2 -wn 0.42 -wp 0.42 -clamp yes
}

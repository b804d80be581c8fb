# ============================================================================
# gate_nfingers_text.tcl : NMOS finger count in words, must fail
# ============================================================================

proc build_cell {} {
    prim::gate -kind inv -wn 0.42 -wp 1.68 -fingers 2 -nfingers one
}

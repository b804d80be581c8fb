# ============================================================================
# gate_nfingers_above.tcl : inverter with more NMOS fingers, must fail
# ============================================================================

proc build_cell {} {
    prim::gate -kind inv -wn 0.84 -wp 0.84 -fingers 1 -nfingers 2
}

# ============================================================================
# gate_inv_split.tcl : inverter of one NMOS and three PMOS fingers, must build
# ============================================================================

proc build_cell {} {
    prim::gate -kind inv -wn 0.42 -wp 6.0 -ln 0.15 -lp 0.15 -fingers 3 -nfingers 1
}

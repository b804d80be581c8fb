# ============================================================================
# gate_nfingers_nand2.tcl : NAND2 with fewer NMOS fingers, must fail
# ============================================================================

proc build_cell {} {
    prim::gate -kind nand2 -wn 0.84 -wp 0.84 -fingers 2 -nfingers 1
}

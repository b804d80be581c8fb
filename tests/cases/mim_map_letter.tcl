# ============================================================================
# mim_map_letter.tcl : MiM map holding a letter of no side, must fail
# ============================================================================

proc build_cell {} {
    prim::mim_array -unit 4.0 -rows 3 -columns 3 -map {{D D D} {P X N} {D D D}}
}

# ============================================================================
# mim_trim_flag.tcl : MiM array with a trim flag not 0 or 1, must fail
# ============================================================================

proc build_cell {} {
    prim::mim_array -unit 4.0 -rows 3 -columns 3 -map {{D D D} {P D N} {D D D}} -trim 2
}

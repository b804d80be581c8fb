# ============================================================================
# mim_trim_unreached.tcl : trimmed MiM array with a stranded dummy, must fail
# ============================================================================

proc build_cell {} {
    prim::mim_array -unit 4.0 -rows 3 -columns 3 -map {{D D D} {P D N} {N P D}} -trim 1
}

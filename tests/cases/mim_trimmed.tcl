# ============================================================================
# mim_trimmed.tcl : trimmed 4 x 4 MiM array in a dummy ring
# ============================================================================

proc build_cell {} {
    prim::mim_array -unit 4.0 -rows 4 -columns 4 -trim 1 \
        -map {{D D D D} {D P N D} {D N P D} {D D D D}}
}

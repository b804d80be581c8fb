# ============================================================================
# mim_small.tcl : smallest MiM array that the generator draws
# ============================================================================

proc build_cell {} {
    prim::mim_array -unit 1.0 -rows 3 -columns 3 -contact 1 -stub 0.5 \
        -map {{D D D} {P D N} {D D D}}
}

# ============================================================================
# mim_unit_below.tcl : MiM unit one grid step under minimum, must fail
# ============================================================================

proc build_cell {} {
    prim::mim_array -unit 0.995 -rows 3 -columns 3 -contact 1 -stub 0.5 \
        -map {{D D D} {D P D} {D N D}}
}

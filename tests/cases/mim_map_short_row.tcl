# ============================================================================
# mim_map_short_row.tcl : MiM map row one unit short, must fail
# ============================================================================

proc build_cell {} {
    prim::mim_array -unit 4.0 -rows 3 -columns 3 -map {{D D D} {P N} {D D D}}
}

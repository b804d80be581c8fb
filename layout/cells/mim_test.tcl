# ============================================================================
# mim_test.tcl : 4 x 4 common-centroid MiM core in a dummy ring
# ============================================================================

proc build_cell {} {
    set map {
        {D D D D D D}
        {D P N P N D}
        {D N P N P D}
        {D P N P N D}
        {D N P N P D}
        {D D D D D D}
    }
    prim::mim_array -unit 8.35 -rows 6 -columns 6 -map $map \
        -placement [file join $::env(OUT) $::env(CELL).map]
}

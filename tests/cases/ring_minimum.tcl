# ============================================================================
# ring_minimum.tcl : both ring types at the minimum width, must pass
# ============================================================================

proc build_cell {} {
    set ptap [prim::guard_ring -box {0 0 2 2} -type ptap -width 0.25 -pin PTAP]
    set inner [paint::grow $ptap [kit::rule tap_nwell_space]]
    prim::guard_ring -box $inner -type nwell -width 0.25 -pin NWELL
}

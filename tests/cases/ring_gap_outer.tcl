# ============================================================================
# ring_gap_outer.tcl : two rings, the outer one cut in metal 1
# ============================================================================

proc build_cell {} {
    set ptap [prim::guard_ring -box {0 0 3 3} -type ptap -width 0.25 -pin PTAP]
    set inner [paint::grow $ptap [kit::rule tap_nwell_space]]
    set nwell [prim::guard_ring -box $inner -type nwell -width 0.25 -pin NWELL]
    foreach layer {mcon m1} {
        paint::erase_rect $layer [lindex $nwell 0] 1.2 [lindex $inner 0] 1.8
    }
}

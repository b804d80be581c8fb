# ============================================================================
# ring_test.tcl : isolated switch in a p-tap and an n-well ring
# ============================================================================

proc build_cell {} {
    prim::switch -width 0.42 -length 0.15 -fingers 2 -body isolated
    set switch [paint::extent]
    set width 0.34

    # P-tap ring clear of the switch's n-well
    set inner [paint::grow $switch [kit::rule tap_nwell_space]]
    prim::guard_ring -box $inner -type ptap -width $width -pin PTAP

    # N-well ring clear of the switch's deep n-well
    set inner [paint::grow $switch [kit::rule nwell_dnwell_space]]
    prim::guard_ring -box $inner -type nwell -width $width -pin NWELL
}

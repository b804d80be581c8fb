# ============================================================================
# build_mirror.tcl : rings placed shifted, mirrored and nested
# ============================================================================

proc build_cell {} {
    set ring {prim::guard_ring -box {0 0 2 2} -type ptap -width 0.25 -pin}
    paint::placed 5 1 {} [list {*}$ring SHIFTED]
    paint::mirrored -5 1 {} [list {*}$ring MIRRORED]
    paint::placed 10 0 {} [list paint::mirrored 2 6 {} [list {*}$ring INSIDE]]
    paint::mirrored 0 12 {} [list paint::mirrored 3 0 {} [list {*}$ring TWICE]]
}

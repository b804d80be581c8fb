# ============================================================================
# pair.tcl : switch pair generator parameters
# ============================================================================

# Bad parameters stop the generator and name the parameter
foreach {cell pattern} {
    pair_fingers_six  {switch_pair: fingers 6 per side is not a multiple of 4}
    pair_fingers_odd  {switch_pair: fingers 3 per side is not a multiple of 4}
    pair_fingers_zero {switch_pair: fingers must be at least 1}
    pair_width_below  {switch_pair: width 0.415 is below the kit minimum 0.42}
    pair_width_text   {switch_pair: width 'wide' is not a number}
    pair_track_below  {switch_pair: track 0.255 is below the via 1 size 0.26}
} {
    case $cell [list build_fails $cell $pattern]
}

# At the minimum and at two ABBA groups the cell builds clean
foreach cell {pair_minimum pair_eight} {
    case $cell [list build_clean $cell]
}

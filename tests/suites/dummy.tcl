# ============================================================================
# dummy.tcl : dummy generator parameters and hand pedestal
# ============================================================================

source [file join $root hand dummy_check.tcl]
set dummy_dir [file join $test::scratch dummy]

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

foreach {cell pattern} {
    dummy_fingers_zero        {dummy: fingers must be at least 1}
    dummy_fingers_fraction    {dummy: fingers '2.5' is not a whole number}
    dummy_width_below         {dummy: width 0.415 is below the kit minimum 0.42}
    dummy_width_text          {dummy: width 'abc' is not a number}
    dummy_half_width_below    {dummy: width 0.83 with an odd finger count 3 gives dummy fingers of 0.415 um}
    dummy_half_width_off_grid {dummy: half width 0.5025 is off the 0.005 um grid}
} {
    case $cell [list build_fails $cell $pattern]
}

foreach cell {dummy_minimum dummy_half_width_minimum dummy_isolated} {
    case $cell [list build_clean $cell]
}

# ----------------------------------------------------------------------------
# Hand pedestal
# ----------------------------------------------------------------------------

# Bench and hand agree at tt_27
case dummy_hand_tt {
    puts "      [dummyhand::summary [dummyhand::run [file join $dummy_dir tt]]]"
}

# Agreement limit, both senses, on negative and positive figures
case dummy_agree_inside {
    dummyhand::agree bare -3.7499 -3.0
    dummyhand::agree bare -2.2501 -3.0
    dummyhand::agree step 3.7499 3.0
}
case dummy_agree_past_high {
    must_fail {dummyhand::agree bare -3.756 -3.0} {differ by \+25\.2 %}
    must_fail {dummyhand::agree step 3.756 3.0} {differ by \+25\.2 %}
}
case dummy_agree_past_low {
    must_fail {dummyhand::agree bare -2.244 -3.0} {differ by -25\.2 %}
    must_fail {dummyhand::agree step 2.244 3.0} {differ by -25\.2 %}
}
case dummy_sign_swapped {
    must_fail {dummyhand::agree bare 3.224 -3.224} {differ by -200\.0 %}
}
case dummy_bench_zero {
    must_fail {dummyhand::agree step 2.7 0} {bench step is zero}
}

# Worked example: area 0.9 um2, Cox 10 fF/um2, overdrive 0.4 V, 1 pF
set dummy_op_text "vth_main = 0.5\ncov_main = 1e-15\nvth_dummy = 0.5\ncov_dummy = 0.5e-15\ncgate = 9e-15"
case dummy_formula {
    set hand [dummyhand::pedestals $dummy_op_text]
    expect_equal [format %.4f [dict get $hand bare]] -3.2000
    expect_equal [format %.4f [dict get $hand step]] 3.6000
    expect_equal [format %.4f [dict get $hand comp]] 0.4000
}
case dummy_below_threshold {
    set text [string map {"vth_main = 0.5" "vth_main = 1.0"} $dummy_op_text]
    expect_equal [format %.4f [dict get [dummyhand::pedestals $text] bare]] -1.9000
}
case dummy_capacitance_not_positive {
    set text [string map {"cgate = 9e-15" "cgate = 0"} $dummy_op_text]
    must_fail {dummyhand::pedestals $text} {not positive}
}

# Bench output missing or garbled
case dummy_figure_missing {
    must_fail {dummyhand::bench_figures "pedestal_bare = -3.2"} {no 'pedestal_comp = value' line}
    must_fail {dummyhand::bench_figures ""} {no 'pedestal_bare = value' line}
}
case dummy_figure_garbled {
    must_fail {dummyhand::bench_figures "pedestal_bare = -3.2x\npedestal_comp = -0.01"} \
        {'-3.2x' is not a number}
    must_fail {dummyhand::bench_figures "pedestal_bare = -3.2\npedestal_comp = nan"} \
        {'nan' is not a number}
}

# Bench with a figure removed or the dummy's gate swapped
case dummy_bench_echo_removed {
    set text [bench_changed dummy_pedestal {echo "pedestal_comp = $&comp"} {}]
    must_fail {dummyhand::run [file join $dummy_dir echo] tt 27 $text} \
        {no 'pedestal_comp = value' line}
}
case dummy_gate_swapped {
    set text [bench_changed dummy_pedestal {xcomp INC HC CK CKB B} {xcomp INC HC CK OFF B}]
    must_fail {dummyhand::run [file join $dummy_dir swapped] tt 27 $text} \
        {hand step .* differ by|bench step is zero}
}

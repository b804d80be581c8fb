# ============================================================================
# ron.tcl : hand triode Ron against the switch bench
# ============================================================================

source [file join $root hand ron_check.tcl]
set ron_dir [file join $test::scratch ron]

# Bench and hand agree at tt_27, VS = 0.9 V
case ron_hand_tt {
    set result [ronhand::run [file join $ron_dir tt]]
    puts [format "      hand %.2f ohm, bench %.2f ohm, error %+.1f %%" \
        [dict get $result hand] [dict get $result bench] \
        [expr {100 * [dict get $result error]}]]
}

# Agreement limit, both senses
agree_limits ron ronhand::agree 50.0
case ron_factor_two {
    must_fail {ronhand::agree 46.3 [expr {2 * 52.9}]} {differ by}
    must_fail {ronhand::agree [expr {2 * 46.3}] 52.9} {differ by}
}

# A bench with gate and well pins swapped is caught
case ron_swapped_terminal {
    set swapped [bench_changed switch_ron "xdut S D G W" "xdut S D W G"]
    must_fail {ronhand::run [file join $ron_dir swapped] tt 27 $swapped} {differ by|not a number}
}

# Figures missing or garbled
case ron_figure_missing {
    must_fail {ronhand::figure "ron_max = 52.9" ron_vcm} {no 'ron_vcm = value' line}
}
case ron_figure_garbled {
    must_fail {ronhand::figure "ron_vcm = 52.9x" ron_vcm} {'52.9x' is not a number}
    must_fail {ronhand::figure "ron_vcm = nan" ron_vcm} {'nan' is not a number}
}
case ron_figure_last {
    expect_equal [ronhand::figure "ron_vcm =  5.0e+01\nron_vcm = 52.9" ron_vcm] 52.9
}

# Device below threshold or without current
case ron_below_threshold {
    must_fail {ronhand::triode 1.9 0.75 1e-4} {not above threshold}
    must_fail {ronhand::triode 0.75 0.75 0} {not positive}
}

# Missing model library
case ron_models_missing {
    without_kit {ronhand::run [file join $ron_dir nomodel]} {model library .* not found}
}

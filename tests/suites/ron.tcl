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
case ron_agree_inside {
    ronhand::agree 61.9 50.0
    ronhand::agree 38.1 50.0
}
case ron_agree_past_high {
    must_fail {ronhand::agree 62.6 50.0} {differ by \+25\.2 %}
}
case ron_agree_past_low {
    must_fail {ronhand::agree 37.4 50.0} {differ by -25\.2 %}
}
case ron_factor_two {
    must_fail {ronhand::agree 46.3 [expr {2 * 52.9}]} {differ by}
    must_fail {ronhand::agree [expr {2 * 46.3}] 52.9} {differ by}
}

# A bench with gate and well pins swapped is caught
case ron_swapped_terminal {
    set handle [open [file join $root benches switch_ron.sp]]
    set text [read $handle]
    close $handle
    set swapped [string map {"xdut S D G W" "xdut S D W G"} $text]
    if {$swapped eq $text} {
        error "the bench has no 'xdut S D G W' line to swap"
    }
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
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $test::scratch no_pdk]
    set code [catch {ronhand::run [file join $ron_dir nomodel]} message]
    unset ::env(PDK_ROOT)
    array set ::env $saved
    if {$code == 0 || ![regexp {model library .* not found} $message]} {
        error "a missing model library was not reported: $message"
    }
}

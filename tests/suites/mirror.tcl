# ============================================================================
# mirror.tcl : mirror generator, unit order and hand ratio error
# ============================================================================

source [file join $root layout lib mirror.tcl]
source [file join $root hand mirror_check.tcl]
set mirror_dir [file join $test::scratch mirror]

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

# Bad parameters stop the generator and name the parameter
foreach {cell pattern} {
    mirror_ratio_zero     {mirror: ratio must be at least 1 \(got 0\)}
    mirror_ratio_fraction {mirror: ratio '2.5' is not a whole number}
    mirror_fingers_odd    {mirror: fingers must be even and at least 2 \(got 3\)}
    mirror_width_below    {mirror: width 0.415 is below the kit minimum 0.42}
    mirror_length_below   {mirror: length 0.145 is below the kit minimum 0.15}
    mirror_width_text     {mirror: width 'abc' is not a number}
    mirror_length_unit    {mirror: length '2u' is not a number}
    mirror_strip_long     {mirror: ratio 8 with 2 fingers gives a strip 45\.\d+ um long}
} {
    case $cell [list build_fails $cell $pattern]
}

# At the kit minimum, and with units of four gates, the cell builds clean
foreach cell {mirror_minimum mirror_odd_order} {
    case $cell [list build_clean $cell]
}

# ----------------------------------------------------------------------------
# Unit order
# ----------------------------------------------------------------------------

case mirror_order_one_four {
    expect_equal [prim::mirror_order 1 4] {B B A B B}
}
case mirror_order_two_eight {
    expect_equal [prim::mirror_order 2 8] {B B A B B B B A B B}
}

# Every order holds the right counts, and is symmetric wherever it can be
case mirror_order_symmetric {
    for {set reference 1} {$reference <= 4} {incr reference} {
        for {set ratio 1} {$ratio <= 8} {incr ratio} {
            set output [expr {$ratio * $reference}]
            set order [prim::mirror_order $reference $output]
            set count [llength [lsearch -all $order A]]
            if {$count != $reference || [llength $order] != $reference + $output} {
                error "$reference:$output gives $order"
            }
            if {($reference % 2 == 0 || $output % 2 == 0) && $order ne [lreverse $order]} {
                error "$reference:$output gives $order, which is not symmetric"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Hand ratio error
# ----------------------------------------------------------------------------

# Bench and hand agree at tt_27
case mirror_hand_tt {
    set result [mirrorhand::run [file join $mirror_dir tt]]
    puts [format "      hand %.3f %%, bench %.3f %%, lambda %.4f /V, error %+.1f %%" \
        [dict get $result hand] [dict get $result bench] [dict get $result lambda] \
        [expr {100 * [dict get $result error]}]]
}

# Agreement limit, both senses
agree_limits mirror mirrorhand::agree 1.0
case mirror_sign_swapped {
    must_fail {mirrorhand::agree -0.733 0.761} {differ by}
    must_fail {mirrorhand::agree 0.733 -0.761} {differ by}
}
case mirror_factor_two {
    must_fail {mirrorhand::agree 0.733 [expr {2 * 0.761}]} {differ by}
    must_fail {mirrorhand::agree [expr {2 * 0.733}] 0.761} {differ by}
}
case mirror_bench_zero {
    must_fail {mirrorhand::agree 0.733 0} {bench ratio error is zero}
}

# A bench with IN and OUT swapped is caught
case mirror_swapped_terminal {
    set swapped [bench_changed mirror_ratio "xdut  IN OUT 0 0" "xdut  OUT IN 0 0"]
    must_fail {mirrorhand::run [file join $mirror_dir swapped] tt 27 $swapped} {differ by}
}

# Figures missing or garbled
case mirror_figure_missing {
    must_fail {handsim::figure mirror_check "ratio_error = 0.76" ratio_signed} \
        {no 'ratio_signed = value' line}
}
case mirror_figure_garbled {
    must_fail {handsim::figure mirror_check "ratio_signed = 0.76%" ratio_signed} \
        {'0.76%' is not a number}
    must_fail {handsim::figure mirror_check "ratio_signed = nan" ratio_signed} \
        {'nan' is not a number}
    must_fail {handsim::figure mirror_check "ratio_signed =" ratio_signed} \
        {no 'ratio_signed = value' line}
}

# Operating point without current or output conductance
case mirror_no_current {
    must_fail {mirrorhand::clm 2e-6 0 0.76} {drain current 0 A is not positive}
    must_fail {mirrorhand::clm 0 4e-5 0.76} {output conductance 0 S is not positive}
}

# Missing model library and missing bench
case mirror_models_missing {
    without_kit {mirrorhand::run [file join $mirror_dir nomodel]} {model library .* not found}
}
case mirror_bench_missing {
    must_fail {handsim::bench_deck mirror_check mirror_absent mirror_test tt 27} \
        {bench .*mirror_absent.sp not found}
}

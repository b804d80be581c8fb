# ============================================================================
# hand.tcl : hand analysis, its examples, arguments and cross-checks
# ============================================================================

source [file join $root hand analysis.tcl]
set hand_dir [file join $test::scratch hand]

# ----------------------------------------------------------------------------
# Worked examples of the notes, at 290 K
# ----------------------------------------------------------------------------

foreach name {cmin_8 cmin_12 cmin_14 cmin_16 cmin_20 settle_14 ron_bound_14
              pedestal_42 jitter_16 jitter_12 jitter_8} row [hand::examples 290.0] {
    case hand_example_$name [list hand::check_example {*}$row]
}

case hand_examples_all {
    expect_equal [hand::check_examples 290.0] 11
}

# Just past the printed precision
case hand_example_pedestal_vth_off {
    set value [expr {[hand::pedestal_notes 10 0.35 5 1000 3 0 0.65] * 1e3}]
    must_fail {hand::check_example pedestal $value 42 1} {'pedestal' gives 41.125 against 42}
}
case hand_example_step_edges {
    hand::check_example edge 1.2499 1.2 0.1
    hand::check_example edge 1.1501 1.2 0.1
    must_fail {hand::check_example edge 1.2501 1.2 0.1} {gives 1.2501 against 1.2}
    must_fail {hand::check_example edge 1.1499 1.2 0.1} {gives 1.1499 against 1.2}
}

# The capacitance table fails at 300 K
case hand_examples_300k {
    must_fail {hand::check_examples 300.0} {Cmin, 16 bits \(pF\)' gives 213.468 against 206}
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

case hand_options_defaults {
    expect_equal [hand::options {}] {bits 10 vfs 1.0 fs 50e6 vdd 1.8 temp 398.15}
    expect_equal [dict get [hand::options {-bits 12 -temp 300}] bits] 12
}
case hand_option_missing {
    must_fail {hand::options {-bits}} {^hand: -bits needs a value$}
    must_fail {hand::options {-bits 12 -vfs}} {^hand: -vfs needs a value$}
}
case hand_option_garbled {
    must_fail {hand::options {-bits 1x}} {^hand: -bits '1x' is not a number$}
    must_fail {hand::options {-fs nan}} {^hand: -fs 'nan' is not a number$}
    must_fail {hand::options {-bits 10.5}} {-bits '10.5' is not a whole number}
    must_fail {hand::options {-vdd -1.8}} {-vdd must be positive}
    must_fail {hand::options {-bit 12}} {unknown argument '-bit'}
}
case hand_script_arguments {
    set script [file join $root hand analysis.tcl]
    must_fail {exec tclsh $script -temp} {hand: -temp needs a value}
    must_fail {exec tclsh $script -temp warm} {hand: -temp 'warm' is not a number}
}

# ----------------------------------------------------------------------------
# Worst and least over corners, both orders
# ----------------------------------------------------------------------------

case hand_extreme_orders {
    expect_equal [hand::extreme {ss_125 69.4 tt_27 46.3} max] {ss_125 69.4}
    expect_equal [hand::extreme {tt_27 46.3 ss_125 69.4} max] {ss_125 69.4}
    expect_equal [hand::extreme {ss_125 69.4 tt_27 46.3} min] {tt_27 46.3}
    expect_equal [hand::extreme {tt_27 46.3 ss_125 69.4} min] {tt_27 46.3}
}
case hand_extreme_bad {
    must_fail {hand::extreme {} max} {no values}
    must_fail {hand::extreme {a 1} worst} {max or min}
}

# Trim unit window: least and greatest whatever the order, just past each
# bound, and the typical corner's minimum
case hand_trim_orders {
    set forward {tt_27 0.75e-3 ss_125 0.87e-3 ff_m40 0.69e-3}
    set backward {ff_m40 0.69e-3 ss_125 0.87e-3 tt_27 0.75e-3}
    foreach units [list $forward $backward] {
        lassign [hand::check_trim $units 0.5e-3 1.0e-3 0.6e-3 tt_27] least greatest
        expect_equal $least {ff_m40 0.69e-3}
        expect_equal $greatest {ss_125 0.87e-3}
    }
}
case hand_trim_outside {
    hand::check_trim {tt_27 0.6001e-3 ss_125 0.5001e-3 ff_m40 0.9999e-3} 0.5e-3 1.0e-3 0.6e-3 tt_27
    must_fail {hand::check_trim {tt_27 0.7e-3 ss_125 0.4999e-3} 0.5e-3 1.0e-3 0.6e-3 tt_27} \
        {0.500 mV at ss_125 lies outside}
    must_fail {hand::check_trim {tt_27 0.7e-3 ff_m40 1.0001e-3} 0.5e-3 1.0e-3 0.6e-3 tt_27} \
        {1.000 mV at ff_m40 lies outside}
    must_fail {hand::check_trim {tt_27 0.5999e-3 ff_m40 0.7e-3} 0.5e-3 1.0e-3 0.6e-3 tt_27} \
        {at tt_27 is below 0.6 mV}
    must_fail {hand::check_trim {ss_125 0.7e-3} 0.5e-3 1.0e-3 0.6e-3 tt_27} {no trim unit at tt_27}
}
case hand_trim_schematic {
    expect_equal [hand::schematic_trim] 0.860
}

# Switches to VCM as drawn, and drawn wrongly
case hand_switches_schematic {
    expect_equal [hand::drawn_switches] {bottom 12 reset 2}
}
proc sampler_with {from to} {
    set text [hand::read_text [file join $::root cells sampler.spice]]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the schematic has no '$from' to change"
    }
    return $changed
}
case hand_switches_unequal {
    set text [sampler_with "VCM        VCM        sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=12\nXMBN" \
        "VCM        VCM        sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=11\nXMBN"]
    must_fail {hand::drawn_switches $text} {XMBP and XMBN of sampler have 11 and 12 fingers}
    set text [sampler_with "W=1.5 L=0.15 m=2\n\n" "W=1.5 L=0.15 m=3\n\n"]
    must_fail {hand::drawn_switches $text} {XMRP and XMRN of sampler have 2 and 3 fingers}
}
case hand_switches_garbled {
    set text [sampler_with "W=1.5 L=0.15 m=2\n\n" "W=1.5 L=0.15 m=2x\n\n"]
    must_fail {hand::drawn_switches $text} {XMRN of sampler has m='2x', not a number}
    set text [sampler_with "W=1.5 L=0.15 m=2\n\n" "W=1.5 L=0.15 m=1.5\n\n"]
    must_fail {hand::drawn_switches $text} {XMRN of sampler has m = 1.5, not a whole number}
    set text [sampler_with "W=1.5 L=0.15 m=2\n\n" "W=1.0 L=0.15 m=2\n\n"]
    must_fail {hand::drawn_switches $text} {XMRN of sampler is W = 1.0 um, L = 0.15 um, not W = 1.5 um}
    set text [sampler_with "XMRN" "XMRX"]
    must_fail {hand::drawn_switches $text} {no instance XMRN in the schematic of sampler}
}

# ----------------------------------------------------------------------------
# Relations callable on their own
# ----------------------------------------------------------------------------

case hand_sourced_quietly {
    foreach name {pedestal pedestal_slope op_charge channel_charge trim_unit bootstrap_vgs noise_in main
                  vcm_drive vcm_ron charge_at charge_slope track_margin fingers_for} {
        if {[info procs hand::$name] eq ""} {
            error "hand::$name is not defined"
        }
    }
}
case hand_pedestal_terms {
    set charge [hand::channel_charge 1e-6 1e-6 8e-3 1.8 1.7]
    expect_equal [format %.4g $charge] 8e-16
    expect_equal [format %.4g [hand::channel_charge 1e-6 1e-6 8e-3 1.0 1.7]] 0
    expect_equal [format %.4g [hand::pedestal $charge 1e-15 1.8 1e-12]] 0.0022
    expect_equal [format %.4g [hand::pedestal_slope 1e-15 1e-12]] -0.0005
    expect_equal [format %.4g [hand::op_charge {x_qd -1e-16 x_qs -2e-16} x]] 3e-16
    must_fail {hand::op_charge {x_qd 1e-16 x_qs 2e-16} x} {channel charge of x is negative}
}
case hand_bootstrap_relation {
    expect_equal [format %.4f [hand::bootstrap_vgs 300e-15 25e-15 10e-15 1.8 1.15]] 1.6262
    must_fail {hand::ron_at 50 0.75 0.7} {does not exceed VTH}
}

# Gate drive of the switches to VCM: Cg = 24 x 1.5 fF + 10 fF = 46 fF, so
# VGS = (400 x 1.8 - 46 x 0.9)/446 V
case hand_vcm_drive_relation {
    set drive [hand::vcm_drive 400e-15 1.5e-15 24 1.8 0.9]
    expect_equal [format %.1f [expr {[dict get $drive cg] * 1e15}]] 46.0
    expect_equal [format %.4f [dict get $drive vgs]] 1.5215
    expect_equal [format %.4f [dict get [hand::vcm_drive 400e-15 1.5e-15 24 1.62 0.9] vgs]] 1.3601
}
case hand_mim_plate {
    expect_equal [format %.2f [expr {[hand::mim_plate 15 13 {area 2.0 perimeter 0.19}] * 1e15}]] 400.64
    expect_equal [hand::mim_plate 8.35 8.35 {area 2.0 perimeter 0.19}] \
        [hand::mim_unit 8.35 {area 2.0 perimeter 0.19}]
}
case hand_vcm_boot_cap {
    set device [handsim::device hand vcmboost XCB]
    set mim [hand::mim typical]
    expect_equal [hand::vcm_boot_cap $mim] \
        [expr {[dict get $device m] * [hand::mim_plate [dict get $device w] [dict get $device l] $mim]}]
}

# Ron scaled by overdrive from VGS = 1.8 V, VTH shifted by a moved body
case hand_ron_at_shifted {
    expect_equal [format %.2f [hand::ron_at 50 0.75 1.5]] 70.00
    expect_equal [format %.2f [hand::ron_at 50 0.75 1.5 0.85]] 80.77
    hand::ron_at 50 0.75 0.8501 0.85
    must_fail {hand::ron_at 50 0.75 0.8499 0.85} {VGS 0.850 V does not exceed VTH 0.850 V}
    must_fail {hand::ron_at 50 0.75 0.85 0.85} {does not exceed VTH}
}

# 1.3 fC at 1.5 V and 1.8 fC at 1.8 V
case hand_charge_line {
    set op {fit_qd -0.6e-15 fit_qs -0.7e-15 main_qd -0.9e-15 main_qs -0.9e-15}
    expect_equal [format %.4g [hand::charge_slope $op]] 1.667e-15
    expect_equal [format %.4g [hand::charge_at $op 1.65]] 1.55e-15
    expect_equal [format %.4g [hand::charge_at $op 1.5]] 1.3e-15
    must_fail {hand::charge_at {fit_qd 0.6e-15 fit_qs 0.7e-15 main_qd -0.9e-15 main_qs -0.9e-15} 1.6} \
        {channel charge of fit is negative}
}

# Fingers for a budget: just inside and just past a whole count
case hand_fingers_for {
    expect_equal [hand::fingers_for 100.0 50.0] 2
    expect_equal [hand::fingers_for 100.0 49.99] 3
    expect_equal [hand::fingers_for 100.0 100.01] 1
    must_fail {hand::fingers_for 100.0 0.0} {no Ron budget is left}
    must_fail {hand::fingers_for 100.0 -5.0} {no Ron budget is left}
}

# Least margin in both orders, and a path just past its bound
case hand_track_margin_orders {
    set first {a {bound 1000.0 total 100.0} b {bound 1000.0 total 200.0}}
    set second {b {bound 1000.0 total 200.0} a {bound 1000.0 total 100.0}}
    expect_equal [hand::track_margin $first] {b 5.0}
    expect_equal [hand::track_margin $second] {b 5.0}
}
case hand_track_margin_past {
    hand::track_margin {a {bound 1000.0 total 999.9}}
    must_fail {hand::track_margin {a {bound 1000.0 total 200.0} b {bound 1000.0 total 1000.1}}} \
        {track path at b is 1000 ohm, past its bound of 1000 ohm}
    must_fail {hand::track_margin {a {bound 1000.0 total 1000.0}}} {past its bound}
    must_fail {hand::track_margin {}} {no values}
}

# Crossings of the VCM switches
case hand_crossings {
    expect_equal [dict keys $hand::crossings] {ss_m40 ff_125_1v62 tt_m40_1v62 ss_m40_1v62}
    expect_equal [dict get $hand::crossings tt_m40_1v62] {process tt temp -40 vdd 1.62}
    expect_equal [dict get $hand::crossings ss_m40_1v62] {process ss temp -40 vdd 1.62}
}

case hand_body_effect_flat {
    must_fail {hand::body_effect 0.75 0.74 0.80 0.9} {does not rise}
}
case hand_body_effect_shape {
    set gamma 0.4
    set phi 0.8
    set fit [hand::body_effect 0.5 \
        [expr {0.5 + $gamma * (sqrt($phi + 0.45) - sqrt($phi))}] \
        [expr {0.5 + $gamma * (sqrt($phi + 0.9) - sqrt($phi))}] 0.9]
    expect_equal [format %.3f [dict get $fit gamma]] 0.400
    expect_equal [format %.3f [dict get $fit phi]] 0.800
}
case hand_side_even {
    set saved $hand::units_per_side
    set hand::units_per_side 7
    set code [catch {hand::choose_side 398.15 110e-6 {area 1.778 perimeter 0.03} {apply {side {expr 0.1e-12}}}} message]
    set hand::units_per_side $saved
    if {!$code || ![string match "*cannot be point-symmetric*" $message]} {
        error "an odd unit count was not refused: $message"
    }
}

# ----------------------------------------------------------------------------
# Kit and limits files
# ----------------------------------------------------------------------------

case hand_limits_corners {
    set limits [hand::read_limits [file join $root signoff sampler_full.limits.toml]]
    expect_equal [llength [dict get $limits corners]] 17
    expect_equal [hand::spec_max $limits noise] 110
}
case hand_limits_missing {
    must_fail {hand::read_limits [file join $test::scratch none.toml]} {not found}
    must_fail {hand::spec_max {corners {} specs {}} noise} {no spec row noise}
}
# Limits file written under the scratch folder from its lines
proc limits_file {name lines} {
    file mkdir $::hand_dir
    set path [file join $::hand_dir $name.toml]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
set tt_corner {{[[corner]]} {name = "tt_27"} {process = "tt"} {temp = 27}}

case hand_limits_garbled {
    set path [limits_file garbled {{[[corner]]} {name = "tt_27"} {process = tt} {temp = 27}}]
    must_fail {hand::read_limits $path} {line 3 is not understood}
}
case hand_limits_list_value {
    set path [limits_file list [concat $tt_corner \
        {{[[spec]]} {name = "cap"} {corners = ["tt_27", "ss_125"]} {max = 1}}]]
    expect_equal [dict get [hand::read_limits $path] specs cap corners] {tt_27 ss_125}
    set path [limits_file list_bare [concat $tt_corner {{[[spec]]} {name = "cap"} {corners = [tt_27]}}]]
    must_fail {hand::read_limits $path} {line 7 is not understood}
}
case hand_kit_parameter_missing {
    set path [hand::pdk libs.tech combined continuous models_global.spice]
    must_fail {hand::kit_value $path sw_mm_nothing} {no parameter sw_mm_nothing}
}
case hand_kit_missing {
    without_kit {hand::oxide} {not found}
}
case hand_kit_values {
    expect_equal [format %.3f [dict get [hand::mim low] area]] 1.778
    expect_equal [format %.2f [dict get [hand::mim low] perimeter]] 0.03
    expect_equal [format %.3f [expr {[hand::oxide] * 1e3}]] 8.325
}

case hand_metal_values {
    expect_equal [format %.4f [dict get [hand::metal 2] area]] 0.0175
    expect_equal [format %.4f [dict get [hand::metal 2] perimeter]] 0.0378
    expect_equal [format %.4f [dict get [hand::metal3] perimeter]] 0.0410
}
case hand_metal_unknown {
    must_fail {hand::metal 6} {no metal 6}
    must_fail {hand::metal two} {no metal two}
}
case hand_metal_kit_missing {
    without_kit {hand::metal 2} {not found}
}

# ----------------------------------------------------------------------------
# Held node plate and wiring
# ----------------------------------------------------------------------------

# Wiring with the held wires set for one case; the cache is cleared around it
proc held_routing_with {wires} {
    set saved $hand::held_wires
    unset -nocomplain hand::routing_cache
    set hand::held_wires $wires
    set code [catch {hand::held_routing} result]
    set hand::held_wires $saved
    unset -nocomplain hand::routing_cache
    if {$code} {
        error $result
    }
    return $result
}

# 8.63 um plates with 2.5 um stubs of 1 um: 76.98 um2 and 39.52 um a unit
case hand_held_plate {
    expect_equal [format %.2f [expr {[hand::held_plate 8.35 [hand::metal3]] * 1e15}]] 20.58
    expect_equal [format %.2f [expr {[hand::held_plate 8.35 {area 0 perimeter 0}] * 1e15}]] 0.00
}
# 10 um of 1 um metal 2 and 4 um of 0.5 um metal 3
case hand_held_routing {
    expect_equal [format %.3f [expr {[held_routing_with {2 1.0 10.0 3 0.5 4.0}] * 1e15}]] 1.283
}
case hand_held_routing_garbled {
    must_fail {held_routing_with {2 1.0}} {triples}
    must_fail {held_routing_with {}} {triples}
    must_fail {held_routing_with {2 wide 10.0}} {width 'wide'}
    must_fail {held_routing_with {7 0.5 10.0}} {no metal 7}
}

# ----------------------------------------------------------------------------
# Cross-checks against simulation, 25 %
# ----------------------------------------------------------------------------

case hand_ron_against_bench {
    set result [hand::ron_check [file join $hand_dir ron]]
    puts [format "      hand %.2f ohm, bench %.2f ohm, error %+.1f %%" \
        [dict get $result hand] [dict get $result bench] [expr {100 * [dict get $result error]}]]
}
case hand_ktc_against_noise {
    set result [hand::ktc_check 398.15 1.166e-12 [file join $hand_dir ktc]]
    puts [format "      hand %.2f uV, bench %.2f uV, error %+.2f %%" \
        [expr {[dict get $result hand] * 1e6}] [expr {[dict get $result bench] * 1e6}] \
        [expr {100 * [dict get $result error]}]]
}
case hand_ktc_band_short {
    set text [hand::read_text [file join $root benches ktc_noise.sp]]
    set short [string map {"dec 20 1m 1T" "dec 20 1m 100Meg"} $text]
    must_fail {hand::ktc_check 398.15 1e-12 [file join $hand_dir short] $short} {holds .* % of the noise power|differ by}
}

# Bootstrapped gate of the bottom-plate switches and their Ron against the
# sampler's Ron bench at tt_27, schematic
case hand_vcm_against_bench {
    set result [hand::vcm_check [file join $hand_dir vcm]]
    dict with result {}
    puts [format "      VDD - VGS hand %.4f V, bench %.4f V, error %+.1f %%" \
        $hand_loss $bench_loss [expr {100 * $error_loss}]]
    puts [format "      bottom-plate Ron hand %.2f ohm, bench %.2f ohm, error %+.1f %%" \
        $hand_ron $bench_ron [expr {100 * $error_ron}]]
}

# Bench output of the two figures
proc vcm_output {vgs ron} {
    return "vgs_bottom = $vgs\nron_bottom = $ron"
}
agree_limits hand_vcm_loss [list apply {{hand bench} {
    hand::vcm_compare [dict create loss $hand ron 50.0] [vcm_output [expr {1.8 - $bench}] 50.0] 1.8
}}] 0.3
agree_limits hand_vcm_ron [list apply {{hand bench} {
    hand::vcm_compare [dict create loss 0.3 ron $hand] [vcm_output 1.5 $bench] 1.8
}}] 50.0
case hand_vcm_figure_missing {
    must_fail {hand::vcm_compare {loss 0.3 ron 50.0} "vgs_bottom = 1.5" 1.8} {no 'ron_bottom = value' line}
    must_fail {hand::vcm_compare {loss 0.3 ron 50.0} "ron_bottom = 50.0" 1.8} {no 'vgs_bottom = value' line}
}
case hand_vcm_figure_garbled {
    must_fail {hand::vcm_compare {loss 0.3 ron 50.0} [vcm_output 1.5x 50.0] 1.8} {'1.5x' is not a number}
    must_fail {hand::vcm_compare {loss 0.3 ron 50.0} [vcm_output 1.5 nan] 1.8} {'nan' is not a number}
}
case hand_vcm_gate_above_supply {
    must_fail {hand::vcm_compare {loss 0.3 ron 50.0} [vcm_output 1.81 50.0] 1.8} {must be positive}
}

case hand_agree_limits {
    hand::agree x 1.249 1.0
    hand::agree x 0.751 1.0
    must_fail {hand::agree x 1.252 1.0} {differ by \+25\.2 %}
    must_fail {hand::agree x 0.748 1.0} {differ by -25\.2 %}
    must_fail {hand::agree x 0 1.0} {must be positive}
}

# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

case hand_script_document {
    set text [exec tclsh [file join $root hand analysis.tcl]]
    if {![string match "This file is generated by hand/analysis.tcl*" $text]} {
        error "the first line does not say that the script generated it"
    }
    foreach needed {{| ss_125_caplow |} {| ff_m40_caphigh |} {Jitter bound}
                    {VCM gate drive of the bottom-plate switches (XBOOSTB)}
                    {VCM gate drive of the reset switches (XBOOSTR)}
                    {VCM switches at tt_m40_1v62, VDD = 1.62 V} {VCM switches at ss_m40_1v62, VDD = 1.62 V}
                    {bootstrapped by vcmboost}} {
        if {[string first $needed $text] < 0} {
            error "the document has no '$needed'"
        }
    }
}

# ----------------------------------------------------------------------------
# Discharge node of the bootstrapped switch
# ----------------------------------------------------------------------------

# A decade a 0.1 V gives n Vt = 43.4 mV; 10 ns into 1 fF from 0.1 uA
case hand_discharge_level {
    set level [hand::discharge_level 1.1 1.2 1e-6 1e-7 1e-15 10e-9]
    if {abs($level - 1.3381) > 1e-3} {
        error "discharge level $level V, 1.3381 V expected"
    }
}
case hand_discharge_currents_swapped {
    must_fail {hand::discharge_level 1.1 1.2 1e-7 1e-6 1e-15 10e-9} {do not fall}
    must_fail {hand::discharge_level 1.1 1.2 1e-6 0 1e-15 10e-9} {do not fall}
}

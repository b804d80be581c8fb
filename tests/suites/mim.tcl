# ============================================================================
# mim.tcl : MiM generator parameters and hand capacitance check
# ============================================================================

source [file join $root hand mim_check.tcl]
set mim_cases [file join $root tests cases]
set mim_dir   [file join $test::scratch mim]

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc mim_refused {cell pattern} {
    lassign [magic_build $cell $::mim_cases] code output
    if {$code == 0} {
        error "the generator accepted the bad parameter"
    }
    if {![regexp -- $pattern $output]} {
        error "message does not name the parameter: [lindex [split $output \n] end]"
    }
}

case mim_unit_below {
    mim_refused mim_unit_below {mim_array: unit 0.995 is below the MiM minimum 1.0}
}
case mim_map_letter {
    mim_refused mim_map_letter {mim_array: map row 1 holds 'X'}
}
case mim_map_short_row {
    mim_refused mim_map_short_row {mim_array: map row 1 has 2 units, expected 3}
}

case mim_trim_flag {
    mim_refused mim_trim_flag {mim_array: trim must be 0 or 1 \(got 2\)}
}
case mim_trim_unreached {
    mim_refused mim_trim_unreached {mim_array: trimmed, the dummies of map row 0 from column 0 reach no column of dummies}
}
case mim_trimmed {
    lassign [magic_build mim_trimmed $mim_cases] code output
    if {$code != 0 || ![regexp {Magic DRC errors: 0\M} $output]} {
        error "the trimmed array does not build clean: [lindex [split $output \n] end]"
    }
}

case mim_small {
    lassign [magic_build mim_small $mim_cases] code output
    if {$code != 0 || ![regexp {Magic DRC errors: 0\M} $output]} {
        error "the smallest array does not build clean: [lindex [split $output \n] end]"
    }
}

# ----------------------------------------------------------------------------
# Hand figure
# ----------------------------------------------------------------------------

# Nominal kit terms: 2.0 fF/um2 and dw = 0.15 um, so 144.500 fF a unit of 8.35 um
case mim_hand_terms {
    set terms [mimhand::coefficients nom]
    expect_equal [format %.4f [dict get $terms area]] 2.0000
    expect_equal [format %.4f [dict get $terms perimeter]] 0.1500
    expect_equal [format %.3f [mimhand::unit_fF $terms 8.35 8.35]] 144.500
    expect_equal [format %.1f [mimhand::side_fF $terms]] 1156.0
}

# Low kit terms: 1.78 fF/um2 and dw = 0.055 um, so 125.746 fF a unit
case mim_hand_terms_cap_low {
    set terms [mimhand::coefficients low]
    expect_equal [format %.4f [dict get $terms area]] 1.7800
    expect_equal [format %.5f [dict get $terms perimeter]] 0.04895
    expect_equal [format %.3f [mimhand::unit_fF $terms 8.35 8.35]] 125.746
    expect_equal [format %.1f [mimhand::side_fF $terms]] 1006.0
}

# Extracted side capacitance against the hand figure at each capacitor corner
proc mim_extracted {cap} {
    set result [mimhand::run $::mim_dir $cap]
    dict for {name value} [dict get $result measured] {
        puts [format "      cap %s %s %.4f pF, hand %.1f fF, error %+.2f %%" $cap $name $value \
            [dict get $result hand] [expr {100 * [dict get $result errors $name]}]]
    }
}
case mim_hand_extracted         {mim_extracted nom}
case mim_hand_extracted_cap_low {mim_extracted low}
case mim_hand_extracted_cap_high {mim_extracted high}

case mim_corner_unknown {
    must_fail {mimhand::run $mim_dir typical} {no capacitor corner 'typical' \(nom, low or high\)}
    must_fail {mimhand::bench [file join $mim_dir absent.spice] $mim_dir slow} {no capacitor corner 'slow'}
}

# Agreement limit of 5 %, both senses and both sides
case mim_agree_inside {
    mimhand::agree 1000.0 {cp 1.0499 cn 0.9501}
    mimhand::agree 1000.0 {cp 0.9501 cn 1.0499}
}
case mim_agree_past_high {
    must_fail {mimhand::agree 1000.0 {cp 1.0510 cn 1.0}} {cp 1051\.0 fF and hand 1000\.0 fF differ by \+5\.1 %}
    must_fail {mimhand::agree 1000.0 {cp 1.0 cn 1.0510}} {cn 1051\.0 fF .* differ by \+5\.1 %}
}
case mim_agree_past_low {
    must_fail {mimhand::agree 1000.0 {cp 0.9490 cn 1.0}} {cp 949\.0 fF .* differ by -5\.1 %}
    must_fail {mimhand::agree 1000.0 {cp 1.0 cn 0.9490}} {cn 949\.0 fF .* differ by -5\.1 %}
}
case mim_agree_factor_two {
    must_fail {mimhand::agree 1197.2 {cp 2.4544 cn 2.4544}} {differ by \+105}
    must_fail {mimhand::agree 1197.2 {cp 0.6136 cn 0.6136}} {differ by -48}
}

# Bench figures missing or garbled
case mim_figures_missing {
    must_fail {mimhand::figures "cp = 1.2272" {cp cn}} {no 'cn = value' line}
    must_fail {mimhand::figures "" {cp cn}} {no 'cp = value' line}
}
case mim_figures_garbled {
    must_fail {mimhand::figures "cp = 1.2x\ncn = 1.2" {cp cn}} {cp '1\.2x' is not a number}
    must_fail {mimhand::figures "cp = 1.2\ncn = nan" {cp cn}} {cn 'nan' is not a number}
}

# Unit size read from the schematic, and a schematic without it
case mim_schematic_unit {
    expect_equal [handsim::device mim_check mim_test XCP] {m 8 w 8.35 l 8.35}
}
case mim_schematic_bad {
    must_fail {handsim::device_of mim_check "XCN A B cap W=8 L=8 m=8" mim_test XCP} \
        {no instance XCP in the schematic of mim_test}
    must_fail {handsim::device_of mim_check "XCP A B cap W=8.35 L=8x35 m=8" mim_test XCP} \
        {XCP of mim_test has l='8x35', not a number}
    must_fail {handsim::device_of mim_check "XCP A B cap m=8" mim_test XCP} {has no W and L}
    must_fail {handsim::device mim_check mim_absent XCP} {schematic .*mim_absent\.spice not found}
}

# Kit values missing or garbled
case mim_kit_param_missing {
    must_fail {mimhand::coefficients_of ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}"} \
        {no parameter sw_cap_mim_ca in the kit file}
}
case mim_kit_param_garbled {
    must_fail {mimhand::coefficients_of [join {
        ".param sw_cap_mim_ca = {2e-15x+corner_factor*0.0}"
        ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}"} \n]} {parameter sw_cap_mim_ca in the kit file is '\{2e-15x\+corner_factor\*0\.0\}', not a number}
}
case mim_kit_file_missing {
    without_kit {mimhand::coefficients nom} {kit capacitor file .* not found}
}
case mim_netlist_missing {
    must_fail {mimhand::bench [file join $mim_dir absent.spice] $mim_dir} \
        {extracted netlist .*absent\.spice not found}
}

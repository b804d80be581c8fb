# ============================================================================
# report.tcl : writer of the hand analysis document
# ============================================================================

proc hand::row {args} {
    return "| [join $args { | }] |"
}

# First clock edge with both booster nodes precharged to one level: the
# rising node's capacitor C1 shares VDD with the gate capacitance on that
# node (charging device and cross-coupled gate). Junctions are left out, so
# the split is read high.
proc hand::booster_split {cell vdd mim cox leff} {
    set c1 [handsim::device hand $cell XC1]
    set c1 [mim_continuous [dict get $c1 w] $mim]
    set width 0.0
    foreach instance {XM3 XM2} {
        set device [handsim::device hand $cell $instance]
        set width [expr {$width + [dict get $device m] * [dict get $device w]}]
    }
    set cn [expr {$width * 1e-6 * $leff * $cox}]
    return [dict create c1 $c1 cn $cn split [expr {$vdd * $c1 / ($c1 + $cn)}]]
}

proc hand::report {arguments sizing command} {
    variable examples_temp
    variable main_fingers
    variable units_per_side
    variable main_width
    variable main_length
    variable bottom_width
    variable bottom_length
    variable trim_length
    variable trim_units
    variable boot_fixed
    variable boot_fraction
    variable boot_cell
    variable vcm_cell
    variable vcm_fixed
    variable settle_margin
    variable hold_allowance
    variable load
    variable ron_allowance
    variable crossings
    dict with arguments {}
    dict with sizing {}
    set figures [corner_figures $arguments $sizing]
    set tt [dict get $ops {tt 27}]
    set ss [dict get $ops {ss 125}]
    set tt_row [dict get $figures tt_27]
    set low_row [dict get $figures ss_125_caplow]
    set extra_ss [held_extra $side $plate $ss $bottom_fingers $trim_width]
    set body [body_effect [dict get $tt iso_vth] [dict get $tt half_vth] [dict get $tt vss_vth] $vcm]
    set spread [pedestal_spread $sizing $tt [dict get $tt_row c] [dict get $tt_row extra]]
    set pick [list apply {{figures key sense} {
        hand::extreme [dict map {name row} $figures {dict get $row $key}] $sense}}]
    set worst_out  [{*}$pick $figures out max]
    set worst_in   [{*}$pick $figures in max]
    set worst_ron  [{*}$pick $figures ron max]
    set worst_boot [{*}$pick $figures ron_boot max]
    set worst_bot  [{*}$pick $figures bottom max]
    set worst_vss  [{*}$pick $figures vss max]
    set worst_ped  [{*}$pick $figures pedestal max]
    set worst_reset [{*}$pick $figures reset max]
    set worst_total [{*}$pick $figures total max]
    set crossing_rows [dict get $sizing crossings]
    set margin [track_margin [dict merge $figures $crossing_rows]]
    set residue_max 0.0
    dict for {name path} [dict merge $figures $crossing_rows] {
        set residue_max [expr {max($residue_max, [dict get $path residue])}]
    }
    set coldest [extreme [dict map {name cross} $crossing_rows {dict get $cross plain}] max]
    set coldest_row [dict get $crossing_rows [lindex $coldest 0]]
    set unit_min   [{*}$pick $figures unit min]
    set unit_max   [{*}$pick $figures unit max]
    set kt_sizing  [kt $temp]
    set c_low      [expr {$units_per_side * [mim_unit $side [dict get $mims low]]}]
    set c_high     [expr {$units_per_side * [mim_unit $side [dict get $mims high]]}]
    set c_model    [expr {$units_per_side * [mim_continuous $side [dict get $mims low]]}]
    set main_cpar  [expr {$cpar - $boot_fixed}]
    set tenth      [expr {$cboot / 10.0}]
    set vgs_tenth  [bootstrap_vgs $tenth $cpar $boot_fixed $vdd $vin_high]
    set ron_ss     [dict get $figures ss_125 ron]
    set tenth_ron  [expr {$vgs_tenth > [dict get $ss main_vth] ?
        [format %.0f [ron_at $ron_ss [dict get $ss main_vth] $vgs_tenth]] : "no channel"}]
    set main_weff  [expr {$fingers * [dict get $tt main_weff]}]
    set main_leff  [dict get $tt main_leff]
    set charges {}
    foreach vin [list $vin_low $vcm $vin_high] {
        set boot  [channel_charge $main_weff $main_leff $cox \
            [expr {$vin + [bootstrap_vgs $cboot $cpar $boot_fixed $vdd $vin]}] \
            [expr {$vin + [dict get $tt main_vth]}]]
        set plain [channel_charge $main_weff $main_leff $cox $vdd \
            [expr {$vin + [dict get $tt main_vth]}]]
        lappend charges [format "%.1f fC (gate at VDD %.1f fC) at %.2f V" \
            [expr {$boot * 1e15}] [expr {$plain * 1e15}] $vin]
    }
    set split [booster_split $boot_cell $vdd [dict get $mims typical] $cox \
        [dict get $tt main_leff]]
    variable protection_levels
    lassign [protection_sizes] protect_width protect_length discharge_width discharge_length
    set protect_m   [dict get [handsim::device hand $boot_cell XM7] m]
    set discharge_m [dict get [handsim::device hand $boot_cell XM10] m]
    set cp [expr {$protect_m * ([dict get $tt protect_capbd] + [dict get $tt protect_cgso]) + \
        $discharge_m * ([dict get $tt discharge_capbd] + [dict get $tt discharge_cgdo])}]
    set track_time [expr {0.5 / $fs}]
    set discharge [discharge_level {*}$protection_levels \
        [expr {$protect_m * [dict get $tt protect_id_a]}] \
        [expr {$protect_m * [dict get $tt protect_id_b]}] $cp $track_time]
    set protection [expr {$vin_high + $vgs_boot - $discharge}]
    set ped_tt [dict get $tt_row pedestal]
    set half_tt [expr {0.5 * [dict get $tt_row charge] / ([dict get $tt_row c] + [dict get $tt_row extra])}]
    set vcm_cb [handsim::device hand $vcm_cell XCB]
    set bottom_finger [expr {[charge_at $tt $vgs_bottom] / \
        ([dict get $tt main_weff] * [dict get $tt main_leff] * $cox * ($vgs_bottom - [dict get $tt main_vth]))}]
    set dummy_tt [trim_device $tt $trim_width]
    set dummy_finger [expr {[dict get $dummy_tt weff] * [dict get $dummy_tt leff] * $cox * \
        ($vdd - $vcm - [dict get $dummy_tt vth]) / [dict get $dummy_tt charge]}]
    set bottom_rc [expr {[dict get $tt_row bottom] * ([dict get $tt_row c] + [dict get $tt_row extra])}]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    set fmt_corner {apply {{pair scale digits unit} {
        format "%.${digits}f $unit at %s" [expr {[lindex $pair 1] * $scale}] [lindex $pair 0]}}}

    set lines {}
    lappend lines "This file is generated by hand/analysis.tcl through `make hand`, and changes are made in the script." \
        "" "# Hand analysis of the sampler" "" "## 1. Method" ""
    lappend lines "The figures below were computed by `$command` on $date.\
        The script follows the sections kT/C Noise, Switch On-Resistance, Worst-Case Error, Charge Injection,\
        Dummy Switch and Jitter Estimate of the EECS 240 notes on MOS sample-and-hold circuits.\
        It recomputes the notes' worked examples at [format %.0f $examples_temp] K, because the notes'\
        capacitance table is reproduced only with kT = [format %.2e [kt $examples_temp]] J,\
        and it sizes the sampler at [format %.2f $temp] K (kT = [format %.3e $kt_sizing] J).\
        Device constants come from the SkyWater sky130 model library and from ngspice operating points\
        of one finger of each kit device at every process corner and temperature." ""

    lappend lines "## 2. Worked examples" ""
    lappend lines "Each example is recomputed and must lie within half a step of the last digit printed in the notes.\
        The 300 K column shows why the examples are not recomputed at 300 K." ""
    lappend lines [row Example Notes "[format %.0f $examples_temp] K" "300 K"] [row --- --- --- ---]
    foreach row [examples $examples_temp] warm [examples 300.0] {
        lassign $row name value printed
        lappend lines [row $name $printed [format %.5g $value] [format %.5g [lindex $warm 1]]]
    }
    lappend lines ""

    lappend lines "## 3. Kit constants" ""
    lappend lines "The constants below are read from the kit or taken from operating points at tt_27 and VCM = [format %.2f $vcm] V." ""
    lappend lines [row Constant Value Source] [row --- --- ---]
    lappend lines [row "Cox of nfet_01v8" [format "%.3f fF/um2" [expr {$cox * 1e3}]] \
        "SkyWater sky130 model library, nshort_model parameters toxe and epsrox"]
    lappend lines [row "VTH, main switch finger, body at source" [format "%.3f V" [dict get $tt main_vth]] "ngspice operating point"]
    lappend lines [row "VTH, bottom-plate finger, body at source" [format "%.3f V" [dict get $tt iso_vth]] "ngspice operating point"]
    lappend lines [row "VTH, bottom-plate finger, body at VSS" [format "%.3f V" [dict get $tt vss_vth]] "ngspice operating point"]
    lappend lines [row "Body effect gamma (2 phiF)" [format "%.3f V^0.5 (%.2f V)" [dict get $body gamma] [dict get $body phi]] \
        "fit to VTH at VSB = 0, VCM/2 and VCM"]
    lappend lines [row "Overlap capacitance Cov per finger, W = $bottom_width um" [format "%.3f fF" [expr {[dict get $tt iso_cgso] * 1e15}]] \
        "ngspice operating point (cgso)"]
    lappend lines [row "MiM area and perimeter, typical" [format "%.3f fF/um2, %.2f fF/um" [dict get $mims typical area] [dict get $mims typical perimeter]] \
        "combined rescap corner file, camimc and cpmimc"]
    lappend lines [row "MiM area and perimeter, cap low" [format "%.3f fF/um2, %.2f fF/um" [dict get $mims low area] [dict get $mims low perimeter]] \
        "combined rescap corner file, camimc and cpmimc"]
    lappend lines [row "MiM area and perimeter, cap high" [format "%.3f fF/um2, %.2f fF/um" [dict get $mims high area] [dict get $mims high perimeter]] \
        "combined rescap corner file, camimc and cpmimc"]
    lappend lines [row "Metal 3 plate to substrate" [format "%.4f fF/um2, %.4f fF/um" [dict get $plate area] [dict get $plate perimeter]] \
        "Magic technology file, defaultareacap and defaultperimeter of metal3"]
    set metal2 [metal 2]
    lappend lines [row "Metal 2 wire to substrate" [format "%.4f fF/um2, %.4f fF/um" [dict get $metal2 area] [dict get $metal2 perimeter]] \
        "Magic technology file, defaultareacap and defaultperimeter of metal2"]
    set coefficients [mismatch]
    lappend lines [row "VTH mismatch coefficient" [format "%.3f mV um" [expr {[dict get $coefficients vth] * 1e3}]] \
        "SkyWater sky130 model library, sw_mm_vth0_sky130_fd_pr__nfet_01v8 with the delvto geometry factor"]
    lappend lines [row "MiM mismatch coefficient" [format "%.2f %% um" [expr {[dict get $coefficients cmim] * 100}]] \
        "SkyWater sky130 model library, sw_mm_cmim"]
    lappend lines ""

    lappend lines "## 4. Sizing" ""
    lappend lines "The sampler is sized for B = $bits, VFS = $vfs V differential, fs = [format %g [expr {$fs / 1e6}]] MS/s,\
        VDD = $vdd V and VCM = [format %.2f $vcm] V, so each input swings from [format %.2f $vin_low] to\
        [format %.2f $vin_high] V. Worst values are taken over the [dict size $figures] corners of section 5." ""
    lappend lines [row Quantity Relation Value] [row --- --- ---]
    lappend lines [row "kT/C bound" "C >= 12kT((2^B-1)/VFS)^2" [format "%.3f pF" [expr {[cmin $bits $vfs $temp] * 1e12}]]]
    lappend lines [row "Noise target" "noise row scaled by 2^(10-B) VFS" [format "%.1f uV differential" [expr {$target * 1e6}]]]
    lappend lines [row "Noise bound" "C >= 2kT/vn^2" [format "%.3f pF per side" [expr {2.0 * $kt_sizing / ($target * $target) * 1e12}]]]
    lappend lines [row "MiM unit" "square, side chosen for the noise target at cap low" \
        [format "%.2f um, %.1f fF typical, %.1f fF cap low, %.1f fF cap high" $side \
            [expr {[mim_unit $side [dict get $mims typical]] * 1e15}] \
            [expr {[mim_unit $side [dict get $mims low]] * 1e15}] \
            [expr {[mim_unit $side [dict get $mims high]] * 1e15}]]]
    lappend lines [row "Units" "even, point-symmetric 4 x 4 core with a dummy ring" "$units_per_side a side"]
    lappend lines [row "Hold capacitor per side" "units times unit" \
        [format "%.3f pF typical, %.3f pF cap low (%.3f pF in the continuous model), %.3f pF cap high" \
            [expr {$c_nominal * 1e12}] [expr {$c_low * 1e12}] [expr {$c_model * 1e12}] [expr {$c_high * 1e12}]]]
    lappend lines [row "Held node extra capacitance at ss_125" "load, plate, switch, dummies, routing" \
        [format "%.1f fF (%.0f, %.1f, %.1f, %.1f, %.1f fF)" [expr {[dict get $extra_ss total] * 1e15}] \
            [expr {$load * 1e15}] [expr {[dict get $extra_ss plate] * 1e15}] [expr {[dict get $extra_ss bottom] * 1e15}] \
            [expr {[dict get $extra_ss trim] * 1e15}] [expr {[dict get $extra_ss routing] * 1e15}]]]
    lappend lines [row "Noise at ss_125 cap low" "sqrt(2kT/(C + Cextra)), and over the hold gain" \
        [format "%.1f uV at the output, %.1f uV at the input" [expr {[dict get $low_row out] * 1e6}] [expr {[dict get $low_row in] * 1e6}]]]
    lappend lines [row "Worst noise" "over the corners" \
        "[{*}$fmt_corner $worst_out 1e6 1 uV] at the output, [{*}$fmt_corner $worst_in 1e6 1 uV] at the input"]
    lappend lines [row "On-resistance bound" "R << 0.72/(fs C B)" \
        [format "%.0f ohm at %.3f pF, total series R held to 1/%.0f of it" [ron_bound $bits $fs $c_nominal] [expr {$c_nominal * 1e12}] $settle_margin]]
    lappend lines [row "Main switch" "body tied to source, in deep n-well" \
        [format "W = %.2f um x %d fingers, L = %.2f um" $main_width $fingers $main_length]]
    lappend lines [row "Main switch Ron at VGS = VDD" "hand Ron times $ron_allowance within $ron_main_limit ohm, and half the settling budget" \
        "[{*}$fmt_corner $worst_ron 1 1 ohm], [format %.1f [dict get $tt_row ron]] ohm at tt_27, $needed_fingers fingers needed against the candidate's $main_fingers"]
    lappend lines [row "Main switch Ron, bootstrapped, Vin = [format %.2f $vin_high] V" "within $ron_sampler_limit ohm" \
        [{*}$fmt_corner $worst_boot 1 1 ohm]]
    lappend lines [row "Main switch channel charge, tt_27" "WLCox(VGS - VTH), gate at Vin + VGS" [join $charges ", "]]
    lappend lines [row "Bootstrap gate node" "Cpar = main switch Cgg + Cfix" \
        [format "Cpar = %.1f fF, Cfix = %.0f fF (allowance)" [expr {$cpar * 1e15}] [expr {$boot_fixed * 1e15}]]]
    lappend lines [row "Bootstrap capacitor" "VGS = (Cb VDD - Cfix Vin)/(Cb + Cpar) >= $boot_fraction VDD" \
        [format "Cb = %.2f pF, VGS %.3f V at %.2f V, %.3f V at %.2f V" [expr {$cboot * 1e12}] \
            [bootstrap_vgs $cboot $cpar $boot_fixed $vdd $vin_low] $vin_low $vgs_boot $vin_high]]
    lappend lines [row "Bootstrap capacitor at one tenth" "same relation, Vin = [format %.2f $vin_high] V" \
        [format "Cb = %.0f fF, VGS = %.3f V, Ron at ss_125 %s ohm" [expr {$tenth * 1e15}] $vgs_tenth $tenth_ron]]
    lappend lines [row "Booster first-edge split, tt_27" "C1 VDD/(C1 + Cn), both nodes precharged to VDD - VTH, Cn the gates on the rising node" \
        [format "%.3f V (C1 %.1f fF, Cn %.1f fF)" [dict get $split split] \
            [expr {1e15 * [dict get $split c1]}] [expr {1e15 * [dict get $split cn]}]]]
    lappend lines [row "Protection device peak VDS, tt_27" "Vin + VGS - P, discharge node P lifted in subthreshold through a track phase" \
        [format "%.3f V at Vin = %.2f V (P %.3f V, Cp %.1f fF)" $protection $vin_high $discharge [expr {1e15 * $cp}]]]
    foreach {name instance switches} {bottom XBOOSTB "bottom-plate switches" reset XBOOSTR "reset switches"} {
        set drive [dict get $drives $name]
        set low [vcm_drive $cb_vcm $cgg_max [dict get $drive load] 1.62 $vcm]
        lappend lines [row "VCM gate drive of the $switches ($instance)" \
            "VGS = (Cb VDD - Cg VCM)/(Cb + Cg), Cg = [dict get $drive load] switch fingers of the largest Cgg plus the allowance" \
            [format "Cb = %.1f fF (MiM W = %s um, L = %s um), Cg = %.1f fF (Cgg %.2f fF, allowance %.0f fF), VGS = %.3f V at VDD = %.2f V, %.3f V at 1.62 V" \
                [expr {[dict get $drive cb] * 1e15}] [dict get $vcm_cb w] [dict get $vcm_cb l] \
                [expr {[dict get $drive cg] * 1e15}] [expr {$cgg_max * 1e15}] [expr {$vcm_fixed * 1e15}] \
                [dict get $drive vgs] $vdd [dict get $low vgs]]]
    }
    lappend lines [row "Bottom-plate switch" "body tied to source, as drawn, against the fingers that the rest of the settling budget needs" \
        [format "W = %.2f um x %d fingers, L = %.2f um, %d needed" $bottom_width $bottom_fingers \
            $bottom_length $bottom_needed]]
    lappend lines [row "Bottom-plate switch Ron" "main switch finger's triode Ron scaled by overdrive to the bootstrapped VGS, VDS = 0" \
        "[{*}$fmt_corner $worst_bot 1 0 ohm], [format %.1f [dict get $tt_row bottom]] ohm at tt_27, [{*}$fmt_corner $worst_vss 1 0 ohm] with the body at VSS"]
    lappend lines [row "Reset switch" "body at VCM, as drawn, top plate to half an LSB in the hold phase less [format %.1f [expr {$hold_allowance * 1e9}]] ns, Ron within 1/[format %.0f $settle_margin] of the bound" \
        [format "W = %.2f um x %d fingers, L = %.2f um, %d needed, %s, %.0f ohm at tt_27" $bottom_width \
            $reset_fingers $bottom_length $reset_needed [{*}$fmt_corner $worst_reset 1 0 ohm] \
            [dict get $tt_row reset]]]
    lappend lines [row "Track path, series R" "main switch bootstrapped plus bottom-plate switch, against R << 0.72/(fs C B)" \
        [format "%s, bound %.0f ohm there" [{*}$fmt_corner $worst_total 1 0 ohm] \
            [dict get $figures [lindex $worst_total 0] bound]]]
    dict for {name cross} $crossing_rows {
        lappend lines [row "VCM switches at $name, VDD = [dict get $cross vdd] V, VCM = [format %.2f $vcm] V" \
            "each switch at its bootstrapped VGS, VDS = 0" \
            [format "bottom-plate %.1f ohm at VGS = %.3f V (%.0f ohm with its gate at VDD), reset %.0f ohm at VGS = %.3f V (bound %.0f ohm), main %.0f ohm, track path %.0f ohm against the bound %.0f ohm (%.2f times below it), residue %.2g LSB at the end of track" \
                [dict get $cross bottom] [dict get $cross vgs_bottom] [dict get $cross plain] \
                [dict get $cross reset] [dict get $cross vgs_reset] [dict get $cross reset_bound] \
                [dict get $cross main] [dict get $cross total] [dict get $cross bound] \
                [expr {[dict get $cross bound] / [dict get $cross total]}] [dict get $cross residue]]]
    }
    lappend lines [row "Pedestal per side, tt_27" "(Q/2 + Cov (VCM + VGS))/(C + Cextra), Q at the bootstrapped VGS from the operating points" \
        [format "%.2f mV (channel half %.2f mV, overlap %.2f mV)" [expr {$ped_tt * 1e3}] \
            [expr {$half_tt * 1e3}] [expr {($ped_tt - $half_tt) * 1e3}]]]
    lappend lines [row "Largest pedestal per side" "over the corners" [{*}$fmt_corner $worst_ped 1e3 2 mV]]
    lappend lines [row "Trim dummy" "body at VSS, width of the schematic (sized by the pedestal bench), unit within [format %.3g [expr {$trim_low * 1e3}]] to [format %.3g [expr {$trim_high * 1e3}]] mV, at least [format %.3g [expr {$trim_tt * 1e3}]] mV at tt_27" \
        [format "W = %.2f um, L = %.2f um a unit, units 1, 2, 4 and 8" $trim_width $trim_length]]
    lappend lines [row "Trim unit" "(Q + 2 Cov VDD)/(C + Cextra), Q from the operating point" \
        "[{*}$fmt_corner $unit_min 1e3 3 mV] to [{*}$fmt_corner $unit_max 1e3 3 mV], [format %.3f [expr {[dict get $tt_row unit] * 1e3}]] mV at tt_27"]
    lappend lines [row "Trim range" "$trim_units units each way" \
        [format "at least %.1f mV" [expr {$trim_units * [lindex $unit_min 1] * 1e3}]]]
    lappend lines [row "Untrimmed differential pedestal" "mismatch of the bottom-plate switches and the arrays, tt_27, slope (dQ/dVGS)/(2(C + Cextra)) per volt of VTH" \
        [format "%.3f mV rms with independent fingers (mult), %.3f mV rms with the fingers as one instance (m)" \
            [expr {[dict get $spread independent] * 1e3}] [expr {[dict get $spread together] * 1e3}]]]
    lappend lines [row "Jitter bound" "dt << 1/(2^B pi fs)" [format "%.2f ps" [expr {[jitter $bits $fs] * 1e12}]]]
    lappend lines ""

    lappend lines "## 5. Corners" ""
    lappend lines "The table below gives the figures at each characterisation corner.\
        The hold capacitor follows the corner's capacitor values, and the switches and dummies follow its process and temperature." ""
    lappend lines [row Corner "T (K)" "C (pF)" "Cextra (fF)" "vn out (uV)" "vn in (uV)" "Ron main (ohm)" \
        "Ron bootstrapped (ohm)" "Ron bottom (ohm)" "Ron reset (ohm)" "Track path R (ohm)" \
        "Pedestal (mV)" "Trim unit (mV)"]
    lappend lines [row --- --- --- --- --- --- --- --- --- --- --- --- ---]
    dict for {name figure} $figures {
        dict with figure {}
        lappend lines [row $name [format %.2f $kelvin] [format %.3f [expr {$c * 1e12}]] \
            [format %.1f [expr {$extra * 1e15}]] [format %.1f [expr {$out * 1e6}]] [format %.1f [expr {$in * 1e6}]] \
            [format %.1f $ron] [format %.1f $ron_boot] [format %.0f $bottom] [format %.0f $reset] \
            [format %.0f $total] [format %.2f [expr {$pedestal * 1e3}]] \
            [format %.3f [expr {$unit * 1e3}]]]
    }
    lappend lines ""

    lappend lines "## 6. Notes" ""
    lappend lines [format "The gates of the switches to VCM are bootstrapped by vcmboost, because at -40 C and VDD = 1.62 V\
        a gate at VDD leaves them a VGS of %.2f V against a VTH of %.3f V at %s, where the bottom-plate switch\
        would be %.0f ohm. The track path stays %.2f times below the bound at the worst of the corners and crossings (%s),\
        and the residue of a quarter full-scale step at the end of track is at most %.2g LSB." \
        [expr {1.62 - $vcm}] [dict get $coldest_row vth] [lindex $coldest 0] [lindex $coldest 1] \
        [lindex $margin 1] [lindex $margin 0] $residue_max] ""
    lappend lines [format "The switches to VCM have their body tied to their source, because with the body at VSS the source at VCM\
        raises VTH to %.2f V at tt_27, and the bottom-plate switch would be %.0f ohm at %s against %.0f ohm.\
        The trim dummies keep their body at VSS, where their channel is weak and the overlap charge,\
        which varies little over the corners, sets the unit." [dict get $tt vss_vth] \
        [lindex $worst_vss 1] [lindex $worst_vss 0] [lindex $worst_bot 1]] ""
    lappend lines [format "The Ron and channel charge of a switch to VCM are those of the main switch finger, which has the same size,\
        the same body at source and its source at 0.9 V. The Ron is the finger's triode Ron at VGS = %.1f V scaled by overdrive.\
        The charge is the sum of the drain and source charges of the kit's capacitance model, taken linear in VGS\
        through its values at VGS = %.1f and %.1f V, and the trim dummies' charge is read from the same model at their own on-bias.\
        That model inverts the channel well below the current threshold VTH, so at the dummies' bias (VGS = %.2f V, VTH = %.3f V\
        at tt_27) WLCox(VGS - VTH) would give %.0f %% of their charge, while at the bottom-plate switch's bootstrapped VGS\
        it gives %.0f %% of it." $ronhand::vgs $ronhand::vgs_fit $ronhand::vgs [expr {$vdd - $vcm}] \
        [dict get $dummy_tt vth] [expr {100 * $dummy_finger}] [expr {100 * $bottom_finger}]] ""
    lappend lines [format "The pedestal relation takes the gate as falling faster than the held node can follow through the switch,\
        so that half the channel charge and the overlap over the whole gate swing land on the held node.\
        With the bootstrapped gate the bottom-plate switch's Ron C on the held node is %.0f ps at tt_27, which is no longer short\
        against the gate's fall from VCM + VGS to VCM + VTH (about 0.12 ns in the schematic at tt_27), so part of that charge\
        returns to VCM and the relation reads high." [expr {$bottom_rc * 1e12}]] ""
    lappend lines "The kit's model draws one VTH offset for each instance of nfet_01v8, so a switch written with m = N fingers\
        has the mismatch of a single finger. Written with mult = N, each finger is drawn on its own, which is the physical case." ""
    lappend lines "The fixed part of the bootstrap gate node (Cfix) is an allowance until the bootstrapped switch is extracted,\
        and the gate node of the VCM gate drive takes the same allowance.\
        The held node's extra capacitance takes the metal 3 plate of the array on the held node, which is the larger of the two plates' parasitics,\
        as drawn with its MiM enclosure and the stub across its channel. Its routing is the drawn wiring of one side\
        ([held_wire_lengths]), each wire's metal taken to substrate over its area and both edges."
    return [join $lines \n]
}

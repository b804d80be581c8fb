# ============================================================================
# cross_checks.tcl : hand figures against simulation
# ============================================================================

proc hand::agree {name hand bench} {
    if {$hand <= 0 || $bench <= 0} {
        error "hand: $name must be positive (hand $hand, bench $bench)"
    }
    return [handsim::agree hand $name "" $hand $bench $ronhand::tolerance]
}

# Main switch Ron of the hand table at tt_27 against the switch bench
proc hand::ron_check {dir {bench_text ""}} {
    variable main_fingers
    set op [dict get [operating_points {{tt 27}} $ronhand::vgs $dir] {tt 27}]
    set hand [main_ron $op $main_fingers]
    set deck  [handsim::bench_deck hand switch_ron $ronhand::cell tt 27 $bench_text]
    set bench [handsim::figure hand [handsim::simulate hand $deck $dir switch_ron] ron_vcm]
    return [dict create hand $hand bench $bench error [ronhand::agree $hand $bench]]
}

# Bootstrapped gate of the bottom-plate switches and their Ron at tt_27,
# hand against the sampler's Ron bench on the schematic. The hand gate
# drive takes the corner's own Cgg.
proc hand::vcm_check {dir {bench_text ""}} {
    # Supply of the bench deck's header
    set vdd 1.8
    set op [dict get [operating_points {{tt 27}} $vdd [file join $dir op]] {tt 27}]
    set deck [handsim::bench_deck hand ron_sampler {sampler bootswitch vcmboost} tt 27 $bench_text]
    set output [handsim::simulate hand $deck $dir ron_sampler]
    return [vcm_compare [vcm_hand $op $vdd] $output $vdd]
}

# Hand loss VDD - VGS of the bottom-plate gate drive and the bottom-plate
# switch's Ron, both sides' fingers on one gate, at one corner's figures
proc hand::vcm_hand {op vdd} {
    set fingers [dict get [drawn_switches] bottom]
    set drive [vcm_drive [vcm_boot_cap [mim typical]] [dict get $op main_cgg] \
        [expr {2 * $fingers}] $vdd [expr {$vdd / 2.0}]]
    set vgs [dict get $drive vgs]
    return [dict create loss [expr {$vdd - $vgs}] ron [vcm_ron $op $fingers $vgs]]
}

# Hand figures against the bench's vgs_bottom and ron_bottom
proc hand::vcm_compare {hand output vdd} {
    set loss [expr {$vdd - [handsim::figure hand $output vgs_bottom]}]
    set ron [handsim::figure hand $output ron_bottom]
    return [dict create hand_loss [dict get $hand loss] bench_loss $loss \
        hand_ron [dict get $hand ron] bench_ron $ron \
        error_loss [agree "VDD - VGS of the bottom-plate gate" [dict get $hand loss] $loss] \
        error_ron [agree "bottom-plate Ron" [dict get $hand ron] $ron]]
}

# kT/C of the hand relation against a .noise run of an ideal RC; the band
# edges must hold less than 1 % of the noise power
proc hand::ktc_check {temp c dir {text ""}} {
    variable root
    variable kelvin
    if {$text eq ""} {
        set text [read_text [file join $root benches ktc_noise.sp]]
    }
    set count 0
    incr count [regsub {(?n)^\.param cs = .*$} $text ".param cs = $c" text]
    incr count [regsub {(?n)^\.temp .*$} $text ".temp [expr {$temp - $kelvin}]" text]
    if {$count != 2} {
        error "hand: the noise bench has no .param cs or .temp line"
    }
    set output [handsim::simulate hand $text $dir ktc_noise]
    set total [handsim::figure hand $output vn_total]
    foreach edge {vn_first vn_last} {
        set share [expr {pow([handsim::figure hand $output $edge] / $total, 2)}]
        if {$share > 0.01} {
            error [format "hand: %s holds %.1f %% of the noise power" $edge [expr {100 * $share}]]
        }
    }
    set hand [expr {sqrt([kt $temp] / $c)}]
    return [dict create hand $hand bench $total error [agree kT/C $hand $total]]
}

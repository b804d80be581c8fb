# ============================================================================
# stress.tcl : device stress bench, its judgement and its Magic step
# ============================================================================

set stress_dir   [file join $test::scratch stress]
set stress_cases [file join $root tests cases stress]
set stress_bench [file join $root benches stress.tcl]
file mkdir $stress_dir

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Header of the kit models at tt_27, as the sign-off writes it
proc stress_header {} {
    set path [file join $::stress_dir header.spice]
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set handle [open $path w]
    puts $handle ".lib [file join $root sky130A libs.tech combined sky130.lib.spice] tt"
    puts $handle ".temp 27"
    puts $handle ".param vdd = 1.8"
    close $handle
    return $path
}

proc stress_write {name text} {
    set path [file join $::stress_dir $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Output and exit status of the bench script
proc stress_run {args} {
    set code [catch {exec tclsh $::stress_bench {*}$args 2>@1} output]
    return [list $code $output]
}

proc stress_passes {args} {
    lassign [stress_run {*}$args] code output
    if {$code} {
        error "the bench failed: [string range $output 0 600]"
    }
    return $output
}

proc stress_fails {pattern args} {
    lassign [stress_run {*}$args] code output
    if {!$code} {
        error "the bench passed: [string range $output 0 600]"
    }
    if {![regexp -- $pattern $output]} {
        error "the bench failed without '$pattern': [string range $output 0 600]"
    }
    return $output
}

proc stress_figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        error "no '$name = value' line in: [string range $output 0 600]"
    }
    return $value
}

# Netlist of the given device lines in the cell's subcircuit
proc stress_netlist {name lines} {
    return [stress_write $name.spice [join [list "* $name" \
        ".subckt bootswitch VDD VSS CLK IN OUT" {*}$lines ".ends" ""] \n]]
}

# Waveform of named columns: rows of time and values
proc stress_wave {name columns rows} {
    set lines [list [join [concat time $columns] " "]]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.6e $value}] " "]
    }
    return [stress_write $name.txt "[join $lines \n]\n"]
}

# The full bench on a netlist under tests/cases/stress, wells by the
# schematic's rule
proc stress_case {name} {
    return [list -netlist [file join $::stress_cases $name.spice] -header [stress_header] \
        -dir [file join $::stress_dir $name] -wells schematic]
}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

set stress_devices {
    "XA OUT CLK IN IN sky130_fd_pr__nfet_01v8 W=1 L=0.15"
    "XB GATE X CTOP CTOP sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 m=4"
    "XC CTOP CBOTTOM sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1"
}

case stress_devices_listed {
    set output [stress_passes devices [stress_netlist listed $stress_devices]]
    expect_equal [llength [split $output \n]] 3
    if {![regexp {XB \(sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=4, d GATE, g X, s CTOP, b CTOP\)} $output]} {
        error "PMOS terminals not listed: $output"
    }
    if {![regexp {XC \(sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 m=1, top CTOP, bottom CBOTTOM\)} $output]} {
        error "MiM terminals not listed: $output"
    }
}

# Extraction capacitors and resistors are left out, and a net's RC pieces
# are named by their net
case stress_devices_extracted {
    set output [stress_passes devices [stress_netlist extracted {
        "X0 OUT__label4xt0 CLK__label2xt1 IN IN__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.285"
        "+ pd=2.57 as=0.285 ps=2.57 w=1 l=0.15"
        "Cw0 OUT CLK 1.2e-17"
        "Rw0 IN IN__label3xt0 87.06"
        "C1 OUT 0 0.31f"
        "Rfloat0 untied_substrate 0 1e15"
    }]]
    expect_equal $output \
        "X0 (sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1, d OUT, g CLK, s IN, b IN)"
}

case stress_netlist_empty {
    stress_fails {holds no subcircuit bootswitch} devices [file join $stress_cases empty.spice]
}
case stress_netlist_capacitors_only {
    stress_fails {subcircuit bootswitch holds no kit MOS or MiM instance} \
        devices [file join $stress_cases capacitors_only.spice]
}
case stress_netlist_garbled {
    stress_fails {line 9 cannot be parsed} devices [file join $stress_cases garbled.spice]
}
case stress_netlist_missing {
    stress_fails {netlist .*nosuch.spice not found} devices [file join $stress_dir nosuch.spice]
}
case stress_netlist_unknown_model {
    stress_fails {'sky130_fd_pr__res_generic_po' is no kit MOS or MiM capacitor} \
        devices [stress_netlist unknown [list {*}$stress_devices \
            "XR A B sky130_fd_pr__res_generic_po W=1 L=10"]]
}
case stress_netlist_terminals {
    stress_fails {sky130_fd_pr__nfet_01v8 needs 4 nodes} \
        devices [stress_netlist terminals {"XA OUT CLK IN sky130_fd_pr__nfet_01v8 W=1 L=0.15"}]
}
case stress_netlist_parameter {
    stress_fails {parameter 'L=0.1x5'} \
        devices [stress_netlist parameter {"XA OUT CLK IN IN sky130_fd_pr__nfet_01v8 W=1 L=0.1x5"}]
}
case stress_netlist_no_ends {
    stress_fails {subcircuit bootswitch has no .ends} \
        devices [stress_write no_ends.spice ".subckt bootswitch VDD VSS CLK IN OUT\n[lindex $stress_devices 0]\n"]
}

# ----------------------------------------------------------------------------
# Judgement on synthetic waveforms
# ----------------------------------------------------------------------------

# Two NMOS, XA from IN to OUT with its body on IN and XB from CTOP to GATE
# with its body on CTOP. Columns: v(in) v(out) v(clk) v(vdd) v(xdut.gate)
# v(xdut.ctop)
set stress_pair_netlist [stress_netlist judged {
    "XA OUT CLK IN IN sky130_fd_pr__nfet_01v8 W=1 L=0.15"
    "XB GATE VDD CTOP CTOP sky130_fd_pr__nfet_01v8 W=1 L=0.15"
}]
set stress_columns {v(in) v(out) v(clk) v(vdd) v(xdut.gate) v(xdut.ctop)}

# Quiet rows at 1 ns steps with the given rows placed at their times
proc stress_rows {placed} {
    set rows {}
    for {set k 0} {$k < 6} {incr k} {
        set t [expr {$k * 1e-9}]
        set row [list $t 0.9 0.9 0.9 1.8 1.0 1.0]
        foreach {at values} $placed {
            if {$at == $k} {
                set row [list $t {*}$values]
            }
        }
        lappend rows $row
    }
    return $rows
}

proc stress_judge {wells args} {
    return [stress_run judge $::stress_pair_netlist $wells {*}$args]
}

# XA drain-source just past and just inside the row's 1.98 V
case stress_pair_past {
    set wave [stress_wave pair_past $stress_columns [stress_rows {2 {0.0 1.981 0.9 1.8 1.0 1.0}}]]
    lassign [stress_judge schematic main $wave] code output
    if {!$code || ![regexp {vpair_max 1\.9810 V above 1\.98 V at XA .* d-s, 2\.000 ns into run main} $output]} {
        error "1.981 V was not failed: $output"
    }
}
case stress_pair_inside {
    set wave [stress_wave pair_inside $stress_columns [stress_rows {2 {0.0 1.979 0.9 1.8 1.0 1.0}}]]
    lassign [stress_judge schematic main $wave] code output
    if {$code} {
        error "1.979 V was failed: $output"
    }
    expect_equal [stress_figure $output vpair_max] 1.9790
}

# XB body 0.501 V and 0.499 V above its drain GATE
case stress_forward_past {
    set wave [stress_wave forward_past $stress_columns [stress_rows {3 {0.9 0.9 0.9 1.8 0.499 1.0}}]]
    lassign [stress_judge schematic main $wave] code output
    if {!$code || ![regexp {forward_max 0\.5010 V above 0\.5 V at XB .* body to drain, 3\.000 ns} $output]} {
        error "0.501 V of forward bias was not failed: $output"
    }
}
case stress_forward_inside {
    set wave [stress_wave forward_inside $stress_columns [stress_rows {3 {0.9 0.9 0.9 1.8 0.501 1.0}}]]
    lassign [stress_judge schematic main $wave] code output
    if {$code} {
        error "0.499 V of forward bias was failed: $output"
    }
    expect_equal [stress_figure $output forward_max] 0.4990
}

# Worst pair with the larger value first and last in time, and on the
# first and last device of the netlist
case stress_worst_first {
    set wave [stress_wave worst_first $stress_columns \
        [stress_rows {1 {0.0 1.95 0.9 1.8 1.0 1.0} 4 {0.9 0.9 0.9 1.8 2.90 1.0}}]]
    set output [lindex [stress_judge schematic main $wave] 1]
    if {![regexp {vpair_max 1\.9500 V at XA .* d-s, 1\.000 ns} $output]} {
        error "worst pair not XA at 1 ns: $output"
    }
}
case stress_worst_last {
    set wave [stress_wave worst_last $stress_columns \
        [stress_rows {1 {0.0 1.90 0.9 1.8 1.0 1.0} 4 {0.9 0.9 0.9 1.8 2.95 1.0}}]]
    set output [lindex [stress_judge schematic main $wave] 1]
    if {![regexp {vpair_max 1\.9500 V at XB .* d-s, 4\.000 ns} $output]} {
        error "worst pair not XB at 4 ns: $output"
    }
}

# Worst run first and last
case stress_worst_run {
    set low  [stress_wave run_low $stress_columns [stress_rows {2 {0.0 1.90 0.9 1.8 1.0 1.0}}]]
    set high [stress_wave run_high $stress_columns [stress_rows {2 {0.0 1.95 0.9 1.8 1.0 1.0}}]]
    foreach order [list [list first $high second $low] [list first $low second $high]] {
        set output [lindex [stress_judge schematic {*}$order] 1]
        set run [expr {[lindex $order 1] eq $high ? "first" : "second"}]
        if {![regexp "vpair_max 1\\.9500 V at XA .* into run $run" $output]} {
            error "worst run not $run: $output"
        }
        expect_equal [stress_figure $output vpair_first] \
            [lindex {1.9500 1.9000} [expr {$run eq "first" ? 0 : 1}]]
    }
}

# Worst forward bias first and last in time
case stress_forward_worst_order {
    set wave [stress_wave forward_order $stress_columns \
        [stress_rows {1 {0.9 0.9 0.9 1.8 0.55 1.0} 4 {0.9 0.9 0.9 1.8 0.70 1.0}}]]
    set output [lindex [stress_judge schematic main $wave] 1]
    if {![regexp {forward_max 0\.4500 V at XB .* 1\.000 ns} $output]} {
        error "worst forward bias not at 1 ns: $output"
    }
    set wave [stress_wave forward_order_last $stress_columns \
        [stress_rows {1 {0.9 0.9 0.9 1.8 0.70 1.0} 4 {0.9 0.9 0.9 1.8 0.55 1.0}}]]
    set output [lindex [stress_judge schematic main $wave] 1]
    if {![regexp {forward_max 0\.4500 V at XB .* 4\.000 ns} $output]} {
        error "worst forward bias not at 4 ns: $output"
    }
}

# A well junction from a list, just past and just inside 0.5 V
case stress_well_limits {
    set wells [stress_write wells.txt "GATE VDD p-well to deep n-well\n"]
    set wave [stress_wave well_past $stress_columns [stress_rows {2 {0.9 0.9 0.9 1.8 2.301 1.0}}]]
    lassign [stress_judge $wells main $wave] code output
    if {!$code || ![regexp {well_forward_max 0\.5010 V above 0\.5 V at p-well to deep n-well, GATE to VDD} $output]} {
        error "0.501 V across a well junction was not failed: $output"
    }
    set wave [stress_wave well_inside $stress_columns [stress_rows {2 {0.9 0.9 0.9 1.8 2.299 1.0}}]]
    lassign [stress_judge $wells main $wave] code output
    if {[regexp {well_forward_max \S+ V above} $output]} {
        error "0.499 V across a well junction was failed: $output"
    }
}

# Schematic rule: a p-well off VSS sits in the deep n-well on VDD
case stress_well_schematic_rule {
    set wave [stress_wave well_rule $stress_columns [stress_rows {2 {0.9 0.9 0.9 1.8 1.0 1.0}}]]
    set output [lindex [stress_judge schematic main $wave] 1]
    expect_equal [stress_figure $output well_forward_max] -0.8000
}

# Bad waveforms
case stress_wave_missing {
    lassign [stress_judge schematic main [file join $stress_dir nosuch.txt]] code output
    if {!$code || ![regexp {waveform .*nosuch.txt not found} $output]} {
        error "a missing waveform was not failed: $output"
    }
}
case stress_wave_column_missing {
    set wave [stress_wave short_columns [lrange $stress_columns 0 end-1] \
        [lmap row [stress_rows {}] {lrange $row 0 end-1}]]
    lassign [stress_judge schematic main $wave] code output
    if {!$code || ![regexp {the waveform has no column v\(xdut.ctop\)} $output]} {
        error "a missing column was not failed: $output"
    }
}
case stress_wave_garbled {
    set wave [stress_wave garbled $stress_columns [stress_rows {}]]
    set handle [open $wave a]
    puts $handle "6e-09 0.9 0.9x 0.9 1.8 1.0 1.0"
    close $handle
    lassign [stress_judge schematic main $wave] code output
    if {!$code || ![regexp {'0.9x' is not a number} $output]} {
        error "a garbled waveform was not failed: $output"
    }
}
case stress_wave_empty {
    set wave [stress_write wave_empty.txt "time v(in)\n"]
    lassign [stress_judge schematic main $wave] code output
    if {!$code || ![regexp {holds no time point} $output]} {
        error "an empty waveform was not failed: $output"
    }
}

# ----------------------------------------------------------------------------
# Well junctions of a layout
# ----------------------------------------------------------------------------

# Two isolated p-wells in one deep n-well against the sign-off's extraction
# of island_test: as extracted, with the p-well net P renamed, so that it is
# found through its device, and with one device changed
source [file join $root hand sim.tcl]

proc stress_island {name map} {
    set dir [file join $::stress_dir island]
    set gds [file join $::root build gds island_test.gds]
    if {![file exists [file join $dir island_test.spice]]} {
        handsim::extract stress island_test $dir
    }
    set handle [open [file join $dir island_test.spice]]
    set text [string map $map [read $handle]]
    close $handle
    set netlist [stress_write island_$name.spice $text]
    return [list wells $gds $netlist [file join $::stress_dir wells_$name] island_test]
}

case stress_wells_island {
    set output [stress_passes {*}[stress_island extracted {}]]
    expect_equal [lsort [split $output \n]] [list \
        "0 W deep n-well to substrate" "0 W n-well to substrate" \
        "CBOTTOM W p-well to deep n-well" "P W p-well to deep n-well"]
}
case stress_wells_through_device {
    set output [stress_passes {*}[stress_island renamed {" P " " net_9 " " P\n" " net_9\n"}]]
    if {[lsearch -exact [split $output \n] "net_9 W p-well to deep n-well"] < 0} {
        error "the p-well was not named after its device's body: $output"
    }
}
case stress_wells_devices_differ {
    stress_fails {device X\d+ of the netlist differs from Magic's X\d+} \
        {*}[stress_island differ {"w=1 l=0.15" "w=2 l=0.15"}]
}
case stress_wells_cell_absent {
    lassign [stress_island absent {island_test absent_cell}] - gds netlist dir
    stress_fails {the Magic step on .*island_test.gds failed} wells $gds $netlist $dir absent_cell
    set handle [open [file join $dir magic.log]]
    set log [read $handle]
    close $handle
    if {![regexp {cell absent_cell is not in} $log]} {
        error "the Magic log does not name the absent cell"
    }
}
case stress_wells_no_layout {
    lassign [stress_island none {}] - - netlist dir cell
    stress_fails {layout .*nosuch.gds not found} \
        wells [file join $stress_dir nosuch.gds] $netlist $dir $cell
}

# An extracted netlist is never judged without its layout's wells
case stress_bench_needs_layout {
    stress_fails {layout .*nosuch.gds not found, so the well junctions cannot be read} \
        -netlist $stress_pair_netlist -header [stress_header] \
        -dir [file join $stress_dir needs_layout] -gds [file join $stress_dir nosuch.gds]
}

# ----------------------------------------------------------------------------
# Faulty netlists, each judged by the full bench
# ----------------------------------------------------------------------------

# Each netlist under tests/cases/stress is the schematic with one fault,
# and the bench must fail on that fault's own device or junction
foreach {name pattern} {
    across_boost         {forward_max \S+ V above 0\.5 V at XMX .* drain to body}
    booster_pwell_source {forward_max \S+ V above 0\.5 V at XM1 .* body to source}
    body_above_dnwell    {well_forward_max \S+ V above 0\.5 V at p-well to deep n-well, GATE to VDD}
    input_pwell_on_input {forward_max \S+ V above 0\.5 V at XM9 .* body to drain}
    discharge_double     {above \S+ V at XM(7|10) }
} {
    case stress_fault_$name [list stress_fails $pattern {*}[stress_case $name]]
}

# ----------------------------------------------------------------------------
# Hand analysis against the bench on the schematic
# ----------------------------------------------------------------------------

source [file join $root hand stress_check.tcl]

set stress_hand {}
proc stress_hand_result {} {
    if {$::stress_hand eq ""} {
        set ::stress_hand [stresshand::run [file join $::stress_dir hand]]
        foreach line [split [stresshand::summary $::stress_hand] \n] {
            puts "      $line"
        }
    }
    return $::stress_hand
}

case stress_hand_split_tt {
    stresshand::compare [stress_hand_result] split
}
case stress_hand_protection_tt {
    stresshand::compare [stress_hand_result] protection
}

agree_limits stress_hand_split {stresshand::agree split} 1.625
agree_limits stress_hand_protection {stresshand::agree protection} 1.321

# Rows of the hand analysis, missing and garbled
case stress_hand_row_missing {
    set path [stress_write hand_missing.md "| Booster first-edge split, tt_27 | a | 1.668 V (C1 53.0 fF) |\n"]
    must_fail {stresshand::hand_values $path} {no row 'Protection device peak VDS, tt_27'}
}
case stress_hand_row_garbled {
    set path [stress_write hand_garbled.md [join {
        "| Booster first-edge split, tt_27 | a | 1.6x68 V (C1 53.0 fF) |"
        "| Protection device peak VDS, tt_27 | b | 1.723 V at Vin = 1.15 V |"
    } \n]]
    must_fail {stresshand::hand_values $path} {no row 'Booster first-edge split, tt_27'}
}
case stress_hand_rows_read {
    set path [stress_write hand_rows.md [join {
        "| Booster first-edge split, tt_27 | a | 1.668 V (C1 53.0 fF, Cn 4.2 fF) |"
        "| Protection device peak VDS, tt_27 | b | 1.723 V at Vin = 1.15 V |"
    } \n]]
    expect_equal [stresshand::hand_values $path] {split 1.668 protection 1.723}
}
case stress_hand_no_figure {
    set dir [file join $stress_dir hand_empty]
    must_fail {stresshand::run $dir [file join $stress_cases empty.spice]} \
        {the stress bench printed no split_first}
}

# ============================================================================
# boost_stress.tcl : stress bench of vcmboost on a stand-in simulator
# ============================================================================

set boost_dir   [file join $test::scratch boost_stress]
set boost_bench [file join $root benches boost_stress.tcl]
set boost_fake  [file join $root tests cases boost_stress fake_ngspice.tcl]
file delete -force $boost_dir
file mkdir $boost_dir [file join $boost_dir bin]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc boost_write {name text} {
    set path [file join $::boost_dir $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc boost_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The stand-in simulator as ngspice on the bench's PATH
set boost_path [boost_write bin/ngspice "#!/bin/sh\nexec tclsh $boost_fake \"\$@\"\n"]
file attributes $boost_path -permissions 0755

set boost_header [boost_write header.spice [join {
    ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
    ".temp 27"
    ".param vdd = 1.8"
    ""
} \n]]

# Output and exit status of the bench, with the stand-in's mode and plants
proc boost_run {mode plants args} {
    set code [catch {exec env PATH=[file join $::boost_dir bin]:$::env(PATH) \
        FAKE_SPICE=$mode FAKE_SPICE_PLANT=$plants tclsh $::boost_bench {*}$args 2>@1} output]
    return [list $code $output]
}

proc boost_passes {mode plants args} {
    lassign [boost_run $mode $plants {*}$args] code output
    if {$code} {
        error "the bench failed: [string range $output 0 600]"
    }
    return $output
}

proc boost_fails {pattern mode plants args} {
    lassign [boost_run $mode $plants {*}$args] code output
    if {!$code} {
        error "the bench passed: [string range $output 0 600]"
    }
    if {![regexp -- $pattern $output]} {
        error "the bench failed without '$pattern': [string range $output 0 600]"
    }
    return $output
}

proc boost_figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        error "no '$name = value' line in: [string range $output 0 600]"
    }
    return $value
}

# Netlist of one subcircuit with the given ports and device lines
proc boost_netlist {name cell ports lines} {
    return [boost_write $name.spice [join [list "* $name" \
        ".subckt $cell [join $ports " "]" {*}$lines ".ends" ""] \n]]
}

# Bench arguments on a netlist, wells by the schematic's rule
proc boost_arguments {name netlist} {
    return [list -netlist $netlist -header $::boost_header \
        -dir [file join $::boost_dir $name] -wells schematic]
}

set boost_ports {VDD VSS PHI VCM GATE}
set boost_devices {
    "XN1  ENB  PHI   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15"
    "XCB  T    B     sky130_fd_pr__cap_mim_m3_1 W=14 L=14"
    "XMC  T    GATE  VDD  T    sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=2"
    "XMB2 B    GATE  VCM  B    sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2"
}
set boost_small [boost_netlist small vcmboost $boost_ports $boost_devices]

# ----------------------------------------------------------------------------
# Netlist and ports
# ----------------------------------------------------------------------------

case boost_stress_wrong_cell {
    set netlist [boost_netlist wrong_cell bootswitch {VDD VSS CLK IN OUT} $boost_devices]
    boost_fails {the netlist holds no subcircuit vcmboost} wave {} \
        {*}[boost_arguments wrong_cell $netlist]
}
case boost_stress_four_ports {
    set netlist [boost_netlist four_ports vcmboost {VDD VSS PHI GATE} $boost_devices]
    boost_fails {subcircuit vcmboost has ports 'VDD VSS PHI GATE', five expected} wave {} \
        {*}[boost_arguments four_ports $netlist]
}
case boost_stress_six_ports {
    set netlist [boost_netlist six_ports vcmboost {VDD VSS PHI VCM GATE T} $boost_devices]
    boost_fails {subcircuit vcmboost has ports 'VDD VSS PHI VCM GATE T', five expected} wave {} \
        {*}[boost_arguments six_ports $netlist]
}
case boost_stress_netlist_empty {
    boost_fails {the netlist holds no subcircuit vcmboost} wave {} \
        {*}[boost_arguments empty [file join $root tests cases stress empty.spice]]
}
case boost_stress_netlist_missing {
    boost_fails {netlist .*nosuch.spice not found} wave {} \
        {*}[boost_arguments missing [file join $boost_dir nosuch.spice]]
}
case boost_stress_netlist_garbled {
    set netlist [boost_netlist garbled vcmboost $boost_ports \
        [list {*}$boost_devices "XN2 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.1x5"]]
    boost_fails {parameter 'L=0.1x5'} wave {} {*}[boost_arguments garbled $netlist]
}
case boost_stress_header_missing {
    boost_fails {header .*nosuch.spice not found} wave {} -netlist $boost_small \
        -header [file join $boost_dir nosuch.spice] -dir [file join $boost_dir no_header] \
        -wells schematic
}

# A netlist other than the schematic is judged with its layout's wells
case boost_stress_needs_layout {
    boost_fails {layout .*nosuch.gds not found, so the well junctions cannot be read} wave {} \
        -netlist $boost_small -header $boost_header -dir [file join $boost_dir needs_layout] \
        -gds [file join $boost_dir nosuch.gds]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

set boost_decks_dir [file join $boost_dir decks]
set boost_decks_output ""
proc boost_deck {run} {
    if {$::boost_decks_output eq ""} {
        set ::boost_decks_output [boost_passes wave {} -netlist [file join $::root cells vcmboost.spice] \
            -header $::boost_header -dir $::boost_decks_dir -wells schematic]
    }
    return [boost_read [file join $::boost_decks_dir $run.sp]]
}

# Source start, edge, width and period of the phase in a deck
proc boost_phase {deck} {
    if {![regexp {(?n)^VPH PH 0 pulse\(0 1 (\S+) (\S+) (\S+) (\S+) (\S+)\)$} $deck -> \
            start rise fall width period]} {
        error "no phase source in the deck"
    }
    return [list $start $rise $width $period]
}

case boost_stress_deck_instance {
    foreach run {main supply_ramp clock_late} {
        set deck [split [boost_deck $run] \n]
        foreach line {
            "xdut VDD 0 PHI VCM GATE vcmboost"
            "XLOAD VCM GATE VCM VCM sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=24"
        } {
            if {[llength [lsearch -all -exact $deck $line]] != 1} {
                error "run $run has no single line '$line'"
            }
        }
        if {[llength [lsearch -all -regexp $deck {^[xX]}]] != 2} {
            error "run $run holds instances besides the cell and its load"
        }
        set control [lsearch -exact $deck .control]
        if {$control < 0} {
            error "run $run has no .control section"
        }
        set circuit [lrange $deck 1 $control]
        if {[lsearch -regexp $circuit {^[CcSs]}] >= 0} {
            error "run $run still holds the switch bench's load or reset switch"
        }
        if {[regexp -nocase {xload} [lsearch -inline -glob $deck "save *"]]} {
            error "run $run saves nodes of the load, which is not judged"
        }
    }
}

case boost_stress_deck_phase {
    foreach run {main supply_ramp clock_late} {
        lassign [boost_phase [boost_deck $run]] start rise width period
        expect_equal $period 2e-08
        expect_equal [format %.6g [expr {$rise + $width}]] 1e-08
    }
}

case boost_stress_deck_main {
    set deck [boost_deck main]
    foreach line {"VDD VDD 0 dc {vdd}" "VCM VCM 0 dc 0.9" "BPH PHI 0 v = {vdd} * v(PH)"} {
        if {[lsearch -exact [split $deck \n] $line] < 0} {
            error "the main run has no line '$line'"
        }
    }
    expect_equal [lindex [boost_phase $deck] 0] 0
    if {[regexp {(?n)^tran .* uic$} $deck]} {
        error "the main run starts from empty capacitors"
    }
}

# VCM once VDD is up, PHI with VDD from the start or after both
case boost_stress_deck_start {
    foreach run {supply_ramp clock_late} start {0 1.2e-07} {
        set deck [boost_deck $run]
        foreach line {
            "VDD VDD 0 pwl(0 0 1e-07 {vdd})"
            "VCM VCM 0 pwl(0 0 1.05e-07 0 1.1e-07 0.9)"
            "BPH PHI 0 v = v(VDD) * v(PH)"
        } {
            if {[lsearch -exact [split $deck \n] $line] < 0} {
                error "run $run has no line '$line'"
            }
        }
        expect_equal [lindex [boost_phase $deck] 0] $start
        if {![regexp {(?n)^tran .* uic$} $deck]} {
            error "run $run does not start from empty capacitors"
        }
    }
}

case boost_stress_figures {
    boost_deck main
    foreach name {
        vpair_main forward_main vpair_supply_ramp forward_supply_ramp
        vpair_clock_late forward_clock_late vpair_max forward_max well_forward_max
    } {
        boost_figure $boost_decks_output $name
    }
    if {[regexp {split_first|protection_vds} $boost_decks_output]} {
        error "the switch's hand figures were printed: $boost_decks_output"
    }
}

# ----------------------------------------------------------------------------
# Judgement through the bench
# ----------------------------------------------------------------------------

# PHI just past and just inside 1.98 V above the other nets, at 2 ns
case boost_stress_pair_past {
    boost_fails {vpair_max 1\.9810 V above 1\.98 V at XN1 .*, 2\.000 ns into run main} \
        wave {main v(phi) 1.981 2} {*}[boost_arguments pair_past $boost_small]
}
case boost_stress_pair_inside {
    set output [boost_passes wave {main v(phi) 1.979 2} {*}[boost_arguments pair_inside $boost_small]]
    expect_equal [boost_figure $output vpair_max] 1.9790
}

# VDD 0.501 V and 0.499 V above T, the n-well of MC
case boost_stress_forward_past {
    boost_fails {forward_max 0\.5010 V above 0\.5 V at XMC .* source to body, 3\.000 ns into run supply_ramp} \
        wave {supply_ramp v(vdd) 0.501 3} {*}[boost_arguments forward_past $boost_small]
}
case boost_stress_forward_inside {
    set output [boost_passes wave {supply_ramp v(vdd) 0.499 3} \
        {*}[boost_arguments forward_inside $boost_small]]
    expect_equal [boost_figure $output forward_max] 0.4990
}

# Worst run and worst time, the larger value in each order
case boost_stress_worst_run {
    foreach {plants run} {
        {main v(phi) 1.95 2 clock_late v(phi) 1.90 2} main
        {main v(phi) 1.90 2 clock_late v(phi) 1.95 2} clock_late
    } {
        set output [boost_passes wave $plants {*}[boost_arguments worst_run $boost_small]]
        if {![regexp "vpair_max 1\\.9500 V at XN1 .* into run $run" $output]} {
            error "worst run not $run: $output"
        }
    }
}
case boost_stress_worst_time {
    foreach {plants at} {
        {main v(phi) 1.95 2 main v(phi) 1.90 5} 2.000
        {main v(phi) 1.90 2 main v(phi) 1.95 5} 5.000
    } {
        set output [boost_passes wave $plants {*}[boost_arguments worst_time $boost_small]]
        if {![regexp "vpair_max 1\\.9500 V at XN1 .*, $at ns into run main" $output]} {
            error "worst time not $at ns: $output"
        }
    }
}

# ----------------------------------------------------------------------------
# Simulator failures
# ----------------------------------------------------------------------------

case boost_stress_simulator_crash {
    boost_fails {ngspice failed on run main} crash {} {*}[boost_arguments crash $boost_small]
}
case boost_stress_wave_missing {
    boost_fails {waveform .*main.txt not found} silent {} {*}[boost_arguments silent $boost_small]
}
case boost_stress_run_short {
    boost_fails {run main stopped at 80\.000 ns of 160\.000 ns} short {} \
        {*}[boost_arguments short $boost_small]
}

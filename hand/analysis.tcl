# ============================================================================
# analysis.tcl : hand analysis and sizing of the sampler
# ============================================================================

namespace eval hand {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $hand::here ron_check.tcl]
source [file join $hand::root layout lib kit.tcl]
source [file join $hand::root layout lib switch.tcl]
kit::load sky130

namespace eval hand {
    variable boltzmann 1.380649e-23
    variable epsilon0  8.8541878128e-12
    variable kelvin    273.15

    # Arguments and their defaults
    variable defaults {bits 10 vfs 1.0 fs 50e6 vdd 1.8 temp 398.15}

    # Resolution and swing of the specification's noise row
    variable spec_bits 10
    variable spec_vfs  1.0

    # Held node and array
    variable units_per_side 8
    variable load           50e-15
    variable top_routing    10e-15
    variable side_step      0.05
    variable settle_margin  3.0

    # Bottom plate as the array draws it: stub and track widths (um)
    variable plate_stub     1.0
    variable plate_track    0.5

    # Held node wiring of one side as drawn: metal, width and length (um)
    # of the array's tracks, the bus under the array, and the wire from the
    # bottom-plate switch over the dummies with its drop and hop
    variable held_wires {
        2 0.5 210.9
        3 1.0  43.1
        3 0.5  26.4
        2 0.3   6.8
    }

    # Main switch candidate (cells/switch_test_main.spice)
    variable main_width    1.5
    variable main_length   0.15
    variable main_fingers  10
    variable ron_allowance 1.25

    # Finger of the switches to VCM, body tied to its source, and the
    # schematic that draws them and the trim dummies
    variable bottom_width  1.5
    variable bottom_length 0.15
    variable sampler_cell  sampler

    # Gate drive of the switches to VCM. Its gate node takes the same
    # allowance as the bootstrapped switch's, which carries the same drive
    # devices.
    variable vcm_cell      vcmboost
    variable vcm_fixed     10e-15

    # Trim dummies, body at VSS, their width sized by the pedestal bench
    variable trim_length   0.15
    variable trim_step     0.02
    variable trim_coarse   2.0
    variable trim_top      8.0
    variable trim_units    15
    variable trim_tt_min   0.6e-3
    variable trim_range    7.5e-3

    # Phase time lost to the clock generator: the main switch's gate rises
    # about 0.9 ns after CLK, and the reset's gate passes VCM + VTH 2.5 ns
    # (tt_27) to 3.0 ns (ss_125) after CLK falls in the schematic
    variable track_allowance 1e-9
    variable hold_allowance  3.5e-9

    # Crossings of the VCM switches, VCM held at 0.9 V
    variable crossings {
        ss_m40      {process ss temp -40 vdd 1.8}
        ff_125_1v62 {process ff temp 125 vdd 1.62}
        tt_m40_1v62 {process tt temp -40 vdd 1.62}
        ss_m40_1v62 {process ss temp -40 vdd 1.62}
    }

    # Bootstrap capacitor
    variable boot_fixed    10e-15
    variable boot_step     50e-15
    variable boot_fraction 0.9
    variable boot_cell     bootswitch

    # Source levels of the protection device's subthreshold probes (V)
    variable protection_levels {1.1 1.2}

    variable examples_temp 290.0
}

# Parts of the analysis
source [file join $hand::here notes.tcl]
source [file join $hand::here arguments.tcl]
source [file join $hand::here kit_files.tcl]
source [file join $hand::here limits.tcl]
source [file join $hand::here operating_points.tcl]
source [file join $hand::here relations.tcl]
source [file join $hand::here sizing.tcl]
source [file join $hand::here corners.tcl]
source [file join $hand::here report.tcl]
source [file join $hand::here cross_checks.tcl]

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc hand::main {argv} {
    variable root
    variable examples_temp
    set arguments [options $argv]
    check_examples $examples_temp
    set sizing [size $arguments [file join $root build hand]]
    return [report $arguments $sizing [string trim "tclsh hand/analysis.tcl $argv"]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}

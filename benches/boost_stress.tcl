# ============================================================================
# boost_stress.tcl : device terminal and junction stress of vcmboost
# ============================================================================

# The judgement, wells, netlist reading and command line are the
# bootstrapped switch's; this file replaces its cell, stimulus and deck.
source [file join [file dirname [file normalize [info script]]] stress.tcl]

namespace eval stress {
    variable cell  vcmboost
    variable outer {vdd 0 phi vcm gate}

    # Bottom-plate switches of the sampler on GATE
    variable load_model   sky130_fd_pr__nfet_01v8
    variable load_width   1.5
    variable load_length  0.15
    variable load_fingers 24

    # No hand comparison for this cell
    variable booster    {}
    variable protection {}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Phase source PH, 1 for half of each period from start
proc stress::phase_line {start} {
    variable period
    variable edge
    return [format "VPH PH 0 pulse(0 1 %s %s %s %s %s)" [seconds $start] [seconds $edge] \
        [seconds $edge] [seconds [expr {$period / 2 - $edge}]] [seconds $period]]
}

# One run: name, stop time, whether it starts from empty capacitors, and
# its stimulus lines
proc stress::runs {} {
    variable period
    variable vcm
    variable supply_ramp
    variable inputs_after
    variable clock_after

    # Clocked from the operating point with PHI low
    set main_stop [expr {8 * $period}]
    set main [list \
        "VDD VDD 0 dc {vdd}" \
        [phase_line 0] \
        "BPH PHI 0 v = {vdd} * v(PH)" \
        "VCM VCM 0 dc $vcm"]

    # Empty capacitors, PHI following VDD as it ramps, VCM once VDD is up
    set applied [expr {$supply_ramp + $inputs_after}]
    set ramp_stop [expr {$supply_ramp + 5 * $period}]
    set ramp [list \
        "VDD VDD 0 pwl(0 0 [seconds $supply_ramp] {vdd})" \
        [phase_line 0] \
        "BPH PHI 0 v = v(VDD) * v(PH)" \
        [applied VCM VCM $vcm $applied]]

    # Empty capacitors, PHI low until it starts after VDD and VCM
    set start [expr {$supply_ramp + $clock_after}]
    set late_stop [expr {$start + 4 * $period}]
    set late [list \
        "VDD VDD 0 pwl(0 0 [seconds $supply_ramp] {vdd})" \
        [phase_line $start] \
        "BPH PHI 0 v = v(VDD) * v(PH)" \
        [applied VCM VCM $vcm $applied]]

    return [list \
        main         $main_stop 0 $main \
        supply_ramp  $ramp_stop 1 $ramp \
        clock_late   $late_stop 1 $late]
}

# The load's drain sits on VCM, where the sampler's sits on a held node, so
# that it adds its gate charge to GATE and nothing else. The tolerances are
# tightened as in the sampler's benches, because at ngspice's defaults the
# extracted cell with its load stops with a timestep too small at a
# falling edge of PHI.
proc stress::deck {name header netlist stop empty stimulus vectors wave} {
    variable cell
    variable load_model
    variable load_width
    variable load_length
    variable load_fingers
    variable step
    variable max_step
    set lines [list "stress_$name : device stress of $cell" \
        ".include $header" ".include $netlist" "" {*}$stimulus \
        "xdut VDD 0 PHI VCM GATE $cell" \
        [format "XLOAD VCM GATE VCM VCM %s W=%s L=%s m=%s" $load_model $load_width \
            $load_length $load_fingers] \
        ".options reltol=1e-5 vntol=1e-7" \
        "" ".control" "set num_threads=1" \
        "save [join $vectors " "]" \
        [format "tran %s %s 0 %s%s" [seconds $step] [seconds $stop] [seconds $max_step] \
            [expr {$empty ? " uic" : ""}]] \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $wave [join $vectors " "]" \
        ".endc" ".end"]
    return [join $lines \n]
}

proc stress::hand_figures {peaks ports} {
    return {}
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# tclsh benches/boost_stress.tcl with the arguments of benches/stress.tcl
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result lines failures
    foreach line $lines {
        puts $line
    }
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "stress: $failure"
        }
        exit 1
    }
}

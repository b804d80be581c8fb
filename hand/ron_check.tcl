# ============================================================================
# ron_check.tcl : triode Ron of the main switch against its bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval ronhand {
    variable cell      switch_test_main
    variable vs        0.9
    variable vgs       1.8
    variable vgs_fit   1.5
    variable vds       0.005
    variable tolerance 0.25
}

# ----------------------------------------------------------------------------
# Reading figures
# ----------------------------------------------------------------------------

proc ronhand::figure {text name} {
    return [handsim::figure ron_check $text $name]
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Two operating points of the bench's device: VTH at the bench's VGS, and
# the drain current at a lower VGS, from which mu Cox W/L is taken.
proc ronhand::op_deck {corner temp} {
    variable cell
    variable vs
    variable vgs
    variable vgs_fit
    variable vds
    set mos "@m.xdut.xm1.msky130_fd_pr__nfet_01v8"
    set netlist [list \
        "VS  S 0 dc $vs" \
        "VGS G S dc $vgs" \
        "VDS D S dc $vds" \
        "VW  W 0 dc 1.8" \
        "xdut S D G W $cell"]
    set control [list op \
        {*}[handsim::show vth_bench $mos\[vth\]] \
        "alter VGS dc = $vgs_fit" op \
        {*}[handsim::show vth_fit $mos\[vth\]] \
        {*}[handsim::show id_fit $mos\[id\]]]
    return [handsim::deck ron_check "ron_op : operating points of $cell" \
        $cell $corner $temp $netlist $control]
}

# ----------------------------------------------------------------------------
# Triode formula and comparison
# ----------------------------------------------------------------------------

# mu Cox W/L from Id = K ((VGS - VTH) VDS - VDS^2/2), then R = 1/(K (VGS - VTH))
proc ronhand::triode {vth_bench vth_fit id_fit} {
    variable vgs
    variable vgs_fit
    variable vds
    set overdrive_fit [expr {$vgs_fit - $vth_fit}]
    set overdrive     [expr {$vgs - $vth_bench}]
    if {$overdrive_fit <= 0 || $overdrive <= 0} {
        error "ron_check: the device is not above threshold (VTH $vth_bench V)"
    }
    if {$id_fit <= 0} {
        error "ron_check: drain current $id_fit A is not positive"
    }
    set k [expr {$id_fit / ($overdrive_fit * $vds - $vds * $vds / 2.0)}]
    return [expr {1.0 / ($k * $overdrive)}]
}

proc ronhand::agree {hand bench} {
    variable tolerance
    if {$bench <= 0 || $hand <= 0} {
        error "ron_check: Ron must be positive (hand $hand, bench $bench)"
    }
    return [handsim::agree ron_check Ron ohm $hand $bench $tolerance]
}

# Hand and bench Ron at one corner, as a dict
proc ronhand::run {dir {corner tt} {temp 27} {bench_text ""}} {
    variable cell
    lassign [handsim::outputs ron_check $cell switch_ron [op_deck $corner $temp] \
        $corner $temp $dir $bench_text] op bench
    set hand [triode [figure $op vth_bench] [figure $op vth_fit] [figure $op id_fit]]
    set measured [figure $bench ron_vcm]
    return [dict create hand $hand bench $measured vth [figure $op vth_bench] \
        error [agree $hand $measured]]
}

handsim::main [info script] {
    set result [ronhand::run [file join $handsim::root build hand ron]]
    format "hand Ron %.2f ohm, bench Ron %.2f ohm, VTH %.4f V, error %+.1f %%" \
        [dict get $result hand] [dict get $result bench] [dict get $result vth] \
        [expr {100 * [dict get $result error]}]
}

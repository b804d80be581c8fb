# ============================================================================
# dummy_check.tcl : hand pedestal of dummy_test against its bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval dummyhand {
    variable cell      dummy_test
    variable bench     dummy_pedestal
    variable vin       0.9
    variable vdd       1.8
    variable chold     1e-12
    variable tolerance 0.25
}

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

# Both devices on at the track bias (source and hold node at VIN), then the
# switch on with source and drain at ground, where its intrinsic gate
# capacitance (cgg holds no overlap) gives Cox over the drawn area.
proc dummyhand::op_deck {corner temp} {
    variable cell
    variable vin
    variable vdd
    set main  "@m.xdut.xm1.msky130_fd_pr__nfet_01v8"
    set dummy "@m.xdut.xm2.msky130_fd_pr__nfet_01v8"
    set netlist [list \
        "VIN  IN  0 dc $vin" \
        "VH   H   0 dc $vin" \
        "VCK  CK  0 dc $vdd" \
        "VCKB CKB 0 dc $vdd" \
        "VB   B   0 dc 0" \
        "xdut IN H CK CKB B $cell"]
    set control [list op \
        {*}[handsim::show vth_main $main\[vth\]] \
        {*}[handsim::show cov_main $main\[cgdo\]] \
        {*}[handsim::show vth_dummy $dummy\[vth\]] \
        {*}[handsim::show cov_dummy $dummy\[cgdo\]] \
        "alter VIN dc = 0" "alter VH dc = 0" op \
        {*}[handsim::show cgate $main\[cgg\]]]
    return [handsim::deck dummy_check "dummy_op : operating points of $cell" \
        $cell $corner $temp $netlist $control]
}

# ----------------------------------------------------------------------------
# Hand pedestals
# ----------------------------------------------------------------------------

# The switch leaves half its channel charge and its overlap charge from the
# gate's fall below VIN + VTH on the hold node. The dummy, on half the
# width, draws its whole channel charge and the charge of both overlaps over
# the full gate swing from the hold node. A device below threshold holds no
# channel charge. Returns pedestals in mV: bare, step of the dummy, and
# compensated.
proc dummyhand::pedestals {op} {
    variable cell
    variable vin
    variable vdd
    variable chold
    foreach name {vth_main cov_main vth_dummy cov_dummy cgate} {
        set $name [handsim::figure dummy_check $op $name]
    }
    if {$cgate <= 0 || $cov_main <= 0 || $cov_dummy <= 0} {
        error "dummy_check: gate or overlap capacitance is not positive\
               (gate $cgate F, overlaps $cov_main F and $cov_dummy F)"
    }
    foreach name {area area_dummy} instance {XM1 XM2} {
        set device [handsim::device dummy_check $cell $instance]
        set $name [expr {[dict get $device m] * [dict get $device w] * [dict get $device l]}]
    }
    set cox  [expr {$cgate / $area}]
    set q_main  [expr {$area * $cox * max(0.0, $vdd - $vin - $vth_main)}]
    set q_dummy [expr {$area_dummy * $cox * max(0.0, $vdd - $vin - $vth_dummy)}]
    set bare [expr {-1e3 * ($q_main / 2.0 + $cov_main * ($vin + $vth_main)) / $chold}]
    set step [expr {1e3 * ($q_dummy + 2.0 * $cov_dummy * $vdd) / $chold}]
    return [dict create bare $bare step $step comp [expr {$bare + $step}] \
        cox $cox vth $vth_main cov $cov_main]
}

proc dummyhand::agree {name hand bench} {
    variable tolerance
    return [handsim::agree dummy_check $name mV $hand $bench $tolerance]
}

# Bench figures in mV; the dummy's step is compensated less bare
proc dummyhand::bench_figures {text} {
    set bare [handsim::figure dummy_check $text pedestal_bare]
    set comp [handsim::figure dummy_check $text pedestal_comp]
    return [dict create bare $bare comp $comp step [expr {$comp - $bare}]]
}

# Hand and bench pedestals at one corner, as a dict. The compensated
# pedestal is a small difference of two large terms, so it is compared
# through the dummy's step.
proc dummyhand::run {dir {corner tt} {temp 27} {bench_text ""}} {
    variable cell
    variable bench
    lassign [handsim::outputs dummy_check $cell $bench [op_deck $corner $temp] \
        $corner $temp $dir $bench_text] op out
    set hand     [pedestals $op]
    set measured [bench_figures $out]
    set result [dict create hand $hand bench $measured]
    foreach name {bare step} {
        dict set result error_$name \
            [agree $name [dict get $hand $name] [dict get $measured $name]]
    }
    return $result
}

proc dummyhand::summary {result} {
    set hand  [dict get $result hand]
    set bench [dict get $result bench]
    return [format "bare hand %.3f mV, bench %.3f mV (%+.1f %%); dummy step hand %.3f mV,\
        bench %.3f mV (%+.1f %%); compensated hand %.3f mV, bench %.3f mV;\
        VTH %.4f V, Cox %.2f fF/um2, Cov %.3f fF" \
        [dict get $hand bare] [dict get $bench bare] [expr {100 * [dict get $result error_bare]}] \
        [dict get $hand step] [dict get $bench step] [expr {100 * [dict get $result error_step]}] \
        [dict get $hand comp] [dict get $bench comp] [dict get $hand vth] \
        [expr {1e15 * [dict get $hand cox]}] [expr {1e15 * [dict get $hand cov]}]]
}

handsim::main [info script] {
    dummyhand::summary [dummyhand::run [file join $handsim::root build hand dummy]]
}

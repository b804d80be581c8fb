# ============================================================================
# mirror_check.tcl : channel-length modulation error against the mirror bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval mirrorhand {
    variable cell      mirror_test
    variable iin       10u
    variable vout      0.9
    variable tolerance 0.25
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Operating point of the bench's bias; lambda is gds/id of the output device
proc mirrorhand::op_deck {corner temp} {
    variable cell
    variable iin
    variable vout
    set mos "@m.xdut.xm2.msky130_fd_pr__nfet_01v8"
    set netlist [list \
        "IIN  0   IN dc $iin" \
        "VOUT OUT 0  dc $vout" \
        "xdut IN OUT 0 0 $cell"]
    set control [list op \
        {*}[handsim::show gds_out $mos\[gds\]] \
        {*}[handsim::show id_out $mos\[id\]] \
        {*}[handsim::show vgs v(IN)]]
    return [handsim::deck mirror_check "mirror_op : operating point of $cell" \
        $cell $corner $temp $netlist $control]
}

# ----------------------------------------------------------------------------
# Hand error and comparison
# ----------------------------------------------------------------------------

# Signed ratio error in percent, lambda (VOUT - VGS)
proc mirrorhand::clm {gds id vgs} {
    variable vout
    if {$id <= 0} {
        error "mirror_check: drain current $id A is not positive"
    }
    if {$gds <= 0} {
        error "mirror_check: output conductance $gds S is not positive"
    }
    return [expr {100.0 * $gds / $id * ($vout - $vgs)}]
}

proc mirrorhand::agree {hand bench} {
    variable tolerance
    return [handsim::agree mirror_check "ratio error" % $hand $bench $tolerance]
}

# Hand and bench ratio error at one corner, as a dict
proc mirrorhand::run {dir {corner tt} {temp 27} {bench_text ""}} {
    variable cell
    lassign [handsim::outputs mirror_check $cell mirror_ratio [op_deck $corner $temp] \
        $corner $temp $dir $bench_text] op bench
    set gds [handsim::figure mirror_check $op gds_out]
    set id  [handsim::figure mirror_check $op id_out]
    set vgs [handsim::figure mirror_check $op vgs]
    set hand [clm $gds $id $vgs]
    set measured [handsim::figure mirror_check $bench ratio_signed]
    return [dict create hand $hand bench $measured vgs $vgs lambda [expr {$gds / $id}] \
        error [agree $hand $measured]]
}

handsim::main [info script] {
    set result [mirrorhand::run [file join $handsim::root build hand mirror]]
    format "hand %.3f %%, bench %.3f %%, lambda %.4f /V, VGS %.4f V, error %+.1f %%" \
        [dict get $result hand] [dict get $result bench] [dict get $result lambda] \
        [dict get $result vgs] [expr {100 * [dict get $result error]}]
}

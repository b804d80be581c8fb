# ============================================================================
# relations.tcl : sizing relations of the sampler
# ============================================================================

# Extreme of a dict key -> value, as {key value}; the first of equals wins
proc hand::extreme {values sense} {
    if {$sense ni {max min}} {
        error "hand: extreme takes max or min, not '$sense'"
    }
    if {![dict size $values]} {
        error "hand: no values to pick the $sense from"
    }
    set best {}
    dict for {key value} $values {
        if {$best eq "" || ($sense eq "max" && $value > [lindex $best 1]) ||
            ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}

# MiM plate of width and length um, in F
proc hand::mim_plate {width length mim} {
    return [expr {([dict get $mim area] * $width * $length + \
        [dict get $mim perimeter] * 2.0 * ($width + $length)) * 1e-15}]
}

# Square MiM unit of side um, in F
proc hand::mim_unit {side mim} {
    return [mim_plate $side $side $mim]
}

proc hand::mim_continuous {side mim} {
    return [expr {[dict get $mim ca] * pow($side + [dict get $mim dw], 2) * 1e-15}]
}

# Differential kT/C noise of the charge frozen on both held nodes, at the
# output and referred to the input by the hold gain C/(C + Cextra)
proc hand::noise_out {temp c extra} {
    return [expr {sqrt(2.0 * [kt $temp] / ($c + $extra))}]
}

proc hand::noise_in {temp c extra} {
    return [expr {sqrt(2.0 * [kt $temp] * ($c + $extra)) / $c}]
}

proc hand::channel_charge {weff leff cox vgs vth} {
    return [expr {$weff * $leff * $cox * max(0.0, $vgs - $vth)}]
}

# Bottom-plate switch opening: half the channel charge at the on-bias and
# the overlap over the whole gate swing land on the held node
proc hand::pedestal {charge cov swing c} {
    return [expr {(0.5 * $charge + $cov * $swing) / $c}]
}

# Pedestal change per volt of VTH: the channel charge moves with the
# intrinsic gate capacitance, and the overlap term does not depend on VTH
proc hand::pedestal_slope {cgate c} {
    return [expr {-0.5 * $cgate / $c}]
}

# Dummy with source and drain on the held node, gate rising by VDD
proc hand::trim_unit {charge cov vdd c} {
    return [expr {($charge + 2.0 * $cov * $vdd) / $c}]
}

proc hand::bootstrap_vgs {cboot cpar cfix vdd vin} {
    return [expr {($cboot * $vdd - $cfix * $vin) / ($cboot + $cpar)}]
}

# Triode Ron at another VGS, from the bench-bias Ron of ron_check; shifted
# is the VTH at the new bias when the body is moved
proc hand::ron_at {ron vth vgs {shifted ""}} {
    if {$shifted eq ""} {
        set shifted $vth
    }
    if {$vgs <= $shifted} {
        error [format "hand: VGS %.3f V does not exceed VTH %.3f V" $vgs $shifted]
    }
    return [expr {$ron * ($ronhand::vgs - $vth) / ($vgs - $shifted)}]
}

# Ron of the main switch at the bench bias, from one corner's figures
proc hand::main_ron {op fingers} {
    return [expr {[ronhand::triode [dict get $op main_vth] [dict get $op fit_vth] \
        [expr {[dict get $op fit_id] * $fingers}]]}]
}

# Channel charge at the on-bias from an operating point: the drain and
# source charges of the kit's capacitance model, whose threshold lies well
# below the current threshold VTH, so WLCox(VGS - VTH) reads about half
proc hand::op_charge {op prefix} {
    set charge [expr {-([dict get $op ${prefix}_qd] + [dict get $op ${prefix}_qs])}]
    if {$charge < 0} {
        error [format "hand: channel charge of %s is negative (%.3g C)" $prefix $charge]
    }
    return $charge
}

# Channel charge of one main switch finger, source at VCM, at another VGS:
# linear through the operating points at the two VGS of ron_check, both in
# strong inversion
proc hand::charge_at {op vgs} {
    return [expr {[op_charge $op fit] + [charge_slope $op] * ($vgs - $ronhand::vgs_fit)}]
}

# Channel charge per volt of VGS of that finger
proc hand::charge_slope {op} {
    return [expr {([op_charge $op main] - [op_charge $op fit]) / ($ronhand::vgs - $ronhand::vgs_fit)}]
}

# Gate drive of the switches to VCM: Cb charged to VDD joins the gate
# node, which starts at VSS, while its bottom plate rises to VCM. The gate
# node Cg holds the gates of load switch fingers of Cgg each and the
# allowance, so VGS is bootstrap_vgs with Cfix = Cpar = Cg and Vin = VCM.
proc hand::vcm_drive {cb cgg load vdd vcm} {
    variable vcm_fixed
    set cg [expr {$load * $cgg + $vcm_fixed}]
    return [dict create cb $cb cg $cg load $load vgs [bootstrap_vgs $cb $cg $cg $vdd $vcm]]
}

# Ron of a switch to VCM at its bootstrapped VGS: the main switch finger's
# triode Ron at the bench bias (source at 0.9 V, body at source), scaled by
# overdrive, and by the VTH shifted when the body is moved
proc hand::vcm_ron {op fingers vgs {shifted ""}} {
    return [ron_at [main_ron $op $fingers] [dict get $op main_vth] $vgs $shifted]
}

# Trim dummy figures of one width from one corner's figures
proc hand::trim_device {op width} {
    set index [lsearch -exact [trim_widths] [format %.3f $width]]
    if {$index < 0} {
        error "hand: trim width $width is not on the simulated grid"
    }
    set result [dict create]
    foreach quantity {vth cgso capbd capbs weff leff qd qs} {
        dict set result $quantity [dict get $op trim${index}_$quantity]
    }
    dict set result charge [op_charge $op trim${index}]
    return $result
}

# Body-effect coefficient from VTH at VSB = 0, VCM/2 and VCM; 2 phiF is
# found by bisection on the ratio of the two shifts
proc hand::body_effect {vth0 vth_half vth_full vsb} {
    set shift_half [expr {$vth_half - $vth0}]
    set shift_full [expr {$vth_full - $vth0}]
    if {$shift_half <= 0 || $shift_full <= $shift_half} {
        error "hand: VTH does not rise with VSB ($vth0, $vth_half, $vth_full V)"
    }
    set ratio [expr {$shift_full / $shift_half}]
    set low 0.05
    set high 5.0
    set shape {apply {{phi vsb} {
        expr {(sqrt($phi + $vsb) - sqrt($phi)) / (sqrt($phi + $vsb / 2.0) - sqrt($phi))}}}}
    if {$ratio < [{*}$shape $low $vsb] || $ratio > [{*}$shape $high $vsb]} {
        error [format "hand: VTH shifts %.4f and %.4f V fit no body effect" \
            $shift_half $shift_full]
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$shape $middle $vsb] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phi [expr {0.5 * ($low + $high)}]
    set gamma [expr {$shift_full / (sqrt($phi + $vsb) - sqrt($phi))}]
    return [dict create gamma $gamma phi $phi]
}

# Discharge node at the end of a track phase of length t. The protection
# device lifts it from VSS with its gate at VDD; past threshold it runs in
# subthreshold, I = Ib exp(-(P - Pb)/(n Vt)), into the node capacitance Cp,
# so P = Pb + n Vt ln(1 + Ib t / (Cp n Vt)) once it passes the level Pb of
# the probe. n Vt comes from the currents at the two probe levels.
proc hand::discharge_level {level_a level_b current_a current_b cp t} {
    if {$current_a <= $current_b || $current_b <= 0} {
        error [format "hand: protection probe currents %.3g A at %.2f V and %.3g A at %.2f V\
            do not fall with the source level" $current_a $level_a $current_b $level_b]
    }
    set slope [expr {($level_b - $level_a) / log($current_a / $current_b)}]
    return [expr {$level_b + $slope * log(1.0 + $current_b * $t / ($cp * $slope))}]
}

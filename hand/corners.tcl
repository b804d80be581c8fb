# ============================================================================
# corners.tcl : figures of the sized sampler at each corner
# ============================================================================

proc hand::corner_figures {arguments sizing} {
    variable units_per_side
    dict with arguments {}
    dict with sizing {}
    set rows [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set op [dict get $ops [list [dict get $corner process] [dict get $corner temp]]]
        set kelvin [expr {[dict get $corner temp] + $hand::kelvin}]
        set c [expr {$units_per_side * [mim_unit $side [dict get $mims [cap_corner $corner]]]}]
        set extra [dict get [held_extra $side $plate $op $bottom_fingers $trim_width] total]
        set ron [main_ron $op $fingers]
        set charge [expr {$bottom_fingers * [charge_at $op $vgs_bottom]}]
        set path [track_path $bits $fs $c $extra $op $fingers $bottom_fingers \
            $reset_fingers $vgs_boot $vgs_bottom $vgs_reset]
        dict set rows $name [dict create \
            kelvin   $kelvin \
            c        $c \
            extra    $extra \
            out      [noise_out $kelvin $c $extra] \
            in       [noise_in $kelvin $c $extra] \
            ron      $ron \
            ron_boot [ron_at $ron [dict get $op main_vth] $vgs_boot] \
            bottom   [dict get $path bottom] \
            vss      [vcm_ron $op $bottom_fingers $vgs_bottom [dict get $op vss_vth]] \
            reset    [dict get $path reset] \
            total    [dict get $path total] \
            bound    [dict get $path bound] \
            residue  [dict get $path residue] \
            main_vth [dict get $op main_vth] \
            iso_vth  [dict get $op iso_vth] \
            vss_vth  [dict get $op vss_vth] \
            charge   $charge \
            pedestal [pedestal $charge [expr {$bottom_fingers * [dict get $op iso_cgso]}] \
                [expr {$vcm + $vgs_bottom}] [expr {$c + $extra}]] \
            unit     [dict get $units $name]]
    }
    return $rows
}

# Differential pedestal spread at code zero from the kit's mismatch
# coefficients, with the switch's fingers drawn independently or as one
proc hand::pedestal_spread {sizing op c extra} {
    variable bottom_width
    variable bottom_length
    variable units_per_side
    dict with sizing {}
    set coefficients [mismatch]
    set finger [expr {[dict get $coefficients vth] * \
        [mismatch_geometry $bottom_width $bottom_length] / sqrt($bottom_width * $bottom_length)}]
    set cgate [expr {$bottom_fingers * [charge_slope $op]}]
    set slope [pedestal_slope $cgate [expr {$c + $extra}]]
    set level [pedestal [expr {$bottom_fingers * [charge_at $op $vgs_bottom]}] \
        [expr {$bottom_fingers * [dict get $op iso_cgso]}] [expr {$vcm + $vgs_bottom}] \
        [expr {$c + $extra}]]
    set cap_sigma [expr {[dict get $coefficients cmim] / ($side + [dict get $mims typical dw])}]
    set from_cap [expr {sqrt(2.0) * $level * $c / ($c + $extra) * $cap_sigma}]
    set independent [expr {sqrt(2.0) * abs($slope) * $finger / sqrt($bottom_fingers)}]
    set together    [expr {sqrt(2.0) * abs($slope) * $finger}]
    return [dict create finger $finger slope $slope cap_sigma $cap_sigma \
        independent [expr {hypot($independent, $from_cap / sqrt($units_per_side))}] \
        together [expr {hypot($together, $from_cap)}]]
}

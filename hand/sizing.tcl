# ============================================================================
# sizing.tcl : sizing of the hold capacitor and switches
# ============================================================================

# Capacitance on the held node beside the hold capacitor, for one side
proc hand::held_extra {side plate op bottom_fingers trim_width} {
    variable load
    variable trim_units
    set cplate [held_plate $side $plate]
    set routing [held_routing]
    set cbottom [expr {$bottom_fingers * ([dict get $op iso_cgso] + [dict get $op iso_capbd])}]
    set dummy [trim_device $op $trim_width]
    set ctrim [expr {$trim_units * (2.0 * [dict get $dummy cgso] + \
        [dict get $dummy capbd] + [dict get $dummy capbs])}]
    return [dict create total [expr {$load + $routing + $cplate + $cbottom + $ctrim}] \
        load $load routing $routing plate $cplate bottom $cbottom trim $ctrim]
}

# Bottom plates of one side to substrate (F). The plate of a unit is its
# metal 3 with the MiM enclosure and the stub across its channel of three
# tracks.
proc hand::held_plate {side plate} {
    variable units_per_side
    variable plate_stub
    variable plate_track
    set drawn [expr {$side + 2.0 * [kit::rule capm_m3_encl]}]
    set reach [expr {[kit::rule m3_wide_space] + 3.0 * $plate_track + 2.0 * [kit::rule m3_space]}]
    set area  [expr {$drawn * $drawn + $plate_stub * $reach}]
    set edge  [expr {4.0 * $drawn + 2.0 * $reach}]
    return [expr {$units_per_side * ([dict get $plate area] * $area + \
        [dict get $plate perimeter] * $edge) * 1e-15}]
}

# Wiring of the held node (F): each drawn wire's metal to substrate over
# its area and both edges
proc hand::held_routing {} {
    variable held_wires
    variable routing_cache
    if {![info exists routing_cache]} {
        if {![llength $held_wires] || [llength $held_wires] % 3} {
            error "hand: held wires must be metal, width and length triples (got '$held_wires')"
        }
        set total 0.0
        foreach {number width length} $held_wires {
            if {![string is double -strict $width] || ![string is double -strict $length] ||
                    $width <= 0 || $length <= 0} {
                error "hand: held wire of metal $number has width '$width' and length '$length'"
            }
            set terms [metal $number]
            set total [expr {$total + $length * ([dict get $terms area] * $width + \
                2.0 * [dict get $terms perimeter])}]
        }
        set routing_cache [expr {$total * 1e-15}]
    }
    return $routing_cache
}

# Drawn held node wires in words
proc hand::held_wire_lengths {} {
    variable held_wires
    set words {}
    foreach {number width length} $held_wires {
        lappend words [format "%.1f um of %.1f um metal %d" $length $width $number]
    }
    return [join $words ", "]
}

# Smallest unit side on the step grid whose input-referred noise meets the
# target at the cap-low corner
proc hand::choose_side {temp target mim extra_of} {
    variable units_per_side
    variable side_step
    if {$units_per_side % 2} {
        error "hand: $units_per_side units a side cannot be point-symmetric"
    }
    for {set i 1} {$i <= 20000} {incr i} {
        set side [expr {$i * $side_step}]
        set c [expr {$units_per_side * [mim_unit $side $mim]}]
        set extra [{*}$extra_of $side]
        if {[noise_in $temp $c $extra] <= $target} {
            return $side
        }
    }
    error "hand: no unit side up to [expr {20000 * $side_step}] um meets [expr {$target * 1e6}] uV"
}

# Trim unit of the dummy width at every corner: inside the window, and at
# least tt_min at the typical corner. Returns the corners of the smallest
# and largest unit.
proc hand::check_trim {units low high tt_min tt_corner} {
    if {![dict exists $units $tt_corner]} {
        error "hand: no trim unit at $tt_corner"
    }
    dict for {corner unit} $units {
        if {$unit < $low || $unit > $high} {
            error [format "hand: trim unit %.3f mV at %s lies outside %.3g to %.3g mV" \
                [expr {$unit * 1e3}] $corner [expr {$low * 1e3}] [expr {$high * 1e3}]]
        }
    }
    if {[dict get $units $tt_corner] < $tt_min} {
        error [format "hand: trim unit %.3f mV at %s is below %.3g mV" \
            [expr {[dict get $units $tt_corner] * 1e3}] $tt_corner [expr {$tt_min * 1e3}]]
    }
    return [list [extreme $units min] [extreme $units max]]
}

# Dummy width of the schematic, which the pedestal bench sized. The eight
# dummies must share it, with 1, 2, 4 and 8 units.
proc hand::schematic_trim {} {
    variable sampler_cell
    set width ""
    foreach side {P N} {
        foreach bit {0 1 2 3} {
            set device [handsim::device hand $sampler_cell XD$side$bit]
            if {$width eq ""} {
                set width [dict get $device w]
            }
            if {[dict get $device w] != $width || [dict get $device m] != (1 << $bit)} {
                error "hand: dummy XD$side$bit of $sampler_cell is W = [dict get $device w] um\
                    with m = [dict get $device m], not W = $width um with m = [expr {1 << $bit}]"
            }
        }
    }
    if {[format %.3f $width] ni [trim_widths]} {
        error "hand: dummy width $width um of $sampler_cell is not on the simulated grid"
    }
    return [format %.3f $width]
}

# Fingers of the switches to VCM as the schematic draws them, or as the
# given text of it, as a dict bottom, reset -> fingers a side. Both sides
# must match, each finger of the bottom-plate finger's W and L.
proc hand::drawn_switches {{text ""}} {
    variable root
    variable sampler_cell
    variable bottom_width
    variable bottom_length
    if {$text eq ""} {
        set text [read_text [file join $root cells $sampler_cell.spice]]
    }
    set result [dict create]
    foreach {name instances} {bottom {XMBP XMBN} reset {XMRP XMRN}} {
        set fingers ""
        foreach instance $instances {
            set device [handsim::device_of hand $text $sampler_cell $instance]
            if {[dict get $device w] != $bottom_width || [dict get $device l] != $bottom_length} {
                error "hand: $instance of $sampler_cell is W = [dict get $device w] um,\
                    L = [dict get $device l] um, not W = $bottom_width um, L = $bottom_length um"
            }
            set count [dict get $device m]
            if {![string is integer -strict $count] || $count < 1} {
                error "hand: $instance of $sampler_cell has m = $count, not a whole number of fingers"
            }
            if {$fingers ne "" && $count != $fingers} {
                error "hand: [lindex $instances 0] and $instance of $sampler_cell have\
                    $fingers and $count fingers"
            }
            set fingers $count
        }
        dict set result $name $fingers
    }
    return $result
}

# Bootstrap capacitor of the VCM gate drive as its schematic draws it (F)
proc hand::vcm_boot_cap {mim} {
    variable vcm_cell
    set device [handsim::device hand $vcm_cell XCB]
    return [expr {[dict get $device m] * [mim_plate [dict get $device w] [dict get $device l] $mim]}]
}

proc hand::cap_corner {corner} {
    if {![dict exists $corner cap]} {
        return typical
    }
    set cap [dict get $corner cap]
    if {$cap ni {low high}} {
        error "hand: corner [dict get $corner name] has cap '$cap'"
    }
    return $cap
}

proc hand::size {arguments dir} {
    variable root
    variable spec_bits
    variable spec_vfs
    variable units_per_side
    variable settle_margin
    variable main_width
    variable main_length
    variable bottom_width
    variable bottom_length
    variable main_fingers
    variable ron_allowance
    variable trim_units
    variable trim_tt_min
    variable trim_range
    variable boot_fixed
    variable boot_step
    variable boot_fraction
    variable crossings

    dict with arguments {}
    set vcm [expr {$vdd / 2.0}]
    set vin_low  [expr {$vcm - $vfs / 4.0}]
    set vin_high [expr {$vcm + $vfs / 4.0}]

    # Rows of the specification, scaled from its resolution and swing
    set full [read_limits [file join $root signoff sampler_full.limits.toml]]
    set primitives [read_limits [file join $root signoff primitives.limits.toml]]
    set scale [expr {($vfs / $spec_vfs) * pow(2, $spec_bits - $bits)}]
    set noise_row [expr {[spec_max $full noise] * 1e-6}]
    set target [expr {$noise_row * $scale}]
    set ron_main_limit [spec_max $primitives switch_ron_max]
    set ron_sampler_limit [spec_max $full ron_max]
    set trim_high [expr {2.0 * [spec_max $full residue_span] * 1e-3 * $scale}]
    set trim_low [expr {$trim_range * $scale / $trim_units}]
    set trim_tt [expr {$trim_tt_min * $scale}]

    # Kit figures
    set corners [dict get $full corners]
    set pairs {}
    foreach corner $corners {
        lappend pairs [list [dict get $corner process] [dict get $corner temp]]
    }
    foreach needed {{tt 27} {ss 125}} {
        if {$needed ni $pairs} {
            error "hand: the corners hold no [join $needed _] corner"
        }
    }
    set ops [operating_points $pairs $vdd $dir]
    set cox [oxide]
    set plate [metal3]
    set mims [dict create]
    foreach cap {typical low high} {
        dict set mims $cap [mim $cap]
    }
    set ss [dict get $ops {ss 125}]
    set cgg_max [lindex [extreme [dict map {key op} $ops {dict get $op main_cgg}] max] 1]

    # Switches to VCM as drawn, each side's pair on one bootstrapped gate
    if {$main_width != $bottom_width || $main_length != $bottom_length} {
        error "hand: the switches to VCM are scaled from the main switch finger,\
            which must share their W = $bottom_width um and L = $bottom_length um"
    }
    set drawn [drawn_switches]
    set bottom_fingers [dict get $drawn bottom]
    set reset_fingers [dict get $drawn reset]
    set cb_vcm [vcm_boot_cap [dict get $mims typical]]
    set drives [dict create]
    foreach name {bottom reset} {
        dict set drives $name [vcm_drive $cb_vcm $cgg_max [expr {2 * [dict get $drawn $name]}] \
            $vdd $vcm]
    }
    set vgs_bottom [dict get $drives bottom vgs]
    set vgs_reset [dict get $drives reset vgs]

    # Hold capacitor
    set trim_width [schematic_trim]
    set side [choose_side $temp $target [dict get $mims low] \
        [list apply {{plate ss fingers width side} {
            dict get [hand::held_extra $side $plate $ss $fingers $width] total}} \
            $plate $ss $bottom_fingers $trim_width]]
    set c_nominal [expr {$units_per_side * [mim_unit $side [dict get $mims typical]]}]
    set bounds [dict create]
    set caps [dict create]
    foreach corner $corners {
        set c [expr {$units_per_side * [mim_unit $side [dict get $mims [cap_corner $corner]]]}]
        dict set caps [dict get $corner name] $c
        dict set bounds [dict get $corner name] [ron_bound $bits $fs $c]
    }

    # The main switch's fingers and its bootstrap capacitor depend on each
    # other, so their sizing is repeated
    set vgs_boot [expr {$boot_fraction * $vdd}]
    for {set pass 0} {$pass < 3} {incr pass} {

        # Main switch: the Ron row with the hand allowance, and half the
        # settling budget at the bootstrapped VGS
        set needed_fingers 1
        foreach corner $corners {
            set name [dict get $corner name]
            set op [dict get $ops [list [dict get $corner process] [dict get $corner temp]]]
            set ron [main_ron $op $main_fingers]
            set boot [ron_at $ron [dict get $op main_vth] $vgs_boot]
            set share [expr {[dict get $bounds $name] / (2.0 * $settle_margin)}]
            set needed_fingers [expr {max($needed_fingers,
                int(ceil($main_fingers * $ron_allowance * $ron / $ron_main_limit)),
                int(ceil($main_fingers * $boot / $share)))}]
        }
        set fingers [expr {max($main_fingers, $needed_fingers)}]

        # Bootstrap capacitor: VGS at the top of the input range
        set cpar [expr {$fingers * $cgg_max + $boot_fixed}]
        set cboot $boot_step
        while {[bootstrap_vgs $cboot $cpar $boot_fixed $vdd $vin_high] < $boot_fraction * $vdd} {
            set cboot [expr {$cboot + $boot_step}]
        }
        set vgs_boot [bootstrap_vgs $cboot $cpar $boot_fixed $vdd $vin_high]
    }

    # Bottom-plate fingers the rest of the settling budget needs
    set bottom_needed 1
    foreach corner $corners {
        set name [dict get $corner name]
        set op [dict get $ops [list [dict get $corner process] [dict get $corner temp]]]
        set rmain [ron_at [main_ron $op $fingers] [dict get $op main_vth] $vgs_boot]
        set budget [expr {[dict get $bounds $name] / $settle_margin - $rmain}]
        set bottom_needed [expr {max($bottom_needed,
            [fingers_for [vcm_ron $op 1 $vgs_bottom] $budget])}]
    }

    # Trim unit of the dummy width over the corners
    set units [dict create]
    foreach corner $corners {
        set op [dict get $ops [list [dict get $corner process] [dict get $corner temp]]]
        set c [dict get $caps [dict get $corner name]]
        set extra [dict get [held_extra $side $plate $op $bottom_fingers $trim_width] total]
        set dummy [trim_device $op $trim_width]
        dict set units [dict get $corner name] \
            [trim_unit [dict get $dummy charge] [dict get $dummy cgso] $vdd [expr {$c + $extra}]]
    }
    check_trim $units $trim_low $trim_high $trim_tt tt_27

    # Reset fingers that settle the top plate to VCM within the hold phase
    set reset_needed 1
    foreach corner $corners {
        set name [dict get $corner name]
        set op [dict get $ops [list [dict get $corner process] [dict get $corner temp]]]
        set extra [dict get [held_extra $side $plate $op $bottom_fingers $trim_width] total]
        set bound [reset_bound $bits $fs \
            [top_node [dict get $caps $name] $extra $op $fingers $reset_fingers]]
        set reset_needed [expr {max($reset_needed,
            [fingers_for [vcm_ron $op 1 $vgs_reset] [expr {$bound / $settle_margin}]])}]
    }

    # Track path and VCM switches at the crossings, VCM held at its nominal
    set crossing_figures [dict create]
    dict for {name crossing} $crossings {
        set pair [list [dict get $crossing process] [dict get $crossing temp]]
        set supply [dict get $crossing vdd]
        set op [dict get [operating_points [list $pair] $supply \
            [file join $dir crossing_$name] $vcm] $pair]
        set c [expr {$units_per_side * [mim_unit $side [dict get $mims typical]]}]
        set vgs [bootstrap_vgs $cboot $cpar $boot_fixed $supply $vin_high]
        set gates [dict map {switch drive} $drives {
            dict get [vcm_drive $cb_vcm $cgg_max [dict get $drive load] $supply $vcm] vgs}]
        set extra [dict get [held_extra $side $plate $op $bottom_fingers $trim_width] total]
        set path [track_path $bits $fs $c $extra $op $fingers $bottom_fingers $reset_fingers \
            $vgs [dict get $gates bottom] [dict get $gates reset]]
        dict set path vdd $supply
        dict set path vgs_bottom [dict get $gates bottom]
        dict set path vgs_reset [dict get $gates reset]
        dict set path plain [expr {1.0 / ($bottom_fingers * [dict get $op iso_gds])}]
        dict set crossing_figures $name $path
    }

    return [dict create vdd $vdd vcm $vcm vin_low $vin_low vin_high $vin_high \
        plate $plate side $side c_nominal $c_nominal fingers $fingers \
        needed_fingers $needed_fingers cboot $cboot cpar $cpar vgs_boot $vgs_boot \
        cgg_max $cgg_max cb_vcm $cb_vcm drives $drives vgs_bottom $vgs_bottom \
        vgs_reset $vgs_reset bottom_needed $bottom_needed reset_needed $reset_needed \
        bottom_fingers $bottom_fingers trim_width $trim_width ops $ops cox $cox \
        mims $mims corners $corners target $target noise_row $noise_row \
        ron_main_limit $ron_main_limit ron_sampler_limit $ron_sampler_limit \
        trim_low $trim_low trim_high $trim_high trim_tt $trim_tt \
        units $units bounds $bounds reset_fingers $reset_fingers \
        crossings $crossing_figures]
}

# Fewest fingers of one finger's Ron that meet a Ron budget
proc hand::fingers_for {finger budget} {
    if {$budget <= 0} {
        error [format "hand: no Ron budget is left for the switch (%.4g ohm)" $budget]
    }
    return [expr {int(ceil($finger / $budget))}]
}

# Capacitance of the top plate in hold: the hold capacitor in series with
# the held node, the drains of the main and reset switches, and routing
proc hand::top_node {c extra op fingers reset_fingers} {
    variable top_routing
    return [expr {$c * $extra / ($c + $extra) + $top_routing + \
        ($fingers + $reset_fingers) * [dict get $op iso_capbd]}]
}

# Largest reset Ron that settles the top plate to half an LSB in the hold
# phase left after the hold delay
proc hand::reset_bound {bits fs ctop} {
    variable hold_allowance
    return [expr {(0.5 / $fs - $hold_allowance) / ($bits * log(2.0) * $ctop)}]
}

# Resistances of the track path and the VCM switches at one bias, each
# switch at its bootstrapped VGS, the bound of the notes, and the residue of
# a quarter full-scale step left at the end of the track phase, in LSB
proc hand::track_path {bits fs c extra op fingers bottom_fingers reset_fingers vgs \
        vgs_bottom vgs_reset} {
    variable track_allowance
    set main   [ron_at [main_ron $op $fingers] [dict get $op main_vth] $vgs]
    set bottom [vcm_ron $op $bottom_fingers $vgs_bottom]
    set reset  [vcm_ron $op $reset_fingers $vgs_reset]
    set total  [expr {$main + $bottom}]
    set bound  [ron_bound $bits $fs $c]
    set tau    [expr {$total * $c}]
    set residue [expr {pow(2, $bits - 2) * exp(-(0.5 / $fs - $track_allowance) / $tau)}]
    set ctop   [top_node $c $extra $op $fingers $reset_fingers]
    return [dict create main $main bottom $bottom reset $reset total $total bound $bound \
        residue $residue reset_bound [reset_bound $bits $fs $ctop] vth [dict get $op iso_vth]]
}

# Least ratio of bound to resistance over a dict name -> track path
# figures, as {name ratio}; a path at or past its bound fails
proc hand::track_margin {paths} {
    set margins [dict map {name path} $paths {expr {[dict get $path bound] / [dict get $path total]}}]
    set least [extreme $margins min]
    if {[lindex $least 1] <= 1.0} {
        set path [dict get $paths [lindex $least 0]]
        error [format "hand: the track path at %s is %.0f ohm, past its bound of %.0f ohm" \
            [lindex $least 0] [dict get $path total] [dict get $path bound]]
    }
    return $least
}

# ============================================================================
# switch.tcl : finger-parameterised NMOS switch
# ============================================================================

namespace eval prim {}

# Argument checks shared by the primitives
proc prim::number {proc name value} {
    if {![string is double -strict $value]} {
        error "$proc: $name '$value' is not a number"
    }
    return $value
}

proc prim::whole {proc name value} {
    if {![string is integer -strict $value]} {
        error "$proc: $name '$value' is not a whole number"
    }
    return $value
}

proc prim::options {proc defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$proc: arguments must be name value pairs"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} {
            error "$proc: unknown parameter '$name' (known: [dict keys $defaults])"
        }
        dict set result $name $value
    }
    return $result
}

# Switch geometry
#   the diffusion runs along x with the gates as vertical poly fingers;
#   source columns rise to a source bus above, drain columns fall to a
#   drain bus below, and the gates meet in a contacted poly bar under it.
proc prim::switch {args} {
    set p [options switch {width 1.0 length 0.15 fingers 1 body ptap bus 0.5} $args]
    set W  [number switch width   [dict get $p width]]
    set L  [number switch length  [dict get $p length]]
    set nf [whole  switch fingers [dict get $p fingers]]
    set busw [number switch bus   [dict get $p bus]]
    set body [dict get $p body]

    if {$nf < 1} { error "switch: fingers must be at least 1 (got $nf)" }
    if {$W < [kit::rule gate_width_min]} {
        error "switch: width $W is below the kit minimum [kit::rule gate_width_min]"
    }
    if {$L < [kit::rule gate_length_min]} {
        error "switch: length $L is below the kit minimum [kit::rule gate_length_min]"
    }
    if {$busw < [kit::rule m1_width]} {
        error "switch: bus $busw is below the metal 1 minimum [kit::rule m1_width]"
    }
    if {$body ni {ptap isolated}} {
        error "switch: unknown body '$body' (ptap or isolated)"
    }
    foreach value [list $W $L $busw] name {width length bus} {
        if {abs([paint::snap $value] - $value) > 1e-9} {
            error "switch: $name $value is off the [kit::rule grid] um grid"
        }
    }

    # Rule values
    set lic    [kit::rule licon_size]
    set lgs    [kit::rule licon_gate_space]
    set lend   [kit::rule licon_diff_encl_end]
    set li_end [kit::rule li_licon_encl_end]
    set m1enc  [kit::rule m1_mcon_encl]
    set m1end  [kit::rule m1_mcon_encl_end]
    set pc_enc [kit::rule licon_poly_encl_end]
    set endcap [kit::rule poly_endcap]
    set gap    0.3

    # Source and drain regions and gate positions
    set sd_inner [expr {2 * $lgs + $lic}]
    set sd_outer [expr {$lend + $lic + $lgs}]
    set pitch    [expr {$L + $sd_inner}]
    set xtot     [expr {2 * $sd_outer + $nf * $L + ($nf - 1) * $sd_inner}]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$sd_outer + $i * $pitch}]
    }
    set cuts [list $lend]
    foreach g $gates {
        lappend cuts [expr {$g + $L + $lgs}]
    }
    lset cuts end [expr {$xtot - $lend - $lic}]

    # Vertical stack
    set src_bot  [expr {$W + $gap}]
    set src_top  [expr {$src_bot + $busw}]
    set drn_top  [expr {-$gap}]
    set drn_bot  [expr {$drn_top - $busw}]
    set bar_h    [expr {$lic + 2 * $pc_enc}]
    set bar_top  [expr {$drn_bot - $gap}]
    set bar_bot  [expr {$bar_top - $bar_h}]

    # Diffusion and gates
    paint::rect ndiff 0 0 $xtot $W
    set bar_x1 [expr {[lindex $gates 0] - 0.1}]
    set bar_x2 [expr {[lindex $gates end] + $L + 0.1}]
    paint::rect poly $bar_x1 $bar_bot $bar_x2 $bar_top
    foreach g $gates {
        paint::rect poly $g $bar_bot [expr {$g + $L}] [expr {$W + $endcap}]
    }

    # Source and drain columns
    set src_x1 {}; set src_x2 {}; set drn_x1 {}; set drn_x2 {}
    set k 0
    foreach cx $cuts {
        set cx2 [expr {$cx + $lic}]
        set mx1 [expr {$cx - $m1enc}]
        set mx2 [expr {$cx2 + $m1enc}]
        paint::rect li $cx [expr {$lend - $li_end}] $cx2 [expr {$W - $lend + $li_end}]
        if {$k % 2 == 0} {
            paint::rect m1 $mx1 [expr {$lend - $m1end}] $mx2 $src_top
            if {$src_x1 eq ""} { set src_x1 $mx1 }
            set src_x2 $mx2
        } else {
            paint::rect m1 $mx1 $drn_bot $mx2 [expr {$W - $lend + $m1end}]
            if {$drn_x1 eq ""} { set drn_x1 $mx1 }
            set drn_x2 $mx2
        }
        paint::rect ndc $cx $lend $cx2 [expr {$W - $lend}]
        paint::rect mcon $cx $lend $cx2 [expr {$W - $lend}]
        incr k
    }

    # Body tie beside the first source column
    set tap_w [expr {$lic + 2 * [kit::rule licon_diff_encl]}]
    set tap_x2 [expr {-[kit::rule diff_space]}]
    set tap_x1 [expr {$tap_x2 - $tap_w}]
    set tap_m1 [tap::strip ptap $tap_x1 0 $tap_x2 $W]
    if {$body eq "isolated"} {
        # Body tied to the source through the source bus
        set src_x1 [lindex $tap_m1 0]
        paint::rect m1 {*}[lrange $tap_m1 0 2] $src_top
    }

    # Buses and the gate strap
    paint::rect m1 $src_x1 $src_bot $src_x2 $src_top
    paint::rect m1 $drn_x1 $drn_bot $drn_x2 $drn_top
    set pcx1 [expr {$bar_x1 + $pc_enc}]
    set pcx2 [expr {$bar_x2 - $pc_enc}]
    set pcy1 [expr {$bar_bot + $pc_enc}]
    set pcy2 [expr {$pcy1 + $lic}]
    paint::rect li [expr {$pcx1 - $li_end}] $pcy1 [expr {$pcx2 + $li_end}] $pcy2
    set strap [paint::grow_to_area [list [expr {$pcx1 - $m1end}] [expr {$pcy1 - $m1enc}] \
                   [expr {$pcx2 + $m1end}] [expr {$pcy2 + $m1enc}]] [kit::rule m1_area]]
    paint::rect m1 {*}$strap
    paint::rect pc $pcx1 $pcy1 $pcx2 $pcy2
    paint::rect mcon $pcx1 $pcy1 $pcx2 $pcy2

    # Ports
    paint::port S m1 $src_x1 $src_bot $src_x2 $src_top
    paint::port D m1 $drn_x1 $drn_bot $drn_x2 $drn_top
    paint::port G m1 {*}$strap

    if {$body eq "ptap"} {
        paint::port B m1 {*}$tap_m1
        return
    }

    # Isolated p-well: deep n-well under an n-well ring with an n-tap loop
    set margin 0.4
    set hx1 [expr {$tap_x1 - $margin}]
    set hx2 [expr {$xtot + $margin}]
    set hy1 [expr {$bar_bot - $margin}]
    set hy2 [expr {max($W + $endcap, $src_top) + $margin}]
    set ring [expr {[kit::rule dnwell_hole_encl] + [kit::rule dnwell_nwell_encl] + 0.02}]
    set dn [kit::rule dnwell_hole_encl]
    paint::rect dnwell [expr {$hx1 - $dn}] [expr {$hy1 - $dn}] [expr {$hx2 + $dn}] [expr {$hy2 + $dn}]
    paint::rect pwell $hx1 $hy1 $hx2 $hy2
    set nx1 [expr {$hx1 - $ring}]; set nx2 [expr {$hx2 + $ring}]
    set ny1 [expr {$hy1 - $ring}]; set ny2 [expr {$hy2 + $ring}]
    paint::ring nwell $nx1 $ny1 $nx2 $ny2 $ring
    set tw [expr {$lic + 2 * [kit::rule licon_tap_encl_end]}]
    set inset [paint::snap [expr {($ring - $tw) / 2.0}]]
    set tx1 [expr {$nx1 + $inset}]; set tx2 [expr {$nx2 - $inset}]
    set ty1 [expr {$ny1 + $inset}]; set ty2 [expr {$ny2 - $inset}]
    tap::ring ntap $tx1 $ty1 $tx2 $ty2 $tw
    paint::port W m1 $tx1 $ty1 [expr {$tx1 + $tw}] $ty2
}

# ============================================================================
# mirror.tcl : interdigitated NMOS current mirror
# ============================================================================

namespace eval prim {}

# Order of the two-gate units, A for the reference and B for the output.
# The reference units are spread evenly and mirrored about the centre, and
# a half step rounds toward the centre so the order stays symmetric.
proc prim::mirror_order {reference output} {
    set n [expr {$reference + $output}]
    set order [lrepeat $n B]
    set den [expr {2 * $reference}]
    for {set i 0} {$i < $reference} {incr i} {
        # Slot (2i+1) n / 2r - 1/2 in whole numbers
        set num [expr {(2 * $i + 1) * $n - $reference}]
        if {2 * $num < ($n - 1) * $den} {
            set slot [expr {($num + $reference) / $den}]
        } else {
            set slot [expr {-(($reference - $num) / $den)}]
        }
        lset order $slot A
    }
    return $order
}

# Dummy gate at x, tied through a poly contact to the bus whose bottom
# edge is at y
proc prim::mirror_dummy {x L y} {
    set lic    [kit::rule licon_size]
    set side   [kit::rule licon_poly_encl]
    set end    [kit::rule licon_poly_encl_end]

    set pcx1 [paint::snap [expr {$x + ($L - $lic) / 2.0}]]
    set pcx2 [expr {$pcx1 + $lic}]
    set pcy1 [expr {$y + [kit::rule m1_mcon_encl_end]}]
    set pcy2 [expr {$pcy1 + $lic}]
    paint::rect poly $x [expr {-[kit::rule poly_endcap]}] [expr {$x + $L}] [expr {$pcy2 + $end}]
    paint::rect poly [expr {min($x, $pcx1 - $side)}] [expr {$pcy1 - $end}] \
        [expr {max($x + $L, $pcx2 + $side)}] [expr {$pcy2 + $end}]
    poly_contact $pcx1 $pcy1 $pcx2 $pcy2
}

# Mirror geometry
#   one diffusion strip of two-gate units, each unit a drain column between
#   two gates, with every source column shared and one dummy gate at each
#   end. Source columns rise to the VSS bus above, output drains fall to
#   the OUT bus below, and the reference drains fall in li under that bus
#   to the gate strap, which carries IN. A p-tap at each end of the strip
#   ties the body to a bus above the VSS bus.
proc prim::mirror {args} {
    set p [options mirror {width 1.0 length 1.0 ratio 1 fingers 2 bus 0.5} $args]
    lassign [device_size mirror $p] W L nf
    set ratio [whole mirror ratio [dict get $p ratio]]
    set busw  [bus_width mirror $p]
    if {$ratio < 1} { error "mirror: ratio must be at least 1 (got $ratio)" }
    if {$nf < 2 || $nf % 2} {
        error "mirror: fingers must be even and at least 2 (got $nf), each drain serves two gates"
    }
    on_grid mirror width $W length $L

    # Units, then gates with a dummy at each end
    set order [mirror_order [expr {$nf / 2}] [expr {$ratio * $nf / 2}]]
    set ng    [expr {2 * [llength $order] + 2}]
    set strip [finger_plan 0 $L $ng]
    set gates [dict get $strip gates]
    set xtot  [dict get $strip xtot]
    set reach [expr {$xtot / 2.0 + [kit::rule diff_space]}]
    if {$reach >= [kit::rule tap_distance_max]} {
        error [format "mirror: ratio %d with %d fingers gives a strip %.2f um long,\
            too long for taps at its ends (%.1f um from the middle, limit %.1f um)" \
            $ratio $nf $xtot $reach [kit::rule tap_distance_max]]
    }

    # Diffusion, gates and strap; VSS bus above, OUT below
    set stack [bus_stack $W $busw]
    lassign [dict get $stack upper] vss_bot vss_top
    lassign [dict get $stack lower] out_bot out_top
    set bar_bot [dict get $stack bar_bot]
    set inner   [lrange $gates 1 end-1]
    paint::rect ndiff 0 0 $xtot $W
    foreach g $inner {
        paint::rect poly $g $bar_bot [expr {$g + $L}] [expr {$W + [kit::rule poly_endcap]}]
    }
    set strap [gate_bar $inner $L $bar_bot]
    set li_y1 [expr {$bar_bot + [kit::rule licon_poly_encl_end]}]

    # Columns: odd and outer ones are sources, the rest unit drains
    set vss_x {}
    set out_x {}
    set k 0
    foreach cx [dict get $strip cuts] {
        if {$k % 2 || $k == 0 || $k == $ng} {
            lassign [column $cx $W [column_bottom] $vss_top] x1 - x2
            lappend vss_x $x1 $x2
        } elseif {[lindex $order [expr {$k / 2 - 1}]] eq "B"} {
            lassign [column $cx $W $out_bot [column_top $W]] x1 - x2
            lappend out_x $x1 $x2
        } else {
            contact $cx $W
            paint::rect li $cx $li_y1 [expr {$cx + [kit::rule licon_size]}] \
                [expr {[kit::rule licon_diff_encl_end] - [kit::rule li_licon_encl_end]}]
        }
        incr k
    }

    # Dummy gates on VSS
    foreach g [list [lindex $gates 0] [lindex $gates end]] {
        mirror_dummy $g $L $vss_bot
    }

    # Buses
    set vss [list [tcl::mathfunc::min {*}$vss_x] $vss_bot [tcl::mathfunc::max {*}$vss_x] $vss_top]
    set out [list [tcl::mathfunc::min {*}$out_x] $out_bot [tcl::mathfunc::max {*}$out_x] $out_top]
    paint::rect m1 {*}$vss
    paint::rect m1 {*}$out

    # Body taps at both ends, joined by a bus above the VSS bus
    set b_bot [expr {$vss_top + [dict get $stack gap]}]
    set b_top [expr {$b_bot + $busw}]
    set left  [dict get [body_tap $W] m1]
    set right [dict get [body_tap $W $xtot] m1]
    foreach box [list $left $right] {
        paint::rect m1 [lindex $box 0] [lindex $box 1] [lindex $box 2] $b_top
    }
    set body [list [lindex $left 0] $b_bot [lindex $right 2] $b_top]
    paint::rect m1 {*}$body

    # Ports
    paint::port IN  m1 {*}$strap
    paint::port OUT m1 {*}$out
    paint::port VSS m1 {*}$vss
    paint::port B   m1 {*}$body
}

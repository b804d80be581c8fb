# ============================================================================
# gate.tcl : static CMOS inverter, NAND2 and NOR2 on rails
# ============================================================================

namespace eval prim {
    # Height of the VDD and VSS rails
    variable gate_rail 0.48
}

# Checked sizes of a gate: kind, fingers, and for each side (n, p) the
# finger count, finger width, length and the finger width that the row
# leaves for it
proc prim::gate_sizes {p} {
    set kind [dict get $p kind]
    if {$kind ni {inv nand2 nor2}} {
        error "gate: unknown kind '$kind' (inv, nand2 or nor2)"
    }
    set nf [whole gate fingers [dict get $p fingers]]
    if {$nf < 1} { error "gate: fingers must be at least 1 (got $nf)" }
    set nfn $nf
    if {[dict get $p nfingers] ne ""} {
        set nfn [whole gate nfingers [dict get $p nfingers]]
        if {$kind ne "inv" && $nfn != $nf} {
            error "gate: nfingers differs from fingers in a $kind, which only an inverter allows"
        }
        if {$nfn < 1 || $nfn > $nf} {
            error "gate: nfingers must lie between 1 and fingers $nf (got $nfn)"
        }
    }
    set clamp [whole gate clamp [dict get $p clamp]]
    if {$clamp ni {0 1}} {
        error "gate: clamp must be 0 or 1 (got $clamp)"
    }
    if {$clamp && $kind ne "nor2"} {
        error "gate: clamp is for a nor2 only, not a $kind"
    }
    set sizes [dict create kind $kind fingers $nf clamp $clamp]
    foreach side {n p} device {NMOS PMOS} count [list $nfn $nf] {
        set W [number gate w$side [dict get $p w$side]]
        set L [number gate l$side [dict get $p l$side]]
        set finger [expr {$W / double($count)}]
        if {$finger < [kit::rule gate_width_min] - 1e-9} {
            error "gate: $device finger width [format %g $finger] (w$side $W over $count)\
                   is below the kit minimum [kit::rule gate_width_min]"
        }
        if {$L < [kit::rule gate_length_min] - 1e-9} {
            error "gate: $device length $L is below the kit minimum [kit::rule gate_length_min]"
        }
        on_grid gate "$device finger width" $finger "$device length" $L
        set finger [paint::snap $finger]
        set row [dict get $p ${side}row]
        if {$row eq ""} {
            set row $finger
        }
        number gate ${side}row $row
        on_grid gate ${side}row $row
        if {$row < $finger} {
            error "gate: $device finger width $finger does not fit the row's $row"
        }
        dict set sizes $side [dict create fingers $count finger $finger length $L row $row]
    }
    return $sizes
}

# Input of every poly finger. Two-input gates take A and B in the order
# A B, B A, ..., so each series pair shares its own middle node.
proc prim::gate_inputs {kind nf} {
    if {$kind eq "inv"} {
        return [lrepeat $nf A]
    }
    set inputs {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend inputs {*}[expr {$k % 2 ? {B A} : {A B}}]
    }
    return $inputs
}

# Role of each diffusion column (rail, Y or mid) of a parallel or series
# network of that finger order
proc prim::gate_roles {network count} {
    set roles {}
    for {set j 0} {$j < $count} {incr j} {
        if {$network eq "parallel"} {
            lappend roles [expr {$j % 2 ? "Y" : "rail"}]
        } elseif {$j % 2} {
            lappend roles mid
        } else {
            lappend roles [expr {$j % 4 ? "Y" : "rail"}]
        }
    }
    return $roles
}

# Contacted column at cut x on a diffusion from y1 to y2, its metal 1 from
# m1 to m2; type is the contact of that diffusion (ndc or pdc)
proc prim::gate_column {type cx y1 y2 m1 m2} {
    set lic    [kit::rule licon_size]
    set lend   [kit::rule licon_diff_encl_end]
    set li_end [kit::rule li_licon_encl_end]
    set m1enc  [kit::rule m1_mcon_encl]
    set cx2 [expr {$cx + $lic}]
    set cy1 [expr {$y1 + $lend}]
    set cy2 [expr {$y2 - $lend}]
    paint::rect li $cx [expr {$cy1 - $li_end}] $cx2 [expr {$cy2 + $li_end}]
    paint::rect $type $cx $cy1 $cx2 $cy2
    paint::rect mcon $cx $cy1 $cx2 $cy2
    set box [list [expr {$cx - $m1enc}] $m1 [expr {$cx2 + $m1enc}] $m2]
    paint::rect m1 {*}$box
    return $box
}

# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------

# Gate geometry
#   a VSS rail over a p-tap at the bottom, a VDD rail over an n-tap in the
#   n-well at the top. The NMOS strip sits a fixed distance above VSS, the
#   PMOS strip the same distance below VDD, and the poly fingers run through
#   both. The A fingers meet in a poly bar under the NMOS, contacted at the
#   left edge; the B fingers meet in a bar over the PMOS, contacted at the
#   right edge. Output columns of both strips meet in a metal 1 bar between
#   them. Gates of equal nrow and prow share rails and well line, so they
#   abut into a row. Each input and output port is a metal 1 landing for one
#   via 1. An inverter of fewer NMOS than PMOS fingers holds the first
#   fingers in its NMOS strip, and the others start at a poly strap between
#   the strips. A clamped NOR2 adds a PMOS finger of input C at the left
#   end, between VDD and the series middle nodes, which are joined on li
#   above the PMOS strip; C enters over the PMOS at the left edge, left of
#   A. Returns the port boxes, the width and the height.
proc prim::gate {args} {
    variable gate_rail
    set p [options gate {kind inv wn 0.42 wp 0.84 ln 0.15 lp 0.15 fingers 1
        nfingers {} nrow {} prow {} clamp 0} $args]
    set sizes [gate_sizes $p]
    set kind [dict get $sizes kind]
    set nf   [dict get $sizes fingers]
    set nfn  [dict get $sizes n fingers]
    set wn   [dict get $sizes n finger]
    set wp   [dict get $sizes p finger]
    set ln   [dict get $sizes n length]
    set lp   [dict get $sizes p length]
    set clamp [dict get $sizes clamp]

    # Rule values
    set lic   [kit::rule licon_size]
    set lend  [kit::rule licon_diff_encl_end]
    set m1enc [kit::rule m1_mcon_encl]
    set m1end [kit::rule m1_mcon_encl_end]
    set m1s   [kit::rule m1_space]
    set pe    [kit::rule licon_poly_encl_end]
    set ps    [kit::rule poly_space]
    set ec    [kit::rule poly_endcap]
    set li_end   [kit::rule li_licon_encl_end]
    set li_space [kit::rule li_space]
    set via   [kit::rule via1_size]
    set vend  [kit::rule via1_metal_end]
    set tw    [tap::width]
    set tenc  [kit::rule nwell_ntap_encl]
    set wenc  [kit::rule nwell_pdiff_encl]
    set rail  $gate_rail

    # Vertical stack: rail, input contact, input bar, strip, from each edge
    set foot [expr {$rail + $m1s + $m1end + $lic + $pe + $ps + $ec}]
    set gap  [expr {max([kit::rule ndiff_nwell_space] + $wenc, 2 * $m1s + $via)}]
    set H    [expr {2 * $foot + [dict get $sizes n row] + [dict get $sizes p row] + $gap}]
    set nbot $foot
    set ntop [expr {$nbot + $wn}]
    set ptop [expr {$H - $foot}]
    set pbot [expr {$ptop - $wp}]
    set well [expr {$ptop - [dict get $sizes p row] - $wenc}]
    set ptap [list $tenc [expr {$tenc + $tw}]]
    set ntap [list [expr {$H - $tenc - $tw}] [expr {$H - $tenc}]]
    set apc  [expr {$rail + $m1s + $m1end}]
    set bpc  [expr {$H - $rail - $m1s - $m1end - $lic}]
    set reach [expr {max($ntop - [lindex $ptap 1], [lindex $ntap 0] - $pbot)}]
    if {$reach > [kit::rule tap_distance_max] + 1e-9} {
        error [format "gate: the row puts diffusion %.3f um from its rail tap\
            (limit %.1f um)" $reach [kit::rule tap_distance_max]]
    }

    # Columns: the C landing of a clamp, the A landing, strip, and for two
    # inputs the B landing
    set sx    [paint::snap [expr {max($m1s / 2.0, $ps / 2.0 + $pe - ($via - $lic) / 2.0)}]]
    set ax    [expr {$sx + $clamp * ($via + $m1s)}]
    set dl    [expr {$ax + $via + $m1s - ($lend - $m1enc)}]
    set L     [expr {max($ln, $lp)}]
    set inputs [gate_inputs $kind $nf]
    if {$clamp} {
        set inputs [concat C $inputs]
    }
    set strip [finger_plan $dl $L [llength $inputs]]
    set nstrip $strip
    set nx $dl
    if {$clamp} {
        lassign [dict get $strip gates] first second
        set nx [expr {$dl + $second - $first}]
        set nstrip [finger_plan $nx $L [expr {[llength $inputs] - 1}]]
    } elseif {$nfn < $nf} {
        set nstrip [finger_plan $dl $L $nfn]
    }
    set dr    [expr {$dl + [dict get $strip xtot]}]
    if {$kind eq "inv"} {
        set width [expr {$dr + max([kit::rule diff_space] / 2.0, $wenc)}]
    } else {
        set bx [expr {$dr - $lend + $m1enc + $m1s}]
        set width [expr {$bx + $via + $sx}]
    }

    # Strips and well
    paint::rect ndiff $nx $nbot [expr {$nx + [dict get $nstrip xtot]}] $ntop
    paint::rect pdiff $dl $pbot $dr $ptop
    paint::rect nwell 0 $well $width $H

    # Output bar between the strips, at least one via landing long
    set ybot [expr {$ntop + [paint::snap [expr {($pbot - $ntop - $via) / 2.0}]]}]
    set ytop [expr {$ybot + $via}]
    set mid  [expr {$ybot + $via / 2.0}]

    # Columns of each strip
    set networks [dict get {inv {parallel parallel} nand2 {series parallel}
        nor2 {parallel series}} $kind]
    set yx {}
    set mids {}
    set strap_bot [expr {$ptop - $lend + $li_end + $li_space}]
    set strap_top [expr {$strap_bot + [kit::rule li_width]}]
    foreach side {n p} network $networks plan [list $nstrip $strip] {
        if {$side eq "n"} {
            set rail_m1 [list 0 $ntop]
            set out_m1  [list $nbot $ytop]
            lassign [list ndc $nbot $ntop] type y1 y2
        } else {
            set rail_m1 [list $pbot $H]
            set out_m1  [list $ybot $ptop]
            lassign [list pdc $pbot $ptop] type y1 y2
        }
        set cuts [dict get $plan cuts]
        set roles [gate_roles $network [llength $cuts]]
        if {$clamp && $side eq "p"} {
            set roles [concat mid [gate_roles $network [expr {[llength $cuts] - 1}]]]
        }
        foreach cx $cuts role $roles {
            if {$role eq "rail"} {
                gate_column $type $cx $y1 $y2 {*}$rail_m1
            } elseif {$role eq "Y"} {
                set box [gate_column $type $cx $y1 $y2 {*}$out_m1]
                lappend yx [lindex $box 0] [lindex $box 2]
            } elseif {$clamp} {
                set cy1 [expr {$y1 + $lend}]
                paint::rect $type $cx $cy1 [expr {$cx + $lic}] [expr {$y2 - $lend}]
                paint::rect li $cx [expr {$cy1 - $li_end}] [expr {$cx + $lic}] $strap_top
                lappend mids $cx
            }
        }
    }

    # Middle nodes of a clamp joined on li over the PMOS strip
    if {[llength $mids]} {
        paint::rect li [lindex $mids 0] $strap_bot [expr {[lindex $mids end] + $lic}] $strap_top
    }
    set yx1 [tcl::mathfunc::min {*}$yx]
    set yx2 [tcl::mathfunc::max {*}$yx]
    set yx1 [expr {min($yx1, $yx2 - $via - 2 * $vend)}]
    paint::rect m1 $yx1 $ybot $yx2 $ytop
    set ports [dict create width $width height $H \
        Y [list $yx1 $ybot [expr {$yx1 + $via + 2 * $vend}] $ytop]]

    # Poly fingers, NMOS part up to the output bar, PMOS part above it;
    # PMOS-only fingers from the strap at the output bar
    set abar1 [expr {$apc - $pe}]
    set abar2 [expr {$apc + $lic + $pe}]
    set bbar1 [expr {$bpc - $pe}]
    set bbar2 [expr {$bpc + $lic + $pe}]
    set strap [expr {$mid - [kit::rule poly_width] / 2.0}]
    set ends [dict create A [list $abar1 [expr {$ptop + $ec}]] \
                          B [list [expr {$nbot - $ec}] $bbar2] \
                          C [list [expr {$pbot - $ec}] $bbar2]]
    set span [dict create A {} B {} C {}]
    set gates [dict get $strip gates]
    set drawn [expr {[llength [dict get $nstrip gates]] + $clamp}]
    set k 0
    foreach g $gates input $inputs {
        lassign [dict get $ends $input] y1 y2
        if {$input eq "C"} {
            paint::rect poly $g $y1 [expr {$g + $lp}] $y2
            dict lappend span C $g [expr {$g + $lp}]
        } elseif {$k < $drawn} {
            paint::rect poly $g $y1 [expr {$g + $ln}] $mid
            paint::rect poly $g $mid [expr {$g + $lp}] $y2
            dict lappend span $input $g [expr {$g + $ln}] [expr {$g + $lp}]
        } else {
            paint::rect poly $g $strap [expr {$g + $lp}] $y2
        }
        incr k
    }
    if {$nfn < $nf} {
        paint::rect poly [lindex $gates 0] $strap [expr {[lindex $gates end] + $lp}] \
            [expr {$strap + [kit::rule poly_width]}]
    }

    # Input A: bar under the NMOS, contact and landing at the left edge
    set pcx [expr {$ax + ($via - $lic) / 2.0}]
    paint::rect poly [expr {$pcx - $pe}] $abar1 [tcl::mathfunc::max {*}[dict get $span A]] $abar2
    poly_contact $pcx $apc [expr {$pcx + $lic}] [expr {$apc + $lic}]
    paint::rect m1 $ax [expr {$apc - $m1end}] [expr {$ax + $via}] $ntop
    dict set ports A [list $ax [expr {$ntop - $via - 2 * $vend}] [expr {$ax + $via}] $ntop]

    # Clamp input C: bar over the PMOS, contact and landing at the left edge
    if {$clamp} {
        set pcx [expr {$sx + ($via - $lic) / 2.0}]
        paint::rect poly [expr {$pcx - $pe}] $bbar1 [tcl::mathfunc::max {*}[dict get $span C]] $bbar2
        poly_contact $pcx $bpc [expr {$pcx + $lic}] [expr {$bpc + $lic}]
        paint::rect m1 $sx $pbot [expr {$sx + $via}] [expr {$bpc + $lic + $m1end}]
        dict set ports C [list $sx $pbot [expr {$sx + $via}] [expr {$pbot + $via + 2 * $vend}]]
    }

    # Input B: bar over the PMOS, contact and landing at the right edge
    if {$kind ne "inv"} {
        set pcx [expr {$bx + ($via - $lic) / 2.0}]
        paint::rect poly [tcl::mathfunc::min {*}[dict get $span B]] $bbar1 \
            [expr {$pcx + $lic + $pe}] $bbar2
        poly_contact $pcx $bpc [expr {$pcx + $lic}] [expr {$bpc + $lic}]
        paint::rect m1 $bx $pbot [expr {$bx + $via}] [expr {$bpc + $lic + $m1end}]
        dict set ports B [list $bx $pbot [expr {$bx + $via}] [expr {$pbot + $via + 2 * $vend}]]
    }

    # Rails over tap strips kept inside the n-well's enclosure at both ends
    tap::strip ptap $tenc [lindex $ptap 0] [expr {$width - $tenc}] [lindex $ptap 1]
    tap::strip ntap $tenc [lindex $ntap 0] [expr {$width - $tenc}] [lindex $ntap 1]
    dict set ports VSS [list 0 0 $width $rail]
    dict set ports VDD [list 0 [expr {$H - $rail}] $width $H]
    paint::rect m1 {*}[dict get $ports VSS]
    paint::rect m1 {*}[dict get $ports VDD]

    foreach name {A B C Y VDD VSS} {
        if {[dict exists $ports $name]} {
            paint::port $name m1 {*}[dict get $ports $name]
        }
    }
    return $ports
}

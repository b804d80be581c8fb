# ============================================================================
# bootswitch.tcl : constant-VGS bootstrapped NMOS sampling switch
# ============================================================================

namespace eval boot {
    # Port names of the primitives and the chain, none labelled in this cell
    variable unnamed {S "" D "" G "" B "" W "" B1 "" B2 "" B3 "" B4 ""
                      TOP "" BOTTOM "" CLK "" CK "" PU "" PD "" PHT "" PHH ""
                      EN "" VDD "" VSS ""}
    # Port boxes of every placed device, in cell coordinates
    variable devices [dict create]

    # Routing wire width and track pitch
    variable wire  0.3
    variable pitch 0.5

    # Gate track between the main switch's drops and the bootstrap node,
    # drawn here unless the block that places this cell draws it itself
    variable gate_strap 1
    variable strap_box  {}

    # Track heights in the island, whose diffusions start at y = 0
    variable track_n1    -1.9
    variable track_n2    -2.4
    variable track_ctop  -2.9
    variable track_gate  -2.3
    variable hole_bottom -3.2

    # The chain's n-well starts 2.63 um above its foot, so a foot this far
    # above the deep n-well keeps the two the kit's space apart.
    variable chain_lift 1.87
}

# ----------------------------------------------------------------------------
# Placement helpers
# ----------------------------------------------------------------------------

proc boot::is_box {value} {
    if {[llength $value] != 4} {
        return 0
    }
    foreach number $value {
        if {![string is double -strict $number]} {
            return 0
        }
    }
    return 1
}

# Every box, or list of boxes, of a port dictionary shifted by dx dy
proc boot::shifted {ports dx dy} {
    dict for {key value} $ports {
        if {[is_box $value]} {
            dict set ports $key [paint::shift $value $dx $dy]
        } elseif {[llength $value] && [is_box [lindex $value 0]]} {
            dict set ports $key [lmap box $value {paint::shift $box $dx $dy}]
        }
    }
    return $ports
}

# Primitive painted at dx dy with its ports unlabelled; returns its ports
# in cell coordinates
proc boot::place {dx dy script} {
    variable unnamed
    set ports [paint::placed $dx $dy $unnamed $script]
    return [shifted $ports $dx $dy]
}

# NMOS or PMOS switch with its diffusion's lower left corner at x y
proc boot::device {name kind x y args} {
    variable devices
    set ports [place $x $y [list prim::$kind {*}$args]]
    dict set devices $name $ports
    return $ports
}

proc boot::port {name key} {
    variable devices
    return [dict get $devices $name $key]
}

proc boot::left   {box} { return [lindex $box 0] }
proc boot::bottom {box} { return [lindex $box 1] }
proc boot::right  {box} { return [lindex $box 2] }
proc boot::top    {box} { return [lindex $box 3] }

proc boot::mid_x {box} {
    return [paint::snap [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]]
}

proc boot::mid_y {box} {
    return [paint::snap [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]]
}

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------

# Via of the given level centred at x y with its metal pads. The metal 3
# and metal 4 pads hold those layers' minimum area alone.
proc boot::via {level x y} {
    switch -- $level {
        1 {
            set size [kit::rule via1_size]
            set pads [list m1 [kit::rule via1_metal_end] m2 [kit::rule via1_metal_end]]
        }
        2 {
            set size [kit::rule via2_size]
            set pads [list m2 [kit::rule via2_m2_encl] m3 0.11]
        }
        3 {
            set size [kit::rule via3_size]
            set pads [list m3 0.09 m4 0.09]
        }
    }
    set half [expr {$size / 2.0}]
    foreach {layer extra} $pads {
        set e [expr {$half + $extra}]
        paint::rect $layer [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    }
    paint::rect via$level [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal low up to metal high, stacked at x y
proc boot::stack {low high x y} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y
    }
}

# Wires on their centre lines, of the routing width unless given
proc boot::horizontal {layer x1 x2 y {width ""}} {
    variable wire
    if {$width eq ""} { set width $wire }
    set h [expr {$width / 2.0}]
    paint::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc boot::vertical {layer x y1 y2 {width ""}} {
    variable wire
    if {$width eq ""} { set width $wire }
    set h [expr {$width / 2.0}]
    paint::rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Metal 1 from y1 to a via 1 at y2
proc boot::drop {x y1 y2} {
    vertical m1 $x $y1 $y2
    via 1 $x $y2
}

# Metal 2 between a via 1 at y1 and one at y2
proc boot::rise {x y1 y2} {
    via 1 $x $y1
    via 1 $x $y2
    vertical m2 $x $y1 $y2
}

# Metal 1 joining a tap strip to the bus at its height
proc boot::tie {tap bus} {
    lassign $tap tx1 ty1 tx2 ty2
    lassign $bus bx1 by1 bx2 by2
    paint::rect m1 $tx1 [expr {min($ty1, $by1)}] $tx2 [expr {max($ty2, $by2)}]
    paint::rect m1 $tx1 $by1 $bx2 $by2
}

# Net label on metal, not a pin of the cell
proc boot::net_label {name layer box} {
    paint::place_box {*}$box
    magic::label $name c $layer
}

# ----------------------------------------------------------------------------
# Island
# ----------------------------------------------------------------------------

# Clock booster: devices of body VDD with their sources on one bus and
# their drains in pairs that share a bus; returns the row's box and the
# span of each node's track
proc boot::booster {x0} {
    variable track_n1
    variable track_n2
    variable track_ctop
    set n {-length 0.15 -width 1.0}

    # Devices, a drop gap inside each drain pair. The row is longer than the
    # kit's tap distance, so Q3 carries a p-tap of its own for the devices
    # right of it.
    set x $x0
    foreach {name nf body gap} {Q1 8 none 1.0 M1 3 none 0.5 M3 3 none 1.0
                                Q3 16 ptap 0.5 M2 1 none 1.0 Q2 8 none 0} {
        set ports [device $name switch $x 0 {*}$n -fingers $nf -body $body]
        set x [expr {[right [dict get $ports box]] + $gap}]
    }
    tie [port Q3 B] [port Q3 S]

    # Sources on one VDD bus
    lassign [port Q1 S] x1 y1 - y2
    paint::rect m1 $x1 $y1 [right [port Q2 S]] $y2
    set vdd_y [mid_y [port Q1 S]]

    # Drain pairs, each dropped in its gap to its track
    set drops {}
    foreach {a b track} [list Q1 M1 $track_n1 M3 Q3 $track_ctop M2 Q2 $track_n2] {
        lassign [port $a D] x1 y1
        lassign [port $b D] - - x2 y2
        paint::rect m1 $x1 $y1 $x2 $y2
        set x [paint::snap [expr {([right [port $a box]] + [left [port $b box]]) / 2.0}]]
        drop $x [mid_y [port $a D]] $track
        lappend drops $x
    }
    lassign $drops n1_x ctop_x n2_x

    # Precharge gates to VDD, the pair and the charger to the booster nodes
    foreach name {Q1 Q3 Q2} {
        rise [mid_x [port $name G]] [mid_y [port $name G]] $vdd_y
    }
    set gates {}
    foreach {name track} [list M1 $track_n2 M3 $track_n1 M2 $track_n1] {
        set x [mid_x [port $name G]]
        drop $x [mid_y [port $name G]] $track
        dict set gates $name $x
    }

    set box [prim::bounds [lmap name {Q1 M1 M3 Q3 M2 Q2} {port $name box}]]
    return [dict create box $box \
        N1   [list $n1_x [dict get $gates M2]] \
        N2   [list [dict get $gates M1] $n2_x] \
        CTOP [list $ctop_x $ctop_x]]
}

# Main switch, bottom plate devices and protection device, each group in
# a p-well of its own; returns the three boxes and the riser positions
proc boot::gate_row {x0} {
    variable track_gate
    variable pitch
    set n {-length 0.15 -width 1.0 -body none}
    set apart 2.3

    # Main switch, body and source IN
    device M11 switch $x0 0 -length 0.15 -width 1.5 -fingers 10 -body none -bus 0.8
    set main [port M11 box]

    # Bottom plate devices, body and sources CBOTTOM: the input device,
    # then the switch whose drain X and gate EN leave on the right
    set x [expr {[right $main] + $apart}]
    device M9 switch $x 0 {*}$n -fingers 2
    set x [expr {[right [port M9 box]] + 0.5}]
    device M6 switch $x 0 {*}$n -fingers 1
    set x_x  [expr {[right [port M6 box]] + 0.4}]
    set x_en [expr {$x_x + $pitch + 0.1}]
    set plate [prim::bounds [list [port M9 box] [port M6 box]]]
    lset plate 2 [expr {$x_en + 0.2}]

    # Protection device, drawn with its upper bus as the drain GATE and its
    # lower bus as the source P
    set x [expr {[right $plate] + $apart}]
    device M7 switch $x 0 {*}$n -fingers 4
    set protection [port M7 box]

    lassign [port M6 D] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$x_x + 0.15}] $y2
    via 1 $x_x [mid_y [port M6 D]]
    lassign [port M6 G] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$x_en + 0.15}] $y2
    via 1 $x_en [mid_y [port M6 G]]

    # Gate track: main switch gate, input device gate, protection drain
    set gate_x1 [mid_x [port M11 G]]
    foreach offset {-1.2 0 1.2} {
        drop [expr {$gate_x1 + $offset}] [mid_y [port M11 G]] $track_gate
    }
    drop [mid_x [port M9 G]] [mid_y [port M9 G]] $track_gate
    set x [expr {[right [port M7 S]] - 0.4}]
    via 1 $x [mid_y [port M7 S]]
    vertical m2 $x [mid_y [port M7 S]] $track_gate
    set gate_x2 [expr {[right $protection] + 0.6}]
    set strap_x1 [expr {$gate_x1 + 1.2}]
    set strap_x2 [mid_x [port M9 G]]
    horizontal m2 [expr {$gate_x1 - 1.2}] $strap_x1 $track_gate
    horizontal m2 $strap_x2 $gate_x2 $track_gate
    gate_strap $strap_x1 $strap_x2 $track_gate

    return [dict create main $main plate $plate protection $protection \
        gate_x $gate_x2 x_x $x_x x_en $x_en]
}

proc boot::gate_strap {x1 x2 y} {
    variable wire
    variable gate_strap
    variable strap_box
    set h [expr {$wire / 2.0}]
    set strap_box [list $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]]
    if {$gate_strap} {
        paint::rect m2 {*}$strap_box
    }
}

# ----------------------------------------------------------------------------
# Devices above the island
# ----------------------------------------------------------------------------

# Pull-downs on the substrate right of the chain, drawn with the upper bus
# as the drain and the lower bus, with the tap, on VSS; above them the
# inverter PMOS over the X riser and the capacitor-to-gate PMOS at the
# right edge, each in an n-well of its own
proc boot::upper_devices {row x_pull y_pull x_pmos y_pmos} {
    set n {-length 0.15 -width 1.0 -body ptap}
    set x_x  [dict get $row x_x]
    set x_en [dict get $row x_en]

    device M12 switch $x_pull $y_pull {*}$n -fingers 3
    set x [paint::snap [expr {[left [port M7 D]] + 0.15 - [kit::rule licon_diff_encl_end] \
        - [kit::rule licon_size] / 2.0}]]
    device M10 switch $x $y_pull {*}$n -fingers 1
    foreach name {M12 M10} {
        tie [port $name B] [port $name D]
    }

    set x [paint::snap [expr {$x_x - [lindex [dict get [prim::finger_plan 0 0.15 1] cuts] 1] \
        - [kit::rule licon_size] / 2.0}]]
    device M4 pswitch $x $y_pmos -length 0.15 -width 0.84 -fingers 1 -body ntap
    device M8 pswitch $x_pmos $y_pmos -length 0.15 -width 1.25 -fingers 4 -body ntap
    foreach name {M4 M8} {
        tie [port $name B] [port $name S]
    }

    # Inverter gate to the EN riser, drain past it for X
    lassign [port M4 G] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$x_en + 0.15}] $y2
    lassign [port M4 D] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$x_en + 0.85}] $y2
}

# Places of the devices above the island: the pull-downs level with the
# chain's VSS rail over the bottom plate devices, the PMOS the kit's space
# plus lift above the deep n-well, and the capacitor-to-gate PMOS an n-well
# space inside the ring; returns x_pull y_pull x_pmos y_pmos
proc boot::upper_places {row chain_y deep_x2 deep_y2 margin lift} {
    set x_pull [expr {[left [dict get $row plate]] + 1.18}]
    set y_pull [expr {$chain_y + [kit::rule route_gap] + 0.5}]
    set depth [expr {-[dict get [prim::bus_stack 1.25 0.5] bar_bot]}]
    set y_pmos [paint::snap [expr {$deep_y2 + [kit::rule nwell_dnwell_space] \
        + [kit::rule nwell_pdiff_encl] + $depth + $lift}]]
    set xtot [dict get [prim::finger_plan 0 0.15 4] xtot]
    set x_pmos [paint::snap [expr {$deep_x2 + $margin - [kit::rule nwell_space] \
        - [kit::rule nwell_pdiff_encl] - $xtot}]]
    return [list $x_pull $y_pull $x_pmos $y_pmos]
}

# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------

# EN down to the bottom plate switch M6 past the inverter gate of M4, and
# PU and PD from the chain's top edge over it on metal 3, one level each,
# into the gate bars of the pull-down and of the discharge device M10 from
# the left
proc boot::phase_wiring {chain x_en pull} {
    set pin_y [mid_y [dict get $chain EN]]
    vertical m2 $x_en [mid_y [port M6 G]] [expr {$pin_y - 1.7}]
    via 1 $x_en [mid_y [port M4 G]]

    set x_pu [expr {[left [port $pull B]] - 0.55}]
    set x_pd [expr {[left [port M10 B]] - 0.45}]
    foreach {name x level} [list $pull $x_pu 0.85 M10 $x_pd 0] {
        set y [mid_y [port $name G]]
        vertical m2 $x $y [expr {$pin_y - $level}]
        via 1 $x $y
        lassign [port $name G] x1 y1
        paint::rect m1 [expr {$x - 0.16}] $y1 $x1 [top [port $name G]]
    }

    foreach {net x level} [list PD $x_pd 0 PU $x_pu 0.85 EN $x_en 1.7] {
        set pin [dict get $chain $net]
        set px [mid_x $pin]
        set py [mid_y $pin]
        set y [expr {$py - $level}]
        via 2 $px $py
        vertical m3 $px $py $y
        horizontal m3 $px $x $y
        via 2 $x $y
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc build_cell {} {
    set track_n1   $boot::track_n1
    set track_n2   $boot::track_n2
    set track_ctop $boot::track_ctop
    set track_gate $boot::track_gate
    set margin     [expr {[kit::rule dnwell_nwell_encl] + [kit::rule dnwell_nwell_margin]}]

    # Island rows and their p-wells
    set booster [boot::booster 0.0]
    set x [expr {[boot::right [dict get $booster box]] + 2.9}]
    set row [boot::gate_row $x]
    set boost_box [dict get $booster box]
    lset boost_box 1 $boot::hole_bottom
    set island [boot::place 0 0 [list prim::pwell_island -tap strip -box [list \
        $boost_box [dict get $row main] [dict get $row plate] [dict get $row protection]]]]
    lassign [dict get $island B] tap_boost tap_main tap_plate tap_protection
    lassign [dict get $island dnwell] deep_x1 deep_y1 deep_x2 deep_y2
    set loop [dict get $island W]
    set loop_inset [expr {[boot::left $loop] - ($deep_x1 - $margin)}]
    set loop_right [expr {$deep_x2 + $margin - $loop_inset}]

    # Phase chain over the booster, from the island's left edge
    set chain_x [expr {$deep_x1 - $margin}]
    set chain_y [expr {$deep_y2 + $boot::chain_lift}]
    set chain [boot::place $chain_x $chain_y prim::phase_chain]
    set chain_top [expr {$chain_y + [dict get $chain height]}]

    # Devices above the island
    boot::upper_devices $row {*}[boot::upper_places $row $chain_y $deep_x2 $deep_y2 $margin 0.1]
    set x_x  [dict get $row x_x]
    set x_en [dict get $row x_en]

    # Guard ring, its n-well merged with the island's on three sides
    set pmos_well [expr {[boot::top [boot::port M8 box]] + [kit::rule nwell_pdiff_encl]}]
    set ring_top [paint::snap [expr {max($chain_top + 0.16, $pmos_well + [kit::rule nwell_space])}]]
    set inner [list [expr {$deep_x1 - $margin}] [expr {$deep_y1 - $margin}] \
        [expr {$deep_x2 + $margin}] $ring_top]
    set outer [prim::guard_ring -box $inner -type nwell -pin VDD]

    # Capacitors: C2 and C1 over the booster, the bootstrap capacitor over
    # the main switch from the ring's lower edge
    set c2_x [expr {[boot::left [dict get $booster box]] - 0.6}]
    set c1_x [expr {$c2_x + 6.8}]
    set cb_x [expr {[boot::left [dict get $row main]] - 1.23}]
    set c_y  [expr {$track_n1 + 1.5}]
    set c2 [boot::place $c2_x $c_y {prim::mim_cap -width 5.0 -length 5.0 -lead 0.3}]
    set c1 [boot::place $c1_x $c_y {prim::mim_cap -width 5.0 -length 5.0 -lead 0.3}]
    set cb [boot::place $cb_x [boot::bottom $outer] {prim::mim_cap -width 12.1 -length 12.1 -lead 0.3}]

    # ------------------------------------------------------------------------
    # Island wiring
    # ------------------------------------------------------------------------

    # Body ties
    boot::tie $tap_boost [boot::port Q1 S]
    boot::tie $tap_main [boot::port M11 S]
    boot::tie $tap_plate [boot::port M9 S]
    paint::rect m1 {*}[lrange [boot::port M9 S] 0 1] {*}[lrange [boot::port M6 S] 2 3]
    boot::tie $tap_protection [boot::port M7 D]

    # Island n-tap loop on the booster sources and the protection gate
    lassign [boot::port Q1 S] x1 y
    set x2 [boot::right [boot::port Q2 S]]
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.3} {set x [expr {$x + 5.5}]} {
        paint::rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {[boot::top $loop] - 0.2}]
    }
    lassign [boot::port M7 G] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$loop_right - 0.2}] $y2

    # Main switch buses doubled on metal 2, vias along the drain's span
    foreach key {S D} {
        lassign [boot::port M11 $key] x1 y1 x2 y2
        set y [boot::mid_y [boot::port M11 $key]]
        set x1 [expr {$key eq "S" ? [boot::left $tap_main] : $x1}]
        paint::rect m2 $x1 $y1 $x2 $y2
        for {set x [expr {[boot::left [boot::port M11 D]] + 0.2}]} \
            {$x < [boot::right [boot::port M11 D]] - 0.1} {set x [expr {$x + 0.43}]} {
            boot::via 1 [paint::snap $x] $y
        }
    }

    # IN over to the input device's drain
    set in_x [expr {[boot::right [boot::port M11 S]] + 0.6}]
    set in_y [boot::mid_y [boot::port M9 D]]
    set y [boot::mid_y [boot::port M11 S]]
    boot::horizontal m2 [boot::right [boot::port M11 S]] $in_x $y 0.8
    boot::vertical m2 $in_x $y $in_y
    set x [boot::mid_x [boot::port M9 D]]
    boot::horizontal m2 $in_x $x $in_y
    boot::via 1 $x $in_y

    # Booster nodes on tracks to their stacks under the capacitors; CTOP
    # stacked where it drops
    set stack_n1 [boot::mid_x [dict get $c1 TOP]]
    set stack_n2 [boot::mid_x [dict get $c2 TOP]]
    lassign [dict get $booster N1] x1 x2
    boot::horizontal m2 [expr {min($x1, $stack_n1)}] $x2 $track_n1
    lassign [dict get $booster N2] x1 x2
    boot::horizontal m2 [expr {min($x1, $stack_n2)}] $x2 $track_n2
    lassign [dict get $booster CTOP] stack_ctop
    boot::stack 2 4 $stack_n1 $track_n1
    boot::stack 2 4 $stack_n2 $track_n2
    boot::stack 2 4 $stack_ctop $track_ctop
    boot::vertical m4 $stack_n1 $track_n1 [boot::bottom [dict get $c1 TOP]] 0.5
    boot::vertical m4 $stack_n2 $track_n2 [boot::bottom [dict get $c2 TOP]] 0.5
    boot::horizontal m4 $stack_ctop [expr {[boot::left [dict get $cb TOP]] + 0.3}] $track_ctop 0.5

    # ------------------------------------------------------------------------
    # Risers and the devices above
    # ------------------------------------------------------------------------

    # X to the inverter drain, CBOTTOM to the pull-down, P to the discharge
    # device
    boot::rise $x_x [boot::mid_y [boot::port M6 D]] [boot::mid_y [boot::port M4 D]]
    set x_cbottom [boot::mid_x [boot::port M12 S]]
    boot::rise $x_cbottom [boot::mid_y [boot::port M9 S]] [boot::mid_y [boot::port M12 S]]
    set x_p [paint::snap [expr {[boot::left [boot::port M7 D]] + 0.15}]]
    boot::rise $x_p [boot::mid_y [boot::port M7 D]] [boot::mid_y [boot::port M10 S]]

    # CBOTTOM onto a tab of the bootstrap capacitor's bottom plate
    set plate_top [boot::top [dict get $cb BOTTOM]]
    set y [expr {$plate_top + 0.45}]
    paint::rect m3 [expr {$x_cbottom - 0.25}] [expr {$plate_top - 0.1}] \
        [expr {$x_cbottom + 0.25}] [expr {$y + 0.25}]
    boot::via 2 $x_cbottom $y

    # GATE up the right edge to the capacitor-to-gate PMOS drain
    set gate_x [dict get $row gate_x]
    set y [boot::mid_y [boot::port M8 D]]
    set x [expr {[boot::right [boot::port M8 D]] - 0.15}]
    boot::vertical m2 $gate_x $track_gate $y
    boot::horizontal m2 $x $gate_x $y
    boot::via 1 $x $y

    # X on from the inverter drain to the capacitor-to-gate PMOS gate
    set x1 [expr {$x_en + 0.7}]
    set y1 [boot::mid_y [boot::port M4 D]]
    set x2 [expr {[boot::left [boot::port M8 G]] + 0.25}]
    set y2 [boot::mid_y [boot::port M8 G]]
    boot::stack 1 3 $x1 $y1
    boot::stack 1 3 $x2 $y2
    boot::horizontal m3 $x1 $x2 $y1
    boot::vertical m3 $x2 $y1 $y2

    # CTOP from the bootstrap capacitor down onto the PMOS source
    set x [expr {[boot::right [boot::port M8 S]] - 0.45}]
    set y [boot::mid_y [boot::port M8 S]]
    set y_turn [expr {[boot::top [dict get $cb TOP]] - 0.4}]
    boot::stack 1 4 $x $y
    boot::vertical m4 $x $y $y_turn 0.5
    boot::horizontal m4 [expr {[boot::right [dict get $cb TOP]] - 0.3}] $x $y_turn 0.5

    # ------------------------------------------------------------------------
    # Phases
    # ------------------------------------------------------------------------

    boot::phase_wiring $chain $x_en M12

    # PHH straight down to C1's bottom plate; PHT down the kit's capacitor
    # space above C1, then over to C2's
    set pin [dict get $chain PHH]
    set px [boot::mid_x $pin]
    boot::via 2 $px [boot::mid_y $pin]
    boot::vertical m3 $px [boot::mid_y $pin] [expr {[boot::top [dict get $c1 BOTTOM]] - 0.2}]
    set pin [dict get $chain PHT]
    set px [boot::mid_x $pin]
    set y [expr {[boot::top [dict get $c1 BOTTOM]] + 1.6}]
    set x [expr {[boot::right [dict get $c2 BOTTOM]] + 4.4}]
    boot::via 2 $px [boot::mid_y $pin]
    boot::vertical m3 $px [boot::mid_y $pin] $y
    boot::horizontal m3 $px $x $y
    boot::vertical m3 $x $y [expr {[boot::top [dict get $c2 BOTTOM]] - 0.2}]

    # ------------------------------------------------------------------------
    # Supplies, pins and probed nets
    # ------------------------------------------------------------------------

    # VDD: ring, island loop, chain rail and inverter source
    set ring_x [expr {[boot::left $outer] + 0.4}]
    set rail [dict get $chain VDD]
    paint::rect m1 $ring_x [boot::bottom $rail] [expr {[boot::left $rail] + 0.2}] [boot::top $rail]
    foreach y {-3.0 1.0} {
        paint::rect m1 $ring_x $y [expr {[boot::left $loop] + 0.2}] [expr {$y + 0.4}]
    }
    lassign [boot::port M4 S] - y1 - y2
    paint::rect m1 [expr {[boot::right $rail] - 0.2}] [expr {max($y1, [boot::bottom $rail])}] \
        [boot::right [boot::port M4 B]] $y2

    # VSS: chain rail to the pull-down sources
    set rail [dict get $chain VSS]
    lassign [boot::port M12 D] x1 y1
    lassign [boot::port M10 D] - - x2 y2
    paint::rect m1 $x1 $y1 $x2 $y2
    paint::rect m1 [expr {[boot::right $rail] - 0.2}] [boot::bottom $rail] \
        [boot::right [boot::port M12 B]] [boot::top $rail]

    paint::port VSS m1 {*}$rail
    paint::port CLK m2 {*}[dict get $chain CLK]
    lassign [boot::port M11 S] - y1 x2 y2
    paint::port IN m2 [boot::left $tap_main] $y1 $x2 $y2
    paint::port OUT m2 {*}[boot::port M11 D]
    boot::net_label GATE m2 [list [expr {$gate_x - 1.0}] [expr {$track_gate - 0.15}] \
        [expr {$gate_x + 0.15}] [expr {$track_gate + 0.15}]]
    boot::net_label CTOP m1 [boot::port M8 S]
    boot::net_label CBOTTOM m1 [boot::port M9 S]
}

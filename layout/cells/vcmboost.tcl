# ============================================================================
# vcmboost.tcl : bootstrapped gate drive of the switches to VCM
# ============================================================================

# The placement and wiring helpers are the bootstrapped switch's, loaded
# here unless the block that places this cell has loaded them
if {[info commands ::boot::device] eq ""} {
    source [file join [file dirname [file normalize [info script]]] bootswitch.tcl]
    rename ::build_cell ::boot::build_cell
}

namespace eval vboost {
    # Phase chain: kind, Wn, Wp, Ln, Lp, fingers, NMOS fingers, inputs,
    # output. Input A is the series device at the rail of a NAND2 or NOR2.
    variable gates {
        {inv   0.42 0.84 0.15 0.15 1 1 {PHI}     ENB}
        {inv   0.84 1.68 0.15 0.15 1 1 {ENB}     EN}
        {inv   0.42 0.84 0.15 0.15 1 1 {EN}      END1}
        {inv   0.42 0.84 0.15 0.15 1 1 {END1}    END2}
        {inv   0.42 0.84 0.15 0.15 1 1 {END2}    END3}
        {inv   0.84 1.68 0.15 0.15 1 1 {END3}    END}
        {nand2 0.84 0.84 0.15 0.15 1 1 {PHI END} PU}
        {nor2  0.42 1.68 0.15 0.15 1 1 {PHI EN}  PD}
    }
    variable ports {PHI EN PU PD}

    # Bootstrap capacitor and its column's gap to the chain
    variable plate_width  15.0
    variable plate_length 13.0
    variable plate_gap    1.0

    # The chain's n-well starts 2.47 um above its foot, so a foot this far
    # above the deep n-well keeps the two the kit's space apart.
    variable chain_lift 2.1
}

# Width of the capacitor with its lead
proc vboost::column_width {} {
    variable plate_width
    return [expr {$plate_width + 0.3 + 2 * [kit::rule capm_m3_encl]}]
}

# Box mirrored about x = 0
proc vboost::mirror_box {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# Result of a primitive drawn in a scratch cell, for its sizes
proc vboost::measure {script} {
    set saved [list $paint::next_port $paint::ports $prim::wells $prim::rings]
    load vcmboost_scratch -silent
    select top cell
    erase
    set result [paint::placed 0 0 [unnamed] $script]
    select top cell
    erase
    load vcmboost -silent
    lassign $saved paint::next_port paint::ports prim::wells prim::rings
    return $result
}

# Port names of the chain, none labelled in this cell
proc vboost::unnamed {} {
    return {PHI "" ENB "" EN "" END1 "" END2 "" END3 "" END "" PU "" PD "" VDD "" VSS ""}
}

# ----------------------------------------------------------------------------
# Island: plate devices on B, protection device on P
# ----------------------------------------------------------------------------

# MB2 joins VCM to B and M6 joins X to B, both with their body and upper
# bus on B; M7 has its upper bus on GATE and its lower bus and body on P.
# Returns the two boxes and the riser positions.
proc vboost::island_row {x0} {
    set track_gate $boot::track_gate
    set pitch      $boot::pitch
    set n {-length 0.15 -width 1.0 -body none}
    set apart 3.0

    boot::device MB2 switch $x0 0 {*}$n -fingers 2
    set x [expr {[boot::right [boot::port MB2 box]] + 0.5}]
    boot::device M6 switch $x 0 {*}$n -fingers 1
    set x_x  [expr {[boot::right [boot::port M6 box]] + 0.4}]
    set x_en [expr {$x_x + $pitch + 0.1}]
    set plate [prim::bounds [list [boot::port MB2 box] [boot::port M6 box]]]
    lset plate 1 $boot::hole_bottom
    lset plate 2 [expr {$x_en + 0.2}]

    set x [expr {[boot::right $plate] + $apart}]
    boot::device M7 switch $x 0 {*}$n -fingers 4
    set protection [boot::port M7 box]

    # X and EN leave M6 on the right
    lassign [boot::port M6 D] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$x_x + 0.15}] $y2
    boot::via 1 $x_x [boot::mid_y [boot::port M6 D]]
    lassign [boot::port M6 G] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$x_en + 0.15}] $y2
    boot::via 1 $x_en [boot::mid_y [boot::port M6 G]]

    # Gate track: MB2 gate and the protection drain, out past the island
    set gate_x1 [boot::mid_x [boot::port MB2 G]]
    boot::drop $gate_x1 [boot::mid_y [boot::port MB2 G]] $track_gate
    set x [expr {[boot::right [boot::port M7 S]] - 0.4}]
    boot::via 1 $x [boot::mid_y [boot::port M7 S]]
    boot::vertical m2 $x [boot::mid_y [boot::port M7 S]] $track_gate
    set gate_x2 [expr {[boot::right $protection] + 0.6}]
    boot::horizontal m2 $gate_x1 $gate_x2 $track_gate

    return [dict create plate $plate protection $protection \
        gate_x $gate_x2 x_x $x_x x_en $x_en]
}

# ----------------------------------------------------------------------------
# Devices above the island
# ----------------------------------------------------------------------------

# Pull-downs on the substrate level with the chain's VSS rail, drawn with
# the upper bus as the drain and the lower bus, with the tap, on VSS; above
# them the inverter PMOS M4 over the X riser in an n-well on VDD, and the
# charger MC and the capacitor-to-gate PMOS M8 at the right edge in one
# n-well on T tapped beside M8
proc vboost::upper_devices {row x_pull y_pull x_pmos y_pmos} {
    set n {-length 0.15 -width 1.0 -body ptap}
    set x_x  [dict get $row x_x]
    set x_en [dict get $row x_en]

    boot::device MB1 switch $x_pull $y_pull {*}$n -fingers 6
    set x [paint::snap [expr {[boot::left [boot::port M7 D]] + 0.15 - [kit::rule licon_diff_encl_end] \
        - [kit::rule licon_size] / 2.0}]]
    boot::device M10 switch $x $y_pull {*}$n -fingers 2
    foreach name {MB1 M10} {
        boot::tie [boot::port $name B] [boot::port $name D]
    }

    set x [paint::snap [expr {$x_x - [lindex [dict get [prim::finger_plan 0 0.15 1] cuts] 1] \
        - [kit::rule licon_size] / 2.0}]]
    boot::device M4 pswitch $x $y_pmos -length 0.15 -width 0.84 -fingers 1 -body ntap
    boot::tie [boot::port M4 B] [boot::port M4 S]
    boot::device M8 pswitch $x_pmos $y_pmos -length 0.15 -width 1.25 -fingers 4 -body ntap
    boot::tie [boot::port M8 B] [boot::port M8 S]
    set x [expr {[boot::left [boot::port M8 box]] - 0.6 \
        - [dict get [prim::finger_plan 0 0.15 2] xtot]}]
    boot::device MC pswitch $x $y_pmos -length 0.15 -width 1.0 -fingers 2 -body none
    set encl [kit::rule nwell_pdiff_encl]
    lassign [boot::port MC box] x1 y1
    lassign [boot::port M8 box] - - x2 y2
    paint::rect nwell [expr {$x1 - $encl}] [expr {$y1 - $encl}] [expr {$x2 + $encl}] [expr {$y2 + $encl}]

    # Inverter gate to the EN riser, drain past it for X
    lassign [boot::port M4 G] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$x_en + 0.15}] $y2
    lassign [boot::port M4 D] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$x_en + 0.85}] $y2

    # Charger source onto the inverter's on VDD
    lassign [boot::port M4 S] x1 y1
    lassign [boot::port MC S] - - x2
    paint::rect m1 $x1 [expr {max($y1, [boot::bottom [boot::port MC S]])}] $x2 [boot::top [boot::port M4 S]]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc build_cell {} {
    set track_gate $boot::track_gate
    set margin [expr {[kit::rule dnwell_nwell_encl] + [kit::rule dnwell_nwell_margin]}]

    # Phase chain from x = 0, island right of it, the capacitor left of both
    set chain_script [list prim::phase_chain -gates $vboost::gates -ports $vboost::ports]
    set chain_width [dict get [vboost::measure $chain_script] width]
    set row [vboost::island_row [expr {$chain_width + 2.6}]]
    set island [boot::place 0 0 [list prim::pwell_island -tap strip -box [list \
        [dict get $row plate] [dict get $row protection]]]]
    lassign [dict get $island B] tap_plate tap_protection
    lassign [dict get $island dnwell] deep_x1 deep_y1 deep_x2 deep_y2
    set loop [dict get $island W]
    set loop_inset [expr {[boot::left $loop] - ($deep_x1 - $margin)}]
    set loop_right [expr {$deep_x2 + $margin - $loop_inset}]

    set chain_y [expr {$deep_y2 + $vboost::chain_lift}]
    set chain [boot::shifted [paint::placed 0 $chain_y [vboost::unnamed] $chain_script] 0 $chain_y]
    set chain_top [expr {$chain_y + [dict get $chain height]}]

    # Devices above the island. The PMOS row sits higher than the switch's,
    # clear of the pull-downs, which this cell's taller chain foot lifts.
    vboost::upper_devices $row {*}[boot::upper_places $row $chain_y $deep_x2 $deep_y2 $margin 0.35]
    set x_x  [dict get $row x_x]
    set x_en [dict get $row x_en]

    # Guard ring round the capacitor's column and the rest, its n-well
    # merged with the island's on the right
    set cb_left [expr {-$vboost::plate_gap - [vboost::column_width]}]
    set pmos_well [expr {[boot::top [boot::port M8 box]] + [kit::rule nwell_pdiff_encl]}]
    set ring_top [paint::snap [expr {max($chain_top + 0.16, $pmos_well + [kit::rule nwell_space])}]]
    set inner [list [expr {$cb_left - 0.3}] [expr {$deep_y1 - $margin}] \
        [expr {$deep_x2 + $margin}] $ring_top]
    set outer [prim::guard_ring -box $inner -type nwell -pin VDD]

    # Bootstrap capacitor, mirrored so that its bottom plate's lead faces
    # the chain
    set cb_x [expr {$cb_left + [vboost::column_width]}]
    set cb_y [boot::bottom $inner]
    set cb [paint::mirrored $cb_x $cb_y {TOP "" BOTTOM ""} \
        [list prim::mim_cap -width $vboost::plate_width -length $vboost::plate_length -lead 0.3]]
    set cb_top_plate [paint::shift [vboost::mirror_box [dict get $cb TOP]] $cb_x $cb_y]
    set cb_lead [paint::shift [vboost::mirror_box [dict get $cb BOTTOM]] $cb_x $cb_y]

    # ------------------------------------------------------------------------
    # Island wiring
    # ------------------------------------------------------------------------

    # Body ties
    boot::tie $tap_plate [boot::port MB2 S]
    paint::rect m1 {*}[lrange [boot::port MB2 S] 0 1] {*}[lrange [boot::port M6 S] 2 3]
    boot::tie $tap_protection [boot::port M7 D]

    # Island n-tap loop onto the ring, and the protection gate onto the loop
    set ring_x [expr {[boot::left $outer] + 0.4}]
    foreach y {-3.0 1.0} {
        paint::rect m1 [expr {$ring_x}] $y [expr {[boot::left $loop] + 0.2}] [expr {$y + 0.4}]
    }
    lassign [boot::port M7 G] - y1 x2 y2
    paint::rect m1 $x2 $y1 [expr {$loop_right - 0.2}] $y2

    # VCM from MB2's lower bus out to the right edge on metal 3
    set y_vcm [boot::mid_y [boot::port MB2 D]]
    set x [boot::mid_x [boot::port MB2 D]]
    boot::stack 1 3 $x $y_vcm
    set x_edge [expr {[boot::right $outer] - 0.5}]
    boot::horizontal m3 $x $x_edge $y_vcm
    paint::port VCM m3 [expr {$x_edge - 0.5}] [expr {$y_vcm - 0.15}] $x_edge [expr {$y_vcm + 0.15}]

    # ------------------------------------------------------------------------
    # Risers and the devices above
    # ------------------------------------------------------------------------

    # X to the inverter drain, B to the pull-down, P to the discharge device
    boot::rise $x_x [boot::mid_y [boot::port M6 D]] [boot::mid_y [boot::port M4 D]]
    set x_b [expr {[boot::right [boot::port M6 S]] - 0.2}]
    set y_b [paint::snap [expr {($deep_y2 + $chain_y) / 2.0}]]
    boot::rise $x_b [boot::mid_y [boot::port MB2 S]] [boot::mid_y [boot::port MB1 S]]
    set x_p [paint::snap [expr {[boot::left [boot::port M7 D]] + 0.15}]]
    boot::rise $x_p [boot::mid_y [boot::port M7 D]] [boot::mid_y [boot::port M10 S]]

    # B under the chain on metal 3 to the capacitor's lead
    boot::via 2 $x_b $y_b
    boot::horizontal m3 [boot::left $cb_lead] $x_b $y_b

    # GATE up the right edge to the capacitor-to-gate PMOS drain, and the
    # charger's gate down onto the gate track
    set gate_x [dict get $row gate_x]
    set y [boot::mid_y [boot::port M8 D]]
    set x [expr {[boot::right [boot::port M8 D]] - 0.15}]
    boot::vertical m2 $gate_x $track_gate [expr {$ring_top - 0.5}]
    boot::horizontal m2 $x $gate_x $y
    boot::via 1 $x $y
    set x [expr {[boot::right [boot::port MC G]] - 0.22}]
    boot::via 1 $x [boot::mid_y [boot::port MC G]]
    boot::vertical m2 $x [boot::mid_y [boot::port MC G]] $track_gate
    paint::port GATE m2 [expr {$gate_x - 0.15}] [expr {$ring_top - 1.0}] \
        [expr {$gate_x + 0.15}] [expr {$ring_top - 0.5}]

    # X on from the inverter drain to the capacitor-to-gate PMOS gate
    set x1 [expr {$x_en + 0.7}]
    set y1 [boot::mid_y [boot::port M4 D]]
    set x2 [expr {[boot::left [boot::port M8 G]] + 0.25}]
    set y2 [boot::mid_y [boot::port M8 G]]
    boot::stack 1 3 $x1 $y1
    boot::stack 1 3 $x2 $y2
    boot::horizontal m3 $x1 $x2 $y1
    boot::vertical m3 $x2 $y1 $y2

    # T: charger drain onto the tap, the PMOS source up to the capacitor
    lassign [boot::port MC D] - y1 x2 y2
    lassign [boot::port M8 B] tx1 ty1 tx2
    paint::rect m1 $x2 $y1 $tx2 $y2
    paint::rect m1 $tx1 $y1 $tx2 $ty1
    set x [expr {[boot::right [boot::port M8 S]] - 0.45}]
    set y [boot::mid_y [boot::port M8 S]]
    boot::stack 1 4 $x $y
    boot::horizontal m4 [expr {[boot::right $cb_top_plate] - 0.3}] $x $y 0.5
    boot::vertical m4 [expr {[boot::right $cb_top_plate] - 0.55}] $y \
        [expr {[boot::top $cb_top_plate] - 0.3}] 0.5

    # ------------------------------------------------------------------------
    # Phases
    # ------------------------------------------------------------------------

    boot::phase_wiring $chain $x_en MB1

    # ------------------------------------------------------------------------
    # Supplies and pins
    # ------------------------------------------------------------------------

    # VDD: ring, chain rail and the sources of the charger and the inverter
    set rail [dict get $chain VDD]
    paint::rect m1 $ring_x [boot::bottom $rail] [expr {[boot::left $rail] + 0.2}] [boot::top $rail]
    lassign [boot::port M4 S] - y1 - y2
    paint::rect m1 [expr {[boot::right $rail] - 0.2}] [expr {max($y1, [boot::bottom $rail])}] \
        [boot::right [boot::port M4 S]] $y2

    # VSS: chain rail to the pull-down sources
    set rail [dict get $chain VSS]
    lassign [boot::port MB1 D] x1 y1
    lassign [boot::port M10 D] - - x2 y2
    paint::rect m1 $x1 $y1 $x2 $y2
    paint::rect m1 [expr {[boot::right $rail] - 0.2}] [boot::bottom $rail] \
        [boot::right [boot::port MB1 B]] [boot::top $rail]

    # VSS also up past the chain's left end to a landing at the top
    set x [expr {[boot::left $rail] - 0.65}]
    set y_land [expr {$ring_top - 0.5}]
    paint::rect m1 [expr {$x - 0.2}] [boot::bottom $rail] [expr {[boot::left $rail] + 0.2}] [boot::top $rail]
    boot::via 1 $x [boot::mid_y $rail]
    boot::vertical m2 $x [boot::mid_y $rail] $y_land
    paint::port VSS m2 [expr {$x - 0.15}] [expr {$y_land - 0.5}] [expr {$x + 0.15}] $y_land
    paint::port PHI m2 {*}[dict get $chain PHI]
    boot::net_label T m1 [boot::port M8 S]
    boot::net_label B m1 [boot::port MB2 S]
}

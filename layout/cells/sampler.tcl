# ============================================================================
# sampler.tcl : differential bottom-plate track-and-hold with trim
# ============================================================================

# The bootstrapped switch and the gate drive of the switches to VCM come
# from their own generators, each built into a cell of its own and placed
# once a side
source [file join [file dirname [file normalize [info script]]] bootswitch.tcl]
rename ::build_cell ::boot::build_cell
source [file join [file dirname [file normalize [info script]]] vcmboost.tcl]
rename ::build_cell ::vboost::build_cell

namespace eval sampler {
    # Hold capacitor array, first row on top
    variable unit 8.35
    variable map {
        {D D D D D D}
        {D P N P N D}
        {D N P N P D}
        {D P N P N D}
        {D N P N P D}
        {D D D D D D}
    }

    # Clock generator: kind, Wn, Wp, Ln, Lp, fingers, NMOS fingers, inputs,
    # output. Input A is the series device at the rail of a NAND2 or NOR2.
    variable clock_gates {
        {inv   0.42 0.84 0.15 0.15 1 1 {CLK}     CLKB}
        {inv   0.84 1.68 0.15 0.15 1 1 {CLKB}    CK}
        {inv   0.42 0.84 0.35 0.35 1 1 {CK}      CKD1}
        {inv   0.42 0.84 0.35 0.35 1 1 {CKD1}    CKD}
        {inv   0.42 0.84 1.0  1.0  1 1 {CKD}     CKH1}
        {inv   0.42 0.84 1.0  1.0  1 1 {CKH1}    CKH2}
        {inv   0.42 0.84 1.0  1.0  1 1 {CKH2}    CKH3}
        {inv   0.42 0.84 1.0  1.0  1 1 {CKH3}    CKH}
        {nand2 0.84 0.84 0.15 0.15 1 1 {CKD CK}  BOTTOMB}
        {inv   2.0  4.0  0.15 0.15 2 2 {BOTTOMB} BOTTOM}
        {inv   0.42 0.84 0.15 0.15 1 1 {CKD}     TRACKB}
        {inv   0.84 1.68 0.15 0.15 1 1 {TRACKB}  TRACK}
        {nor2  0.42 1.68 0.15 0.15 1 1 {CK CKH}  HOLDA}
        {inv   0.42 0.84 0.15 0.15 1 1 {HOLDA}   HOLDB}
        {inv   1.0  2.0  0.15 0.15 1 1 {HOLDB}   HOLD}
    }
    variable clock_ports {CLK BOTTOM TRACK HOLD}

    # Trim driver of one bit: the bit gates the track phase, which falls
    # once the bottom plate switches are off
    variable trim_gates {
        {nand2 0.42 0.42 0.15 0.15 1 1 {TRIM TRACK} DUMMYB}
        {inv   0.42 0.84 0.15 0.15 1 1 {DUMMYB}     DUMMY}
    }
    variable trim_ports {TRIM TRACK DUMMY}

    # Common row of every gate, so that rails and wells run through
    variable row_n 1.0
    variable row_p 2.0

    # Trim bits from the axis outwards: bit, dummy units
    variable bits {0 1 1 2 2 4 3 8}
    variable trim_width 0.86

    # Switches to VCM: width, fingers
    variable bottom_switch {1.5 12}
    variable reset_switch  {1.5 2}

    # Array ring and the gap left inside it
    variable ring_space 1.0

    # Bundle up each side, from the array outwards, and the held node's
    # drop this far outside the first P track
    variable x_track -48.6
    variable x_vss   -49.6
    variable x_vdd   -50.6
    variable x_top   -51.6
    variable x_pin   -52.6
    variable drop    4.0

    # Bootstrapped switch cells either side of the axis, this far apart
    variable boot_gap 4.0

    # Gate drive cells under the gate row, this far apart and this far
    # below it, the bottom plate's on the left and the reset's mirrored on
    # the right; the channel between holds the phase lines and VCM below them
    variable boost_gap   4.0
    variable boost_drop  2.6
    variable level_phase -0.9
    variable level_vcm   -1.7

    # Ports of every primitive, none labelled in this cell
    variable unnamed {S "" D "" G "" B "" W "" A "" Y "" VDD "" VSS "" CLK ""
                      BOTTOM "" TRACK "" HOLD "" TRIM "" DUMMY ""
                      TOPP "" BOTP "" TOPN "" BOTN ""}

    # Geometry found while building, by name
    variable found [dict create]
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc sampler::keep {key value} {
    variable found
    dict set found $key $value
    return $value
}

proc sampler::get {key} {
    variable found
    return [dict get $found $key]
}

# Primitive at dx dy with its ports unlabelled; returns its ports in the
# caller's frame
proc sampler::place {dx dy script} {
    variable unnamed
    set ports [paint::placed $dx $dy $unnamed $script]
    return [boot::shifted $ports $dx $dy]
}

# Result of a primitive drawn in a scratch cell, for its sizes
proc sampler::measure {script} {
    variable unnamed
    set saved [list $paint::next_port $paint::ports $prim::wells $prim::rings]
    load sampler_scratch -silent
    select top cell
    erase
    set result [paint::placed 0 0 $unnamed $script]
    select top cell
    erase
    load $::env(CELL) -silent
    lassign $saved paint::next_port paint::ports prim::wells prim::rings
    return $result
}

proc sampler::net_label {name layer box} {
    paint::place_box {*}$box
    magic::label $name c $layer
}

proc sampler::mirror {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# Box of the left copy of a placed cell, in this cell's coordinates
proc sampler::cell_box {prefix box} {
    lassign $box x1 y1 x2 y2
    set dx [get ${prefix}_dx]
    set dy [get ${prefix}_dy]
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc sampler::cell_pin {prefix name} {
    return [cell_box $prefix [lindex [dict get [get ${prefix}_pins] $name] 0]]
}

# Keep a cell just built: its pins, rings, wells and bounding box
proc sampler::keep_cell {prefix} {
    keep ${prefix}_pins  $paint::ports
    keep ${prefix}_rings $prim::rings
    keep ${prefix}_wells $prim::wells
    set prim::rings {}
    set prim::wells {}
    select top cell
    set step [kit::rule grid]
    keep ${prefix}_bbox [lmap value [box values] {expr {$value * $step}}]
}

# Place a kept cell either side of the axis, gap apart with its bottom at
# y and the right copy mirrored, and note its rings and wells in this
# cell's coordinates
proc sampler::place_pair {prefix cell gap y} {
    lassign [get ${prefix}_bbox] bx1 by1 bx2 by2
    keep ${prefix}_dx [expr {-$gap / 2.0 - $bx2}]
    keep ${prefix}_dy [expr {$y - $by1}]
    set width [expr {$bx2 - $bx1}]
    foreach x [list [expr {-$gap / 2.0 - $width}] [expr {$gap / 2.0}]] mirrored {0 1} {
        set x [paint::units $x]
        set yy [paint::units $y]
        box values $x $yy $x $yy
        getcell $cell
        if {$mirrored} {
            sideways
        }
    }
    foreach ring [get ${prefix}_rings] {
        lassign $ring pin type
        set inner [cell_box $prefix [lrange $ring 2 5]]
        set outer [cell_box $prefix [lrange $ring 6 9]]
        prim::note_ring $pin $type $inner $outer
        prim::note_ring $pin $type [mirror $inner] [mirror $outer]
    }
    foreach well [get ${prefix}_wells] {
        lassign $well kind box
        lappend prim::wells [list $kind [cell_box $prefix $box]] [list $kind [mirror [cell_box $prefix $box]]]
    }
}

# ----------------------------------------------------------------------------
# Bootstrapped switch cell
# ----------------------------------------------------------------------------

# Build the cell without its gate strap, which this cell draws, and keep
# its pins, ring and wells
proc sampler::build_boot {} {
    set boot::gate_strap 0
    paint::new_cell bootswitch
    boot::build_cell
    keep boot_strap $boot::strap_box
    keep_cell boot
}

# ----------------------------------------------------------------------------
# Gate drive cells
# ----------------------------------------------------------------------------

# Build the cell and keep it. The switch's device boxes are kept aside,
# because this cell's generator shares their store.
proc sampler::build_boost {} {
    set kept $boot::devices
    set boot::devices [dict create]
    paint::new_cell vcmboost
    vboost::build_cell
    set boot::devices $kept
    keep_cell boost
}

# ----------------------------------------------------------------------------
# Gate row, island and array
# ----------------------------------------------------------------------------

# Clock generator on the axis; returns its ports
proc sampler::clock_row {} {
    variable clock_gates
    variable clock_ports
    variable row_n
    variable row_p
    set script [list prim::phase_chain -gates $clock_gates -ports $clock_ports \
        -nrow $row_n -prow $row_p]
    set width [dict get [measure $script] width]
    set x [keep clock_left [paint::snap [expr {-$width / 2.0}]]]
    return [keep clock [place $x 0 $script]]
}

# Channel levels over the gate row and the height of the switch row, whose
# deep n-well keeps the kit's space from the gate row's n-well
proc sampler::heights {} {
    set top [dict get [get clock] height]
    keep level_track  [expr {$top + 0.6}]
    keep level_hold   [expr {$top + 1.4}]
    keep level_bottom [expr {$top + 2.2}]
    keep level_top    [expr {$top + 3.0}]
    set well_top [lindex [dict get [get clock] VDD] 3]
    set bar [expr {-[dict get [prim::bus_stack 1.0 0.5] bar_bot]}]
    set below [expr {$bar + [tap::width] + [kit::rule diff_space] + [kit::rule pwell_margin] \
        + [kit::rule dnwell_hole_encl]}]
    set row [expr {max($well_top + [kit::rule nwell_dnwell_space] + $below, [get level_top] + 2.2)}]
    keep switch_row [paint::snap [expr {$row + 0.1}]]
}

# Places of the switches to VCM on the P side: reset switch next to the
# axis, bottom plate switch outside it; returns their boxes
proc sampler::switch_places {} {
    variable bottom_switch
    variable reset_switch
    lassign $bottom_switch wb fb
    lassign $reset_switch wr fr
    set reset  [measure [list prim::switch -width $wr -length 0.15 -fingers $fr -body none]]
    set bottom [measure [list prim::switch -width $wb -length 0.15 -fingers $fb -body none]]
    set x_reset  [expr {-0.5 - [dict get $reset xtot]}]
    set x_bottom [expr {$x_reset - 0.8 - [dict get $bottom xtot]}]
    keep x_reset $x_reset
    keep x_bottom $x_bottom
    set y [get switch_row]
    set boxes {}
    foreach ports [list $reset $bottom] x [list $x_reset $x_bottom] {
        set box [paint::shift [dict get $ports box] $x $y]
        lappend boxes $box [mirror $box]
    }
    return $boxes
}

# Island of the switches to VCM on the axis: one p-well with a p-tap loop
# on VCM, in a deep n-well tied to VDD
proc sampler::island {} {
    set span [prim::bounds [switch_places]]
    return [keep island [prim::pwell_island_paint [list $span] loop]]
}

# Common-centroid array in its p-tap ring; the bottom plates leave past
# the ring at either end, P on the left and N on the right
proc sampler::array {} {
    variable unit
    variable map
    variable ring_space
    variable drop
    variable unnamed
    set w [tap::width]
    # Ring clear of the island's n-well, which runs half its ring past the tap
    set ring_bottom [expr {[lindex [dict get [get island] W] 3] + 0.7}]
    set y0 [expr {$ring_bottom + $w + $ring_space}]
    set script [list prim::mim_array -unit $unit -rows 6 -columns 6 -map $map -trim 1]
    lassign [measure $script] xend ytop buses

    # Array off centre, so that the P bus ends as far right of the axis as
    # the N bus starts left of it and both held nodes' buses are as long
    lassign [dict get $buses P] - p_start p_end
    lassign [dict get $buses N] - n_start n_end
    set x0 [paint::snap [expr {-($p_end + $n_start) / 2.0}]]
    paint::placed $x0 $y0 $unnamed [list {*}$script -placement [file join $::env(OUT) $::env(CELL).map]]
    keep array_top [expr {$y0 + $ytop}]

    # Ring
    set inner [list [expr {$x0 - $ring_space}] [expr {$y0 - $ring_space}] \
                    [expr {$x0 + $xend + $ring_space}] [expr {$y0 + $ytop + $ring_space}]]
    set outer [keep ring [prim::guard_ring -box $inner -type ptap -pin VSS]]

    # Buses as the array draws them: bottom plates on metal 3 below it in
    # the order P N D downwards, top plates on metal 4 at its right in the
    # order P D N outwards
    set bus   1.0
    set gap   [kit::rule m3_space]
    set clear [kit::rule capm_m3_space]
    set e3    [kit::rule capm_m3_encl]
    set wide  [kit::rule m3_wide_space]
    set band  [expr {3 * 0.5 + 2 * $gap}]
    set px    [expr {$unit + $clear + $band + $wide + $e3}]
    set xr    [expr {$px - $unit + 5 * $px + $unit + $e3 + $wide}]
    foreach letter {P N D} {
        keep bus_$letter [expr {$y0 + [lindex [dict get $buses $letter] 0]}]
    }
    foreach letter {P D N} k {0 1 2} {
        keep top_$letter [expr {$x0 + $xr + $k * ($bus + $gap) + $bus / 2.0}]
    }
    set x_right [expr {$x0 + $xend}]

    # Dummy plates onto the ring at both ends
    set y [get bus_D]
    foreach x_end [list $x0 $x_right] x_via [list [expr {[lindex $outer 0] + $w / 2.0}] \
                                                  [expr {[lindex $outer 2] - $w / 2.0}]] {
        boot::horizontal m3 $x_end $x_via $y $bus
        boot::stack 1 3 $x_via $y
    }

    # Held nodes down through the ring, P under the dummy column and N on
    # its mirror line
    set x_exit [paint::snap [expr {$x0 + $p_start - $drop}]]
    boot::horizontal m3 $x_exit [expr {$x0 + $p_start}] [get bus_P] $bus
    boot::horizontal m3 [expr {$x0 + $n_end}] [expr {-$x_exit}] [get bus_N] $bus
    keep exit_x $x_exit
}

# ----------------------------------------------------------------------------
# One side, drawn as P and mirrored for N
# ----------------------------------------------------------------------------

proc sampler::side {side} {
    variable trim_gates
    variable trim_ports
    variable row_n
    variable row_p
    variable bits
    variable trim_width
    variable bottom_switch
    variable reset_switch
    variable x_track
    variable x_vss
    variable x_vdd
    variable x_top
    variable x_pin
    set switch_row   [get switch_row]
    set track_level [get level_track]
    set hold_level  [get level_hold]
    set bottom_level   [get level_bottom]
    set top_level   [get level_top]
    set y_held  [expr {$switch_row + [lindex [dict get [prim::bus_stack 1.0 0.5] lower] 0] + 0.25}]
    set x_exit  [get exit_x]
    set ring    [get ring]
    set vss_y   [boot::mid_y [dict get [get clock] VSS]]
    set vdd_y   [boot::mid_y [dict get [get clock] VDD]]

    # ------------------------------------------------------------------------
    # Trim columns: driver in the gate row, dummy above it
    # ------------------------------------------------------------------------

    set chain_script [list prim::phase_chain -gates $trim_gates -ports $trim_ports \
        -nrow $row_n -prow $row_p]
    set chain_width [dict get [measure $chain_script] width]
    set x [expr {[get clock_left] - 2.0}]
    set dummy_left $x
    set drain_x {}
    foreach {bit units} $bits {
        set dummy_script [list prim::dummy -width $trim_width -length 0.15 \
            -fingers [expr {2 * $units}] -body ptap]
        set dummy [measure $dummy_script]
        set chain [measure $chain_script]
        set riser [boot::mid_x [dict get $chain DUMMY]]
        set strap [boot::mid_x [dict get $dummy G]]
        set right [expr {[dict get $dummy xtot] + 0.61}]

        # Chain against the last one unless the dummies would touch
        set cx [expr {$x - $chain_width}]
        set dx [paint::snap [expr {$cx + $riser - $strap}]]
        set over [expr {$dx + $right - ($dummy_left - 0.6)}]
        if {$over > 0} {
            set cx [paint::snap [expr {$cx - $over}]]
            set dx [paint::snap [expr {$dx - $over}]]
        }
        set chain [place $cx 0 $chain_script]
        set dummy [place $dx $switch_row $dummy_script]
        set x $cx
        set dummy_left [lindex [dict get $dummy box] 0]

        # Dummy gate straight up from its driver
        set rx [boot::mid_x [dict get $chain DUMMY]]
        set gy [boot::mid_y [dict get $dummy G]]
        boot::vertical m2 $rx [lindex [dict get $chain DUMMY] 1] $gy
        boot::via 1 $rx $gy

        # Both plates of the dummy on the held node, body up to the ring
        lassign [dict get $dummy D] x1 y1 x2 y2
        boot::stack 1 3 [expr {($x1 + $x2) / 2.0}] $y_held
        lappend drain_x [expr {($x1 + $x2) / 2.0}]
        lassign [dict get $dummy B] x1 y1 x2 y2
        paint::rect m1 $x1 [expr {$y2 - 0.1}] $x2 [expr {[lindex $ring 1] + 0.1}]

        # Track phase in, trim bit as the pin
        set tx [boot::mid_x [dict get $chain TRACK]]
        boot::vertical m2 $tx [lindex [dict get $chain TRACK] 1] $track_level
        boot::via 2 $tx $track_level
        paint::port TRIM$side$bit m2 {*}[dict get $chain TRIM]
    }
    keep row_left_$side $x

    # ------------------------------------------------------------------------
    # Switches to VCM
    # ------------------------------------------------------------------------

    lassign $bottom_switch wb fb
    lassign $reset_switch wr fr
    set reset  [place [get x_reset] $switch_row \
        [list prim::switch -width $wr -length 0.15 -fingers $fr -body none]]
    set bottom [place [get x_bottom] $switch_row \
        [list prim::switch -width $wb -length 0.15 -fingers $fb -body none]]
    foreach ports [list $reset $bottom] {
        lassign [dict get $ports S] x1 y1 x2 y2
        paint::rect m1 $x1 $y1 $x2 [expr {$y2 + [kit::rule diff_space] + 0.1}]
    }

    # Held node from the bottom plate switch over the dummies to the exit
    lassign [dict get $bottom D] x1 y1 x2 y2
    set x_held [expr {$x1 + 0.3}]
    boot::stack 1 3 $x_held $y_held
    boot::horizontal m3 [tcl::mathfunc::min $x_exit {*}$drain_x] $x_held $y_held 0.5

    # Up through the ring and under the dummy bus on metal 2
    set y_hop [expr {[lindex $ring 1] - 0.6}]
    boot::vertical m3 $x_exit $y_held $y_hop 0.5
    boot::via 2 $x_exit $y_hop
    boot::vertical m2 $x_exit $y_hop [get bus_$side]
    boot::via 2 $x_exit [get bus_$side]
    paint::port OUT$side m3 [expr {$x_exit - 0.25}] [expr {$y_held + 1.0}] \
        [expr {$x_exit + 0.25}] [expr {$y_held + 1.5}]

    # Gates down to their boosted phases, the bottom plate's line out to
    # the riser of its gate drive
    lassign [dict get $bottom G] x1 y1 x2 y2
    set x [expr {$x2 - 0.3}]
    boot::via 1 $x [boot::mid_y [dict get $bottom G]]
    boot::vertical m2 $x [boot::mid_y [dict get $bottom G]] $bottom_level
    boot::via 2 $x $bottom_level
    set x_riser [boot::mid_x [cell_pin boost GATE]]
    boot::horizontal m3 [expr {min($x, $x_riser)}] 0 $bottom_level 0.4
    set x [boot::mid_x [dict get $reset G]]
    boot::via 1 $x [boot::mid_y [dict get $reset G]]
    boot::vertical m2 $x [boot::mid_y [dict get $reset G]] $hold_level
    boot::via 2 $x $hold_level
    keep hold_x $x

    # Top plate from the reset switch out to the bundle
    set x [boot::mid_x [dict get $reset D]]
    boot::stack 1 4 $x $y_held
    boot::vertical m4 $x $y_held $top_level 0.5
    boot::horizontal m4 $x $x_top $top_level 0.5

    # Island n-tap on VDD, from the gate row in the gap by the clock row
    set w [dict get [get island] W]
    set xv [expr {[get clock_left] - 1.0}]
    set yw [expr {[lindex $w 1] + 0.6}]
    boot::via 1 $xv $vdd_y
    boot::vertical m2 $xv $vdd_y $yw
    boot::horizontal m2 $xv [boot::mid_x $w] $yw
    boot::via 1 [boot::mid_x $w] $yw

    # ------------------------------------------------------------------------
    # Bundle up the side
    # ------------------------------------------------------------------------

    set y_out [expr {$side eq "P" ? [get y_top_P] : [get y_top_N]}]
    set clk [cell_pin boot CLK]
    set y_clk [expr {[lindex [get boot_bbox] 3] + [get boot_dy] + 0.9}]
    set vss [cell_pin boot VSS]
    set y_vss [boot::mid_y $vss]
    # VDD onto the cell's ring where no pin of the cell leaves
    set y_vdd [expr {[get boot_dy] + 10.0}]

    # Track phase
    boot::horizontal m3 $x_track 0 $track_level 0.4
    boot::vertical m3 $x_track $track_level $y_clk 0.4
    boot::horizontal m3 $x_track [boot::mid_x $clk] $y_clk 0.4
    boot::via 2 [boot::mid_x $clk] $y_clk
    boot::vertical m2 [boot::mid_x $clk] [lindex $clk 1] $y_clk

    # Supplies: gate row rails to the switch cell and the array ring
    boot::stack 1 3 $x_vss $vss_y
    boot::vertical m3 $x_vss $vss_y $y_vss 0.5
    set x [expr {[lindex $vss 0] + 0.45}]
    boot::via 1 $x $y_vss
    boot::horizontal m2 $x_vss $x $y_vss
    boot::via 2 $x_vss $y_vss
    set y [paint::snap [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]]
    boot::stack 1 3 $x_vss $y
    boot::horizontal m1 $x_vss [expr {[lindex $ring 0] + 0.1}] $y 0.4

    boot::stack 1 3 $x_vdd $vdd_y
    boot::vertical m3 $x_vdd $vdd_y $y_vdd 0.5
    set ring_x [lindex [lindex [get boot_rings] 0] 6]
    boot::horizontal m1 $x_vdd [expr {$ring_x + [get boot_dx] + 0.4}] $y_vdd 0.4
    boot::stack 1 3 $x_vdd $y_vdd

    # Gate drive cell: VSS from the bundle over the channel, VDD from the
    # bundle onto its ring
    variable level_vcm
    set pin [cell_pin boost VSS]
    set px [boot::mid_x $pin]
    boot::vertical m3 $x_vss $vss_y $level_vcm 0.5
    boot::horizontal m3 $x_vss $px $level_vcm
    boot::vertical m3 $px $level_vcm [boot::mid_y $pin]
    boot::via 2 $px [boot::mid_y $pin]
    set ring [lindex [get boost_rings] 0]
    set outer [cell_box boost [lrange $ring 6 9]]
    set y [paint::snap [expr {([lindex $outer 1] + [lindex $outer 3]) / 2.0}]]
    boot::vertical m3 $x_vdd $vdd_y $y 0.5
    boot::stack 1 3 $x_vdd $y
    boot::horizontal m1 $x_vdd [expr {[lindex $outer 0] + 0.2}] $y 0.4
    net_label VDD m1 [cell_pin boost VDD]

    # Top plate up the side to its line over the array
    boot::vertical m4 $x_top $top_level $y_out 0.5

    # ------------------------------------------------------------------------
    # Switch cell: input, output, gate strap and probed nets
    # ------------------------------------------------------------------------

    lassign [cell_pin boot IN] x1 y1 x2 y2
    set y [boot::mid_y [list $x1 $y1 $x2 $y2]]
    boot::horizontal m2 $x_pin [expr {$x1 + 0.3}] $y 0.4
    paint::port IN$side m2 [expr {$x_pin - 0.2}] [expr {$y - 0.2}] [expr {$x_pin + 0.6}] [expr {$y + 0.2}]

    lassign [cell_box boot [boot::port M11 D]] x1 y1 x2 y2
    set x [keep drop_x [expr {$x1 + 0.15}]]
    boot::vertical m2 $x [expr {($y1 + $y2) / 2.0}] $y_out
    boot::stack 2 4 $x $y_out

    set strap [cell_box boot [get boot_strap]]
    paint::rect m2 {*}$strap
    lassign $strap x1 y1 x2 y2
    net_label XBOOT${side}_GATE m2 [list $x2 $y1 [expr {$x2 + 0.3}] $y2]
    net_label XBOOT${side}_CTOP m1 [cell_box boot [boot::port M8 S]]
    net_label XBOOT${side}_CBOTTOM m1 [cell_box boot [boot::port M9 S]]
    net_label VDD m1 [cell_pin boot VDD]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc build_cell {} {
    sampler::build_boot
    sampler::build_boost
    paint::new_cell sampler
    lassign [sampler::get boost_bbox] - by1 - by2
    sampler::place_pair boost vcmboost $sampler::boost_gap \
        [expr {-$sampler::boost_drop - ($by2 - $by1)}]

    # Gate row, switch island and array with its ring
    set clock [sampler::clock_row]
    sampler::heights
    set island [sampler::island]
    sampler::array
    set ring [sampler::get ring]
    set y_top_p [expr {[lindex $ring 3] + 1.0}]
    sampler::keep y_top_P $y_top_p
    sampler::keep y_top_N [expr {$y_top_p + 1.2}]
    sampler::keep boot_bottom [expr {$y_top_p + 2.7}]
    sampler::place_pair boot bootswitch $sampler::boot_gap [sampler::get boot_bottom]

    # Both sides
    paint::placed 0 0 {} {sampler::side P}
    paint::mirrored 0 0 {} {sampler::side N}

    # Rails and n-well through the gate row
    set x1 [expr {$sampler::x_vdd - 0.3}]
    lassign [dict get $clock VSS] - y1 - y2
    paint::rect m1 $x1 $y1 [expr {-$x1}] $y2
    lassign [dict get $clock VDD] - y1 - y2
    paint::rect m1 $x1 $y1 [expr {-$x1}] $y2
    set left [sampler::get row_left_P]
    set foot [expr {$prim::gate_rail + [kit::rule m1_space] + [kit::rule m1_mcon_encl_end] \
        + [kit::rule licon_size] + [kit::rule licon_poly_encl_end] + [kit::rule poly_space] \
        + [kit::rule poly_endcap]}]
    set well [expr {$y2 - $foot - $sampler::row_p - [kit::rule nwell_pdiff_encl]}]
    paint::rect nwell $left $well [expr {-$left}] $y2

    # Track phase up to its level
    set box [dict get $clock TRACK]
    set x [boot::mid_x $box]
    set y [sampler::get level_track]
    boot::vertical m2 $x [lindex $box 1] $y
    boot::via 2 $x $y

    # Bottom plate and hold phases down over the gate row to the gate drive
    # cells, the bottom plate's on the left and the hold's on the right
    set phi [sampler::cell_pin boost PHI]
    set y_phase $sampler::level_phase
    foreach net {BOTTOM HOLD} sign {1 -1} {
        set box [dict get $clock $net]
        set x [boot::mid_x $box]
        set px [expr {$sign * [boot::mid_x $phi]}]
        boot::via 2 $x [boot::mid_y $box]
        boot::vertical m3 $x [boot::mid_y $box] $y_phase
        boot::horizontal m3 $x $px $y_phase
        boot::vertical m3 $px $y_phase [boot::mid_y $phi]
        boot::via 2 $px [boot::mid_y $phi]
    }

    # Boosted phases up over the gate row on metal 4 to their levels, the
    # hold's line as wide as the bottom plate's
    set gate [sampler::cell_pin boost GATE]
    set gy [boot::mid_y $gate]
    foreach net {BOTTOMG HOLDG} sign {1 -1} level {level_bottom level_hold} {
        set x [expr {$sign * [boot::mid_x $gate]}]
        set y [sampler::get $level]
        boot::stack 2 4 $x $gy
        boot::vertical m4 $x $gy $y 0.4
        boot::via 3 $x $y
        sampler::net_label $net m3 [list [expr {$x - 0.15}] [expr {$y - 0.15}] \
            [expr {$x + 0.15}] [expr {$y + 0.15}]]
    }
    set reach [expr {max([sampler::get hold_x], abs([boot::mid_x $gate]))}]
    boot::horizontal m3 [expr {-$reach}] $reach [sampler::get level_hold] 0.4

    # VCM down the axis on metal 4 to a line over both gate drive cells
    set vcm [sampler::cell_pin boost VCM]
    set vx [expr {[lindex $vcm 2] - 0.15}]
    set loop [lindex [dict get $island B] 0]
    set y_loop [expr {[lindex $loop 1] + 0.3}]
    boot::stack 1 4 0 $y_loop
    boot::vertical m4 0 $sampler::level_vcm $y_loop 0.4
    boot::via 3 0 $sampler::level_vcm
    boot::horizontal m3 $vx [expr {-$vx}] $sampler::level_vcm
    foreach sign {1 -1} {
        boot::vertical m3 [expr {$sign * $vx}] $sampler::level_vcm [boot::mid_y $vcm]
    }

    # Top plate lines over the array, N above P, each as long as the other
    set y_p [sampler::get y_top_P]
    set y_n [sampler::get y_top_N]
    set top [sampler::get array_top]
    boot::vertical m4 [sampler::get top_P] $top $y_p 1.0
    boot::vertical m4 [sampler::get top_N] $top $y_n 1.0
    boot::horizontal m4 $sampler::x_top [sampler::get top_P] $y_p 0.5
    boot::horizontal m4 [expr {-[sampler::get top_P]}] [expr {-$sampler::x_top}] $y_n 0.5
    sampler::net_label TOPP m4 [list -10 [expr {$y_p - 0.2}] -9 [expr {$y_p + 0.2}]]
    sampler::net_label TOPN m4 [list 44 [expr {$y_n - 0.2}] 45 [expr {$y_n + 0.2}]]

    # Pins on the axis
    paint::port CLK m2 {*}[dict get $clock CLK]
    lassign [dict get $clock VDD] x1 y1 x2 y2
    paint::port VDD m1 -1.0 $y1 1.0 $y2
    paint::port VCM m1 {*}[lindex [dict get $island B] 0]
}

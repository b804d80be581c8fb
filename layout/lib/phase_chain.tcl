# ============================================================================
# phase_chain.tcl : clock-phase gate chain of the bootstrapped switch
# ============================================================================

namespace eval prim {
    # Gates in row order: kind, Wn, Wp, Ln, Lp, fingers, NMOS fingers,
    # inputs A, B and the clamp input C, output. A takes the PMOS next to
    # VDD in a NOR2; a NOR2 given C is clamped.
    variable phase_gates {
        {inv   0.42 0.84 0.15 0.15 1 1 {CLK}    CKB}
        {inv   0.84 1.68 0.15 0.15 1 1 {CKB}    CK}
        {inv   0.42 0.84 0.15 0.35 1 1 {CK}     CKD1}
        {inv   0.42 0.84 0.35 0.35 1 1 {CKD1}   CKD}
        {nor2  0.84 3.36 0.15 0.15 2 2 {CKD CK CKB} HOLDD}
        {inv   0.42 6.0  0.15 0.15 3 1 {HOLDD}  PHT}
        {inv   3.0  6.0  0.15 0.15 3 3 {PHT}    PHH}
        {inv   0.84 0.84 0.15 0.15 1 1 {PHH}    EN}
        {inv   0.42 0.84 0.3  0.3  1 1 {EN}     END1}
        {inv   0.84 1.68 0.3  0.3  1 1 {END1}   END}
        {nand2 1.0  1.0  0.15 0.15 1 1 {CK END} PU}
        {nor2  0.84 3.36 0.15 0.15 2 2 {CK EN}  PD}
    }

    # Nets brought out on metal 2 at the top edge
    variable phase_ports {CLK CK PU PD PHT PHH EN}
}

# Left and right edge of the via 1 centred in a landing
proc prim::phase_via_x {box} {
    lassign $box x1 - x2
    set vx1 [expr {($x1 + $x2 - [kit::rule via1_size]) / 2.0}]
    return [list $vx1 [expr {$vx1 + [kit::rule via1_size]}]]
}

# Via 1 in a landing and metal 2 from it up to y2
proc prim::phase_drop {box y2} {
    set via  [kit::rule via1_size]
    set vend [kit::rule via1_metal_end]
    lassign [phase_via_x $box] vx1 vx2
    set vy1 [expr {([lindex $box 1] + [lindex $box 3] - $via) / 2.0}]
    paint::rect via1 $vx1 $vy1 $vx2 [expr {$vy1 + $via}]
    paint::rect m2 $vx1 [expr {$vy1 - $vend}] $vx2 $y2
}

# Metal 1 track index of each net with more than one landing: the first
# free track from the row up, nets taken from the left
proc prim::phase_tracks {landings} {
    set vend  [kit::rule via1_metal_end]
    set space [kit::rule m1_space]
    set spans {}
    dict for {net boxes} $landings {
        if {[llength $boxes] > 1} {
            set xs [concat {*}[lmap box $boxes {phase_via_x $box}]]
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - $vend}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $vend}]]
        }
    }
    set ends {}
    set tracks [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net tx1 tx2
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $space > $tx1} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $tx2
        } else {
            lset ends $k $tx2
        }
        dict set tracks $net [list $k $tx1 $tx2]
    }
    return $tracks
}

# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

# Chain geometry
#   the gates abut on one rail pair, VSS at the bottom. Every net with a
#   load runs on a metal 1 track above the VDD rail, reached by metal 2 from
#   each landing. Each port net rises on metal 2 from its driver's output
#   (CLK from its input) past the tracks to the top edge, where its port is
#   a landing for one via 1, so a block above can take every phase on metal 2
#   without entering the chain. VDD and VSS are the rails over the whole
#   width. The gates, the port nets and the least row spans can be given;
#   by default they are the bootstrapped switch's. Returns the port boxes,
#   the width and the height.
proc prim::phase_chain {args} {
    variable phase_gates
    variable phase_ports
    set p [options phase_chain [list gates $phase_gates ports $phase_ports nrow 0 prow 0] $args]
    set gates [dict get $p gates]
    set port_nets [dict get $p ports]
    set via   [kit::rule via1_size]
    set vend  [kit::rule via1_metal_end]
    set space [kit::rule m1_space]

    # Row spans: the widest finger of each side, or the row asked for
    set nrow [number phase_chain nrow [dict get $p nrow]]
    set prow [number phase_chain prow [dict get $p prow]]
    foreach gate $gates {
        lassign $gate kind wn wp ln lp nf nfn
        set nrow [expr {max($nrow, $wn / $nfn)}]
        set prow [expr {max($prow, $wp / $nf)}]
    }
    set nrow [paint::snap $nrow]
    set prow [paint::snap $prow]

    # Gates, unlabelled, with their landings collected by net
    set x 0.0
    set landings [dict create]
    set risers   [dict create]
    foreach gate $gates {
        lassign $gate kind wn wp ln lp nf nfn inputs output
        set nets [dict create Y $output]
        foreach port {A B C} net $inputs {
            if {$net ne ""} {
                dict set nets $port $net
            }
        }
        set clamp [dict exists $nets C]
        set gate_ports [paint::placed $x 0 {A "" B "" C "" Y "" VDD "" VSS ""} [list prim::gate \
            -kind $kind -wn $wn -wp $wp -ln $ln -lp $lp -fingers $nf -nfingers $nfn \
            -nrow $nrow -prow $prow -clamp $clamp]]
        dict for {port net} $nets {
            set box [paint::shift [dict get $gate_ports $port] $x 0]
            dict lappend landings $net $box
            if {$port eq "Y" || ![dict exists $risers $net]} {
                dict set risers $net $box
            }
        }
        set x [expr {$x + [dict get $gate_ports width]}]
        set row   [dict get $gate_ports height]
        set vdd_y [lindex [dict get $gate_ports VDD] 1]
        set vss_y [lindex [dict get $gate_ports VSS] 3]
    }
    set width $x

    # Tracks, then the top edge one via landing above the highest
    set tracks [phase_tracks $landings]
    set levels [lmap {net track} $tracks {lindex $track 0}]
    set count [expr {[llength $levels] ? [tcl::mathfunc::max {*}$levels] + 1 : 0}]
    set top [expr {$row + $count * ($space + $via) + $space + $via + 2 * $vend}]

    # Drops to the tracks, and the port risers to the top edge
    set ports [dict create width $width height $top \
        VDD [list 0 $vdd_y $width $row] VSS [list 0 0 $width $vss_y]]
    dict for {net boxes} $landings {
        set riser [expr {$net in $port_nets ? [dict get $risers $net] : ""}]
        set ty1 ""
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] k tx1 tx2
            set ty1 [expr {$row + $space + $k * ($via + $space)}]
            paint::rect m1 $tx1 $ty1 $tx2 [expr {$ty1 + $via}]
        }
        foreach box $boxes {
            lassign [phase_via_x $box] vx1 vx2
            if {$box eq $riser} {
                phase_drop $box $top
                dict set ports $net [list $vx1 [expr {$top - $via - 2 * $vend}] $vx2 $top]
            } elseif {$ty1 ne ""} {
                phase_drop $box [expr {$ty1 + $via + $vend}]
            }
            if {$ty1 ne ""} {
                paint::rect via1 $vx1 $ty1 $vx2 [expr {$ty1 + $via}]
            }
        }
    }
    foreach net $port_nets {
        paint::port $net m2 {*}[dict get $ports $net]
    }
    paint::port VDD m1 {*}[dict get $ports VDD]
    paint::port VSS m1 {*}[dict get $ports VSS]
    return $ports
}

# ============================================================================
# mim_array.tcl : common-centroid MiM unit array with dummy ring
# ============================================================================

namespace eval prim {
    # Net of each side letter: top plate, bottom plate
    variable mim_nets {P {TOPP BOTP} N {TOPN BOTN} D {DUMMY DUMMY}}
    # Track order nearest the unit first, reversed in every odd channel
    variable mim_tracks {P D N}
}

# Map checks: equal rows of P, N and D, both sides present
proc prim::mim_map {map rows columns} {
    if {[llength $map] != $rows} {
        error "mim_array: map has [llength $map] rows, expected $rows"
    }
    set count [dict create P 0 N 0 D 0]
    set index 0
    foreach row $map {
        if {[llength $row] != $columns} {
            error "mim_array: map row $index has [llength $row] units, expected $columns"
        }
        foreach letter $row {
            if {![dict exists $count $letter]} {
                error "mim_array: map row $index holds '$letter' (P, N or D)"
            }
            dict incr count $letter
        }
        incr index
    }
    foreach side {P N} {
        if {[dict get $count $side] == 0} {
            error "mim_array: map has no $side unit"
        }
    }
    return $count
}

# Placement file: the map as placed, first row on top
proc prim::mim_placement {path map} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# [file tail $path] : unit map placed by prim::mim_array, top row first"
    puts $handle "size [llength $map] [llength [lindex $map 0]]"
    foreach row $map {
        puts $handle [join $row " "]
    }
    puts $handle "end"
    close $handle
}

# One plate of w x l at x y: metal 3 bottom plate, MiM layer, a contact of
# cw x cl at its centre and the metal 4 over that contact; returns the
# contact box
proc prim::mim_plate {x y w l cw cl} {
    set e3 [kit::rule capm_m3_encl]
    set e4 [kit::rule via3_m4_encl]
    paint::rect m3 [expr {$x - $e3}] [expr {$y - $e3}] [expr {$x + $w + $e3}] [expr {$y + $l + $e3}]
    set cx1 [expr {$x + $w / 2.0 + [paint::snap [expr {-$cw / 2.0}]]}]
    set cy1 [expr {$y + $l / 2.0 + [paint::snap [expr {-$cl / 2.0}]]}]
    set contact [list $cx1 $cy1 [expr {$cx1 + $cw}] [expr {$cy1 + $cl}]]
    paint::rect m4 {*}[paint::grow $contact $e4]
    paint::rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    paint::rect mimcc {*}$contact
    return $contact
}

# MiM array geometry
#   units sit on a grid; left of every column runs a channel of vertical
#   metal 2 tracks for the bottom plates, above every row a channel of
#   horizontal metal 3 tracks for the top plates. Every unit has the same
#   metal 3 stub across its whole left channel and the same metal 4 stub
#   across its whole upper channel, and only the via that lands the stub
#   on its own track differs between P, N and D. The dummy track lies
#   between the P and N tracks, and P and N swap places from one channel
#   to the next, so that both sides meet the same neighbours. The bottom
#   plates meet in metal 3 buses below the array, the top plates in metal
#   4 buses on its right, and the dummy buses are joined at the lower
#   right corner.
#   Trimmed (-trim 1), the held-node wiring is cut to what the units need:
#   P and N tracks stop at their highest unit, only columns of dummies
#   carry a dummy track, the other dummies join their row neighbours in
#   metal 3, and the bottom buses run P, N, dummy downwards.
#   Returns the width, the height and each bottom bus as letter -> {centre
#   y, left x, right x}.
proc prim::mim_array {args} {
    variable mim_nets
    variable mim_tracks
    set p [options mim_array {unit 8.5 rows 6 columns 6 map {} contact 0.5 track 0.5
        stub 1.0 bus 1.0 trim 0 placement {}} $args]
    set s       [number mim_array unit    [dict get $p unit]]
    set rows    [whole  mim_array rows    [dict get $p rows]]
    set columns [whole  mim_array columns [dict get $p columns]]
    set tw      [number mim_array track   [dict get $p track]]
    set sw      [number mim_array stub    [dict get $p stub]]
    set cover   [number mim_array contact [dict get $p contact]]
    set bw      [number mim_array bus     [dict get $p bus]]
    set map     [dict get $p map]
    set trim    [dict get $p trim]
    if {$trim ni {0 1}} {
        error "mim_array: trim must be 0 or 1 (got $trim)"
    }

    if {$rows < 1 || $columns < 1} {
        error "mim_array: rows and columns must be at least 1 (got $rows x $columns)"
    }
    if {$s < [kit::rule capm_width]} {
        error "mim_array: unit $s is below the MiM minimum [kit::rule capm_width]"
    }
    set track_min [expr {max([kit::rule m3_width], \
        [kit::rule via2_size] + 2 * [kit::rule via2_m2_encl], \
        [kit::rule via3_size] + 2 * [kit::rule via3_m3_encl])}]
    if {$tw < $track_min} {
        error "mim_array: track $tw is below the via landing width $track_min"
    }
    if {$cover <= 0 || $cover > 1} {
        error "mim_array: contact $cover is not a fraction of the unit (0 to 1)"
    }
    set cw [expr {max([kit::rule via3_size], \
        [paint::snap [expr {$cover * ($s - 2 * [kit::rule capm_via3_encl])}]])}]
    if {$sw < $track_min || $sw > $cw} {
        error "mim_array: stub $sw is outside $track_min to the contact side $cw"
    }
    if {$bw < $track_min} {
        error "mim_array: bus $bw is below the via landing width $track_min"
    }
    on_grid mim_array unit $s track $tw stub $sw bus $bw
    mim_map $map $rows $columns

    # Rule values
    set e3    [kit::rule capm_m3_encl]
    set clear [kit::rule capm_m3_space]
    set gap   [kit::rule m3_space]
    set wide  [kit::rule m3_wide_space]
    set v2    [kit::rule via2_size]
    set v3    [kit::rule via3_size]

    # Channels and pitch
    set nt    [llength $mim_tracks]
    set band  [expr {$nt * $tw + ($nt - 1) * $gap}]
    set gx    [expr {$clear + $band + $wide + $e3}]
    set gy    [expr {2 * $clear + $band}]
    set px    [expr {$s + $gx}]
    set py    [expr {$s + $gy}]
    # Bottom buses from the array down, with the space below each. Trimmed,
    # the dummy bus lies lowest and as far from the N bus as the P bus lies
    # from the dummy plates, so that both buses meet the same neighbours.
    if {$trim} {
        set buses [list P [expr {$clear - $e3}] N [expr {$clear - $e3}] D 0]
    } else {
        set buses [concat {*}[lmap letter $mim_tracks {list $letter $gap}]]
    }
    set y0    [expr {$nt * $bw + [tcl::mathop::+ {*}[dict values $buses]] - [lindex $buses end] + $clear}]
    set xr    [expr {$gx + ($columns - 1) * $px + $s + $e3 + $wide}]
    set xend  [expr {$xr + $nt * $bw + ($nt - 1) * $gap}]
    set ytop  [expr {$y0 + ($rows - 1) * $py + $s + $clear + $band}]

    # Track centres by channel parity and letter, bus centres by letter
    foreach parity {0 1} order [list $mim_tracks [lreverse $mim_tracks]] {
        set k 0
        foreach letter $order {
            dict set vtrack $parity $letter \
                [expr {-$wide - $e3 - $k * ($tw + $gap) - $tw / 2.0}]
            dict set htrack $parity $letter [expr {$clear + $k * ($tw + $gap) + $tw / 2.0}]
            incr k
        }
    }
    set k 0
    foreach letter $mim_tracks {
        dict set rbus $letter [expr {$xr + $k * ($bw + $gap) + $bw / 2.0}]
        incr k
    }
    set y [expr {$y0 - $clear}]
    foreach {letter space} $buses {
        dict set bbus $letter [expr {$y - $bw / 2.0}]
        set y [expr {$y - $bw - $space}]
    }

    # Columns of dummies only. Trimmed, only these carry a dummy track, and
    # every other dummy joins its row neighbours in metal 3 towards one.
    set dummy_columns {}
    for {set c 0} {$c < $columns} {incr c} {
        if {[lsort -unique [lmap row $map {lindex $row $c}]] eq "D"} {
            lappend dummy_columns $c
        }
    }
    if {$trim} {
        set index 0
        foreach row $map {
            set runs [regexp -all -inline {D+|[PN]+} [join $row ""]]
            set c 0
            foreach run $runs {
                set last [expr {$c + [string length $run] - 1}]
                set reached 0
                foreach k $dummy_columns {
                    if {$k >= $c && $k <= $last} {
                        set reached 1
                    }
                }
                if {[string index $run 0] eq "D" && !$reached} {
                    error "mim_array: trimmed, the dummies of map row $index from column $c reach no column of dummies"
                }
                set c [expr {$last + 1}]
            }
            incr index
        }
    }

    # Units, first map row on top
    for {set i 0} {$i < $rows} {incr i} {
        set r [expr {$rows - 1 - $i}]
        set y [expr {$y0 + $r * $py}]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$gx + $c * $px}]
            set letter [lindex $map $i $c]
            set cx  [expr {$x + $s / 2.0}]
            set cy  [expr {$y + $s / 2.0}]
            lassign [mim_plate $x $y $s $s $cw $cw] - - - contact_top

            # Bottom plate stub across the left channel
            set sy1 [expr {$cy - $sw / 2.0}]
            set sy2 [expr {$cy + $sw / 2.0}]
            set far [expr {$x - $wide - $e3 - $band}]
            set joined [expr {$trim && $letter eq "D" && $c > 0 && [lindex $map $i $c-1] eq "D"}]
            if {$joined} {
                set far [expr {$x - $px + $s}]
            }
            paint::rect m3 $far $sy1 [expr {$x - $e3}] $sy2
            set tx [expr {$x + [dict get $vtrack [expr {$c % 2}] $letter]}]
            if {!$trim || $letter ne "D" || $c in $dummy_columns} {
                paint::rect via2 [expr {$tx - $v2 / 2.0}] [expr {$cy - $v2 / 2.0}] \
                    [expr {$tx + $v2 / 2.0}] [expr {$cy + $v2 / 2.0}]
            }

            # Top plate stub across the upper channel
            set top [expr {$y + $s}]
            set far [expr {$top + $clear + $band}]
            paint::rect m4 [expr {$cx - $sw / 2.0}] $contact_top \
                [expr {$cx + $sw / 2.0}] $far
            set ty [expr {$top + [dict get $htrack [expr {$r % 2}] $letter]}]
            paint::rect via3 [expr {$cx - $v3 / 2.0}] [expr {$ty - $v3 / 2.0}] \
                [expr {$cx + $v3 / 2.0}] [expr {$ty + $v3 / 2.0}]
        }
    }

    # Channel tracks, buses and their vias. Trimmed, a track starts at its
    # own bus, a P or N track ends at the highest unit it serves, a column
    # without one has none, and the P and N buses run only between their
    # first and last tracks.
    set full [expr {$y0 + ($rows - 1) * $py + $s + $e3}]
    foreach letter $mim_tracks {
        set by [dict get $bbus $letter]
        set rx [dict get $rbus $letter]
        set bus_x1 0
        set bus_x2 $xend
        set reach {}
        for {set c 0} {$c < $columns} {incr c} {
            set tx [expr {$gx + $c * $px + [dict get $vtrack [expr {$c % 2}] $letter]}]
            set top $full
            if {$trim && $letter eq "D" && $c ni $dummy_columns} {
                continue
            }
            if {$trim && $letter ne "D"} {
                set highest [lsearch -exact [lmap row $map {lindex $row $c}] $letter]
                if {$highest < 0} {
                    continue
                }
                set top [expr {$y0 + ($rows - 1 - $highest) * $py + $s / 2.0 + $tw / 2.0}]
            }
            lappend reach $tx
            set bottom [expr {$trim ? $by - $bw / 2.0 : 0}]
            paint::rect m2 [expr {$tx - $tw / 2.0}] $bottom [expr {$tx + $tw / 2.0}] $top
            paint::rect via2 [expr {$tx - $v2 / 2.0}] [expr {$by - $v2 / 2.0}] \
                [expr {$tx + $v2 / 2.0}] [expr {$by + $v2 / 2.0}]
        }
        if {$trim && $letter ne "D"} {
            set bus_x1 [expr {[tcl::mathfunc::min {*}$reach] - $tw / 2.0}]
            set bus_x2 [expr {[tcl::mathfunc::max {*}$reach] + $tw / 2.0}]
        }
        dict set extents $letter [list $by $bus_x1 $bus_x2]
        for {set r 0} {$r < $rows} {incr r} {
            set ty [expr {$y0 + $r * $py + $s + [dict get $htrack [expr {$r % 2}] $letter]}]
            paint::rect m3 0 [expr {$ty - $tw / 2.0}] $xend [expr {$ty + $tw / 2.0}]
            paint::rect via3 [expr {$rx - $v3 / 2.0}] [expr {$ty - $v3 / 2.0}] \
                [expr {$rx + $v3 / 2.0}] [expr {$ty + $v3 / 2.0}]
        }
        paint::rect m3 $bus_x1 [expr {$by - $bw / 2.0}] $bus_x2 [expr {$by + $bw / 2.0}]
        paint::rect m4 [expr {$rx - $bw / 2.0}] 0 [expr {$rx + $bw / 2.0}] $ytop
    }
    set rx [dict get $rbus D]
    set by [dict get $bbus D]
    paint::rect via3 [expr {$rx - $v3 / 2.0}] [expr {$by - $v3 / 2.0}] \
        [expr {$rx + $v3 / 2.0}] [expr {$by + $v3 / 2.0}]

    # Ports: top plates and dummies on metal 4, bottom plates on metal 3
    foreach letter {P N} {
        lassign [dict get $mim_nets $letter] top bottom
        set rx [dict get $rbus $letter]
        set by [dict get $bbus $letter]
        paint::port $top m4 [expr {$rx - $bw / 2.0}] [expr {$ytop - $bw}] \
            [expr {$rx + $bw / 2.0}] $ytop
        set port_x [expr {[lindex [dict get $extents $letter] 2] - $bw}]
        paint::port $bottom m3 $port_x [expr {$by - $bw / 2.0}] \
            [expr {$port_x + $bw}] [expr {$by + $bw / 2.0}]
    }
    set rx [dict get $rbus D]
    paint::port [lindex [dict get $mim_nets D] 0] m4 [expr {$rx - $bw / 2.0}] \
        [expr {$ytop - $bw}] [expr {$rx + $bw / 2.0}] $ytop

    if {[dict get $p placement] ne ""} {
        mim_placement [dict get $p placement] $map
    }
    return [list $xend $ytop $extents]
}

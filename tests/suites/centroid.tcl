# ============================================================================
# centroid.tcl : array placement check on maps and layouts
# ============================================================================

source [file join $root checks centroid.tcl]
set centroid_cases [file join $root tests cases]
set centroid_work  [file join $test::scratch centroid]

proc centroid_map {name} {
    return [centroid::read_map [file join $::centroid_cases $name.map]]
}

# Fails with every problem found, as the command does
proc centroid_judge {layout {placed ""}} {
    set found [centroid::problems $layout $placed]
    if {[llength $found]} {
        error [join $found \n]
    }
}

# ----------------------------------------------------------------------------
# Maps
# ----------------------------------------------------------------------------

case centroid_clean {
    set map [centroid_map centroid_clean]
    centroid_judge $map $map
}
case centroid_adjacent_swap {
    set map [centroid_map centroid_adjacent_swap]
    must_fail {centroid_judge $map} {not point-symmetric}
    must_fail {centroid_judge $map} {P centroid is 0\.125 pitch off}
    must_fail {centroid_judge $map} {N centroid is 0\.125 pitch off}
}
case centroid_far_swap {
    set map [centroid_map centroid_far_swap]
    must_fail {centroid_judge $map} {not point-symmetric: row 1 column 1 holds N, row 4 column 4 holds P}
    must_fail {centroid_judge $map} {P centroid is 0\.[0-9]+ pitch off}
}
case centroid_missing_dummy {
    must_fail {centroid_judge [centroid_map centroid_missing_dummy]} \
        {dummy ring is not complete: no unit at row 0 column 2}
}
case centroid_ring_side {
    must_fail {centroid_judge [centroid_map centroid_ring_side]} \
        {dummy ring is not complete: row 5 column 3 holds N}
}
case centroid_inner_gap {
    set map [centroid_map centroid_clean]
    lset map 2 2 .
    must_fail {centroid_judge $map} {no unit at row 2 column 2 inside the ring}
}
case centroid_too_small {
    must_fail {centroid_judge {{P N} {N P}}} {too small for a dummy ring}
}

# One side off the centre, in both orders: only that side is named
proc centroid_one_side {map off centred sizes} {
    set found [join [centroid::centroid_problems $map] \n]
    if {![regexp "$off centroid is" $found] || [regexp "$centred centroid" $found]} {
        error "expected the $off side alone, got: $found"
    }
    if {![regexp "sides differ in size: $sizes" $found]} {
        error "unequal sides not reported: $found"
    }
}
case centroid_p_off {
    centroid_one_side [centroid_map centroid_p_off] P N {7 P units, 8 N units}
}
case centroid_n_off {
    centroid_one_side [string map {P N N P} [centroid_map centroid_p_off]] N P \
        {8 P units, 7 N units}
}
case centroid_side_absent {
    must_fail {centroid_judge {{D D D} {D P D} {D D D}}} {no N unit}
}

# The limit 1/(4n) for n = 8 is 0.03125 pitch, along either axis or both
case centroid_limit {
    foreach {drow dcolumn} {0.0312 0 0 -0.0312 0.022 0.022} {
        if {![centroid::within 8 $drow $dcolumn]} {
            error "offset $drow, $dcolumn is inside the limit"
        }
    }
    foreach {drow dcolumn} {0.0313 0 -0.0313 0 0 0.0313 0 -0.0313 0.0222 0.0222} {
        if {[centroid::within 8 $drow $dcolumn]} {
            error "offset $drow, $dcolumn is past the limit"
        }
    }
}

# ----------------------------------------------------------------------------
# Placement files
# ----------------------------------------------------------------------------

case centroid_map_missing {
    must_fail {centroid_map centroid_absent} {placement file .*centroid_absent\.map not found}
}
case centroid_map_empty {
    must_fail {centroid_map centroid_empty} {centroid_empty\.map is empty}
}
case centroid_map_truncated {
    must_fail {centroid_map centroid_truncated} {truncated \(no 'end' line\)}
}
case centroid_map_short_row {
    must_fail {centroid_map centroid_short_row} {row 3 has 5 units, its size line says 6}
}
case centroid_map_garbled {
    must_fail {centroid_map centroid_garbled} {row 2 holds 'X'}
    must_fail {centroid::parse_map "6 6\nD D D\nend"} {does not start with 'size ROWS COLUMNS'}
    must_fail {centroid::parse_map "size 4 3\nD D D\nD P D\nD N D\nend"} {has 3 rows, its size line says 4}
}
case centroid_disagree {
    set clean [centroid_map centroid_clean]
    must_fail {centroid_judge $clean [centroid_map centroid_adjacent_swap]} \
        {disagree: row 1 column 1 is P in the layout, N in the file}
    must_fail {centroid_judge $clean [lrange $clean 0 end-1]} {disagree in size}
}

# ----------------------------------------------------------------------------
# Plate nets of a block's array
# ----------------------------------------------------------------------------

case centroid_nets_read {
    expect_equal [centroid::side_nets {P TOPP OUTP N TOPN OUTN D VSS VSS}] \
        {P {TOPP OUTP} N {TOPN OUTN} D {VSS VSS}}
}
case centroid_nets_garbled {
    must_fail {centroid::side_nets {P TOPP OUTP N TOPN OUTN}} {not three letters}
    must_fail {centroid::side_nets {P TOPP OUTP P TOPN OUTN D VSS VSS}} {names 'P' where}
    must_fail {centroid::side_nets {P TOPP OUTP N TOPN OUTN X VSS VSS}} {names 'X' where}
    must_fail {centroid::side_nets {}} {not three letters}
}
case centroid_nets_map {
    set saved $centroid::nets
    set centroid::nets [centroid::side_nets {P TOPP OUTP N TOPN OUTN D VSS VSS}]
    set units {}
    foreach {x top bottom} {0 VSS VSS 100 TOPP OUTP 200 TOPN OUTN 300 TOPP BOTP} {
        lappend units [list $x 0 850 850 $top $bottom]
    }
    set code [catch {centroid::layout_map [lrange $units 0 2]} map]
    set wrong [catch {centroid::layout_map $units} message]
    set centroid::nets $saved
    if {$code} { error $map }
    expect_equal $map {{D P N}}
    if {!$wrong || ![regexp {bottom plate on 'BOTP'} $message]} {
        error "a unit on the test array's nets was taken as a side of the block's: $message"
    }
}

# ----------------------------------------------------------------------------
# Extraction lines
# ----------------------------------------------------------------------------

set centroid_device {device csubckt sky130_fd_pr__cap_mim_m3_1 %d %d %d %d w=850 l=850 "None" "%s" 1568 0 "%s" 0 795884,4012}

case centroid_units_read {
    set text [format $centroid_device 10 20 11 21 TOPP BOTP]
    expect_equal [centroid::units $text] {{10 20 850 850 TOPP BOTP}}
}
case centroid_units_none {
    must_fail {centroid::units "node \"TOPP\" 1 2 m4"} {holds no sky130_fd_pr__cap_mim_m3_1 unit}
    must_fail {centroid::units ""} {holds no}
}
case centroid_units_garbled {
    must_fail {centroid::units {device csubckt sky130_fd_pr__cap_mim_m3_1 10 x 11 21 w=850 l=850 "None" "A" 0 "B" 0}} \
        {unreadable device line}
    must_fail {centroid::units {device csubckt sky130_fd_pr__cap_mim_m3_1 10 20 11 21 w=850 l=850 "None" "A" 0}} \
        {without two plate nets}
}
case centroid_units_wrong_nets {
    set units {}
    foreach {x y top bottom} {0 0 DUMMY DUMMY 100 0 TOPP BOTN} {
        lappend units [list $x $y 850 850 $top $bottom]
    }
    must_fail {centroid::layout_map $units} {top plate on 'TOPP' and its bottom plate on 'BOTN'}
}
case centroid_units_off_grid {
    set units {}
    foreach x {0 100 250} {
        lappend units [list $x 0 850 850 DUMMY DUMMY]
    }
    must_fail {centroid::layout_map $units} {at x 250 is off the grid of pitch 100}
}
case centroid_units_unequal {
    set units [list {0 0 850 850 DUMMY DUMMY} {100 0 850 860 DUMMY DUMMY}]
    must_fail {centroid::layout_map $units} {row 0 column 1 is 850 x 860}
}
case centroid_units_gap {
    set units {}
    foreach x {0 100 300} {
        lappend units [list $x 0 850 850 DUMMY DUMMY]
    }
    expect_equal [centroid::layout_map $units] {{D D . D}}
}

# ----------------------------------------------------------------------------
# Layouts built by the generator
# ----------------------------------------------------------------------------

proc centroid_build {cell {dir ""}} {
    lassign [magic_build $cell $dir] code output
    if {$code != 0 || ![regexp {Magic DRC errors: 0\M} $output]} {
        error "build of $cell failed or is not DRC clean: [lindex [split $output \n] end]"
    }
    return [file join $test::scratch gds $cell]
}

# Layout and placement file of the clean test cell, or of a copy of its
# generator under the planted swap, each built once a run into a folder of
# its own, because every build writes the same file under the scratch folder
set centroid_built {}
proc centroid_layout {variant} {
    set folder [file join $::centroid_work ${variant}_layout]
    if {$variant in $::centroid_built} {
        return [file join $folder mim_test]
    }
    set dir ""
    if {$variant eq "swap"} {
        set source [file join $::centroid_work swap_source]
        set dir [file join $source layout cells]
        file delete -force $source
        file mkdir $dir
        file copy [file join $::root layout cells mim_test.tcl] $dir
        exec patch -p1 -s -d $source -i [file join $::root tests faults centroid_swap.patch]
    }
    set base [centroid_build mim_test $dir]
    file delete -force $folder
    file mkdir $folder
    foreach ending {gds map} {
        file copy $base.$ending $folder
    }
    lappend ::centroid_built $variant
    return [file join $folder mim_test]
}

case centroid_layout_clean {
    set base [centroid_layout clean]
    set layout [centroid::read_layout $base.gds mim_test [file join $centroid_work clean]]
    expect_equal $layout [centroid_map centroid_clean]
    centroid_judge $layout [centroid::read_map $base.map]
}
case centroid_layout_swap {
    set base [centroid_layout swap]
    set layout [centroid::read_layout $base.gds mim_test [file join $centroid_work swap]]
    expect_equal $layout [centroid_map centroid_adjacent_swap]
    must_fail {centroid_judge $layout [centroid::read_map $base.map]} {not point-symmetric}
}
case centroid_layout_disagree {
    set base [centroid_layout clean]
    set layout [centroid::read_layout $base.gds mim_test [file join $centroid_work disagree]]
    must_fail {centroid_judge $layout [centroid_map centroid_adjacent_swap]} \
        {the layout and the placement file disagree: row 1 column 1}
}
case centroid_layout_missing {
    must_fail {centroid::read_layout [file join $centroid_work absent.gds] absent $centroid_work} \
        {layout .*absent\.gds not found}
}

# An unknown kit stops the extraction
case centroid_kit_unknown {
    set base [centroid_layout clean]
    set saved [array get ::env KIT]
    set ::env(KIT) nokit
    set code [catch {centroid::read_layout $base.gds mim_test [file join $centroid_work nokit]} message]
    unset ::env(KIT)
    array set ::env $saved
    if {$code == 0 || ![regexp {kit: no rule table for kit 'nokit'} $message]} {
        error "kit nokit was not refused: $message"
    }
}

# The command's verdict, exit status and last line
case centroid_command {
    set script [file join $root checks centroid.tcl]
    set work [file join $centroid_work command]
    set swap [centroid_layout swap]
    set base [centroid_layout clean]
    set output [exec tclsh $script -work $work $base.gds $base.map]
    if {![regexp {centroid: PASS mim_test, 6 x 6 units} [lindex [split $output \n] end]]} {
        error "no pass line for the clean array: $output"
    }
    if {![catch {exec tclsh $script -work $work $swap.gds $swap.map 2>@1} output]} {
        error "the swapped array passed"
    }
    if {![regexp {centroid: FAIL mim_test, 4 problems} $output]} {
        error "no fail line for the swapped array: $output"
    }
    if {![catch {exec tclsh $script $base.gds 2>@1} output] || ![regexp {usage} $output]} {
        error "a missing argument was not refused: $output"
    }
}

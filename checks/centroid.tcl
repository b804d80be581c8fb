# ============================================================================
# centroid.tcl : common-centroid placement check of a MiM array
# ============================================================================

namespace eval centroid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model sky130_fd_pr__cap_mim_m3_1
    # Side letter of each pair of top and bottom plate nets
    variable nets {P {TOPP BOTP} N {TOPN BOTN} D {DUMMY DUMMY}}
    variable letters {P N D .}
}

# ----------------------------------------------------------------------------
# Placement file
# ----------------------------------------------------------------------------

# 'size ROWS COLUMNS', one line of letters a row from the top, then 'end';
# a '.' stands for a grid place without a unit
proc centroid::parse_map {text {source "map"}} {
    variable letters
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "centroid: $source is empty"
    }
    if {![regexp {^size\s+(\d+)\s+(\d+)$} [lindex $lines 0] -> rows columns]} {
        error "centroid: $source does not start with 'size ROWS COLUMNS'"
    }
    if {[lindex $lines end] ne "end"} {
        error "centroid: $source is truncated (no 'end' line)"
    }
    set map [lrange $lines 1 end-1]
    if {[llength $map] != $rows} {
        error "centroid: $source has [llength $map] rows, its size line says $rows"
    }
    set index 0
    foreach row $map {
        if {[llength $row] != $columns} {
            error "centroid: $source row $index has [llength $row] units, its size line says $columns"
        }
        foreach letter $row {
            if {$letter ni $letters} {
                error "centroid: $source row $index holds '$letter' (P, N, D or .)"
            }
        }
        incr index
    }
    return $map
}

proc centroid::read_map {path} {
    if {![file exists $path]} {
        error "centroid: placement file $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse_map $text $path]
}

# ----------------------------------------------------------------------------
# Map analysis
# ----------------------------------------------------------------------------

proc centroid::size {map} {
    return [list [llength $map] [llength [lindex $map 0]]]
}

# Mean row and column of a side, counted from the top left unit
proc centroid::mean {map side} {
    set n 0
    set rsum 0
    set csum 0
    set i 0
    foreach row $map {
        set j 0
        foreach letter $row {
            if {$letter eq $side} {
                incr n
                incr rsum $i
                incr csum $j
            }
            incr j
        }
        incr i
    }
    if {$n == 0} {
        return {}
    }
    return [list $n [expr {double($rsum) / $n}] [expr {double($csum) / $n}]]
}

# A side of n units may lie at most 1/(4n) of a pitch from the centre
proc centroid::within {n drow dcolumn} {
    return [expr {hypot($drow, $dcolumn) <= 1.0 / (4.0 * $n)}]
}

proc centroid::centroid_problems {map} {
    lassign [size $map] rows columns
    set problems {}
    set counts {}
    foreach side {P N} {
        set found [mean $map $side]
        if {![llength $found]} {
            lappend problems "the array has no $side unit"
            continue
        }
        lassign $found n row column
        lappend counts $n
        set drow    [expr {$row - ($rows - 1) / 2.0}]
        set dcolumn [expr {$column - ($columns - 1) / 2.0}]
        if {![within $n $drow $dcolumn]} {
            lappend problems [format "%s centroid is %.3f pitch off the array centre\
                (%+.3f rows, %+.3f columns; limit 1/(4n) = %.4f for %d units)" \
                $side [expr {hypot($drow, $dcolumn)}] $drow $dcolumn \
                [expr {1.0 / (4.0 * $n)}] $n]
        }
    }
    if {[llength $counts] == 2 && [lindex $counts 0] != [lindex $counts 1]} {
        lappend problems "the sides differ in size: [lindex $counts 0] P units,\
            [lindex $counts 1] N units"
    }
    return $problems
}

# Each place equals its image through the array centre
proc centroid::symmetry_problems {map} {
    lassign [size $map] rows columns
    set problems {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set mi [expr {$rows - 1 - $i}]
            set mj [expr {$columns - 1 - $j}]
            if {$i * $columns + $j >= $mi * $columns + $mj} {
                continue
            }
            set a [lindex $map $i $j]
            set b [lindex $map $mi $mj]
            if {$a ne $b} {
                lappend problems "the map is not point-symmetric: row $i column $j holds $a,\
                    row $mi column $mj holds $b"
            }
        }
    }
    return $problems
}

proc centroid::ring_problems {map} {
    lassign [size $map] rows columns
    if {$rows < 3 || $columns < 3} {
        return [list "the array is $rows x $columns units, too small for a dummy ring"]
    }
    set problems {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set letter [lindex $map $i $j]
            if {$i == 0 || $j == 0 || $i == $rows - 1 || $j == $columns - 1} {
                if {$letter eq "."} {
                    lappend problems "the dummy ring is not complete: no unit at row $i column $j"
                } elseif {$letter ne "D"} {
                    lappend problems "the dummy ring is not complete: row $i column $j holds $letter"
                }
            } elseif {$letter eq "."} {
                lappend problems "no unit at row $i column $j inside the ring"
            }
        }
    }
    return $problems
}

proc centroid::compare {layout placed} {
    if {[size $layout] ne [size $placed]} {
        return [list "the layout ([join [size $layout] { x }] units) and the placement\
            file ([join [size $placed] { x }] units) disagree in size"]
    }
    set problems {}
    set i 0
    foreach lrow $layout prow $placed {
        set j 0
        foreach a $lrow b $prow {
            if {$a ne $b} {
                lappend problems "the layout and the placement file disagree: row $i column $j\
                    is $a in the layout, $b in the file"
            }
            incr j
        }
        incr i
    }
    return $problems
}

# Every problem of a layout map, and of its placement file when given
proc centroid::problems {layout {placed ""}} {
    set found [concat [ring_problems $layout] [symmetry_problems $layout] \
        [centroid_problems $layout]]
    if {$placed ne ""} {
        set found [concat $found [compare $layout $placed]]
    }
    return $found
}

# ----------------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------------

# Extract the GDS in Magic; returns the .ext file
proc centroid::extract {gds cell work} {
    variable root
    global env
    if {![file exists $gds]} {
        error "centroid: layout $gds not found"
    }
    if {[auto_execok magic] eq ""} {
        error "centroid: magic is not installed"
    }
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    source [file join $root layout lib kit.tcl]
    kit::load [expr {[info exists env(KIT)] && $env(KIT) ne "" ? $env(KIT) : "sky130"}]
    set name [kit::rule tech]
    set tech [file join $pdk $name libs.tech magic $name.tech]
    if {![file exists $tech]} {
        error "centroid: Magic technology $tech not found"
    }
    file mkdir $work
    set ext [file join $work $cell.ext]
    file delete $ext
    set script [file join $work extract.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "tech load [file normalize $tech]" \
        "drc off" \
        "gds read [file normalize $gds]" \
        "load $cell" \
        "select top cell" \
        "cd [file normalize $work]" \
        "extract no all" \
        "extract all" \
        "quit -noprompt"] \n]
    close $handle
    catch {exec magic -dnull -noconsole -rcfile /dev/null $script 2>@1} output
    if {![file exists $ext]} {
        error "centroid: Magic wrote no extraction of $cell\n$output"
    }
    return $ext
}

# Units of an extraction: list of {x y w l top bottom}
proc centroid::units {text} {
    variable model
    set units {}
    foreach line [split $text \n] {
        if {![regexp "^device\\s+\\S+\\s+$model\\s+(.*)$" $line -> rest]} {
            continue
        }
        if {![regexp {^(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s} $rest -> x y]
                || ![regexp {\mw=(\d+)} $rest -> w] || ![regexp {\ml=(\d+)} $rest -> l]} {
            error "centroid: unreadable device line: $line"
        }
        set names [regexp -all -inline {"[^"]*"} $rest]
        if {[llength $names] < 3} {
            error "centroid: device line without two plate nets: $line"
        }
        lassign [lmap name [lrange $names 1 2] {string trim $name \"}] top bottom
        lappend units [list $x $y $w $l $top $bottom]
    }
    if {![llength $units]} {
        error "centroid: the layout holds no $model unit"
    }
    return $units
}

# Grid index of each coordinate, from the smallest step between them
proc centroid::grid {values what} {
    set sorted [lsort -integer -unique $values]
    if {[llength $sorted] == 1} {
        return [dict create [lindex $sorted 0] 0]
    }
    set pitch {}
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$pitch eq "" || $b - $a < $pitch} {
            set pitch [expr {$b - $a}]
        }
    }
    set first [lindex $sorted 0]
    set index [dict create]
    foreach value $sorted {
        if {($value - $first) % $pitch} {
            error "centroid: a unit at $what $value is off the grid of pitch $pitch"
        }
        dict set index $value [expr {($value - $first) / $pitch}]
    }
    return $index
}

# Map of the layout, top row first, from the plate nets of every unit
proc centroid::layout_map {units} {
    variable nets
    set sides [dict create]
    dict for {letter pair} $nets {
        dict set sides $pair $letter
    }
    set columns [grid [lmap unit $units {lindex $unit 0}] x]
    set rows    [grid [lmap unit $units {lindex $unit 1}] y]
    set nrows    [expr {[tcl::mathfunc::max {*}[dict values $rows]] + 1}]
    set ncolumns [expr {[tcl::mathfunc::max {*}[dict values $columns]] + 1}]
    set map [lrepeat $nrows [lrepeat $ncolumns .]]
    lassign [lindex $units 0] - - w0 l0
    foreach unit $units {
        lassign $unit x y w l top bottom
        set i [expr {$nrows - 1 - [dict get $rows $y]}]
        set j [dict get $columns $x]
        if {$w != $w0 || $l != $l0} {
            error "centroid: the unit at row $i column $j is $w x $l, the first is $w0 x $l0"
        }
        if {![dict exists $sides [list $top $bottom]]} {
            error "centroid: the unit at row $i column $j has its top plate on '$top'\
                and its bottom plate on '$bottom', which is no side"
        }
        if {[lindex $map $i $j] ne "."} {
            error "centroid: two units at row $i column $j"
        }
        lset map $i $j [dict get $sides [list $top $bottom]]
    }
    return $map
}

proc centroid::read_layout {gds cell work} {
    set handle [open [extract $gds $cell $work]]
    set text [read $handle]
    close $handle
    return [layout_map [units $text]]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Plate nets of each side as 'P TOP BOTTOM N TOP BOTTOM D TOP BOTTOM'
proc centroid::side_nets {words} {
    if {[llength $words] != 9} {
        error "centroid: -nets '$words' is not three letters each with a top and a bottom plate net"
    }
    set sides [dict create]
    foreach {letter top bottom} $words {
        if {$letter ni {P N D} || [dict exists $sides $letter]} {
            error "centroid: -nets '$words' names '$letter' where P, N and D each belong once"
        }
        dict set sides $letter [list $top $bottom]
    }
    return $sides
}

# centroid.tcl ?-cell NAME? ?-work DIR? ?-nets NETS? LAYOUT.gds PLACEMENT.map
proc centroid::main {arguments} {
    variable nets
    set cell ""
    set work [file join build centroid]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -cell { set cell $value }
            -work { set work $value }
            -nets { set nets [side_nets $value] }
            default { error "centroid: unknown option $option" }
        }
    }
    if {[llength $arguments] != 2} {
        error "centroid: usage: centroid.tcl ?-cell NAME? ?-work DIR? ?-nets NETS? LAYOUT.gds PLACEMENT.map"
    }
    lassign $arguments gds placement
    if {$cell eq ""} {
        set cell [file rootname [file tail $gds]]
    }
    set placed [read_map $placement]
    set layout [read_layout $gds $cell [file join $work $cell]]
    puts "centroid: $cell unit map read from $gds, top row first"
    foreach row $layout {
        puts "    [join $row { }]"
    }
    set found [problems $layout $placed]
    foreach problem $found {
        puts "centroid: FAIL $problem"
    }
    lassign [size $layout] rows columns
    if {[llength $found]} {
        error "centroid: FAIL $cell, [llength $found] problems"
    }
    lassign [mean $layout P] n
    puts "centroid: PASS $cell, $rows x $columns units, point-symmetric, dummy ring\
        complete, both centroids within 1/(4n) = [format %.4f [expr {1.0 / (4 * $n)}]]\
        pitch of the centre, placement file agrees"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {centroid::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

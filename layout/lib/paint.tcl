# ============================================================================
# paint.tcl : rectangle, label and port helpers for Magic
# ============================================================================

namespace eval paint {
    variable next_port 1
    variable origin    {0 0}
    variable mirror    1
    variable renamed   {}
    variable ports     {}
}

# Coordinates are um; Magic is driven in internal units of one grid step.
proc paint::units {value} {
    set step [kit::rule grid]
    return [expr {int(round($value / $step))}]
}

proc paint::snap {value} {
    set step [kit::rule grid]
    return [expr {round($value / $step) * $step}]
}

# Box in cell coordinates: mirrored when a placement asks, then shifted
# by the placement origin
proc paint::placed_box {box} {
    variable origin
    variable mirror
    lassign $origin dx dy
    lassign $box x1 y1 x2 y2
    set xa [expr {$mirror * $x1 + $dx}]
    set xb [expr {$mirror * $x2 + $dx}]
    return [list [expr {min($xa, $xb)}] [expr {$y1 + $dy}] [expr {max($xa, $xb)}] [expr {$y2 + $dy}]]
}

# Magic box at the given um coordinates of the placement
proc paint::place_box {x1 y1 x2 y2} {
    lassign [placed_box [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
    box values [units $x1] [units $y1] [units $x2] [units $y2]
}

proc paint::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "paint: empty $layer rectangle ($x1 $y1 $x2 $y2)"
    }
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

# Stretch a box along its longer side until it holds the given area
proc paint::grow_to_area {box area} {
    lassign $box x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    if {$w * $h >= $area} { return $box }
    if {$w >= $h} {
        set extra [snap [expr {($area / $h - $w) / 2.0 + [kit::rule grid]}]]
        return [list [expr {$x1 - $extra}] $y1 [expr {$x2 + $extra}] $y2]
    }
    set extra [snap [expr {($area / $w - $h) / 2.0 + [kit::rule grid]}]]
    return [list $x1 [expr {$y1 - $extra}] $x2 [expr {$y2 + $extra}]]
}

# Box grown on every side; a negative distance shrinks it
proc paint::grow {box distance} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $distance}] [expr {$y1 - $distance}] \
                 [expr {$x2 + $distance}] [expr {$y2 + $distance}]]
}

# Bounding box of everything drawn so far in the cell
proc paint::extent {} {
    select top cell
    set step [kit::rule grid]
    return [lmap value [box values] {expr {$value * $step}}]
}

proc paint::erase_rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    erase $layer
}

# Ring of given width whose outer edge is the box x1 y1 x2 y2
proc paint::ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# A port renamed to "" by paint::placed is left unlabelled. Every labelled
# port is kept with its box in cell coordinates.
proc paint::port {name layer x1 y1 x2 y2} {
    variable next_port
    variable renamed
    variable ports
    if {[dict exists $renamed $name]} {
        set name [dict get $renamed $name]
    }
    if {$name eq ""} {
        return
    }
    place_box $x1 $y1 $x2 $y2
    label $name c $layer
    magic::port make $next_port
    incr next_port
    dict lappend ports $name [placed_box [list $x1 $y1 $x2 $y2]]
}

# Run a generator shifted by dx dy with its ports renamed (old new ...).
# Placements nest: the shift adds to the enclosing one as that one is
# mirrored, and a new name goes on through the enclosing renames.
proc paint::placed {dx dy names script} {
    return [uplevel 1 [list paint::transformed 1 $dx $dy $names $script]]
}

# The same, mirrored about the generator's own x = 0 before the shift
proc paint::mirrored {dx dy names script} {
    return [uplevel 1 [list paint::transformed -1 $dx $dy $names $script]]
}

# Either placement, sign -1 mirroring it
proc paint::transformed {sign dx dy names script} {
    variable origin
    variable mirror
    variable renamed
    set saved [list $origin $mirror $renamed]
    lassign $origin x y
    set origin [list [expr {$x + $mirror * $dx}] [expr {$y + $dy}]]
    set mirror [expr {$mirror * $sign}]
    foreach {old new} $names {
        if {[dict exists $renamed $new]} {
            set new [dict get $renamed $new]
        }
        dict set renamed $old $new
    }
    catch {uplevel 1 $script} result options
    lassign $saved origin mirror renamed
    return -options $options $result
}

# Box shifted by dx dy
proc paint::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc paint::new_cell {name} {
    variable next_port
    variable ports
    set next_port 1
    set ports {}
    load $name -silent
    select top cell
    erase
    box values 0 0 0 0
}

# True when the cell holds no paint; labels alone do not count
proc paint::empty {} {
    select top cell
    select area
    set layers [lindex [what -list] 0]
    select clear
    return [expr {[llength $layers] == 0}]
}

proc paint::write_gds {name folder} {
    file mkdir $folder
    set path [file join $folder $name.gds]
    select top cell
    gds write $path
    return $path
}

# ============================================================================
# tap.tcl : contacted tap strips and rings
# ============================================================================

namespace eval tap {}

# Width of the narrowest contacted tap
proc tap::width {} {
    return [expr {[kit::rule licon_size] + 2 * [kit::rule licon_diff_encl]}]
}

# Contacted tap along a box, cut column inset by the tap enclosures
proc tap::strip {kind x1 y1 x2 y2} {
    set cut [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set enc [kit::rule licon_diff_encl]
    set end [kit::rule licon_tap_encl_end]
    set li_end [kit::rule li_licon_encl_end]
    set m1_enc [kit::rule m1_mcon_encl]
    set m1_end [kit::rule m1_mcon_encl_end]
    set vertical [expr {($y2 - $y1) >= ($x2 - $x1)}]

    if {$vertical} {
        set cx1 [expr {$x1 + $enc}]; set cx2 [expr {$x2 - $enc}]
        set cy1 [expr {$y1 + $end}]; set cy2 [expr {$y2 - $end}]
        set li [list $cx1 [expr {$cy1 - $li_end}] $cx2 [expr {$cy2 + $li_end}]]
        set m1 [list [expr {$cx1 - $m1_enc}] [expr {$cy1 - $m1_end}] \
                     [expr {$cx2 + $m1_enc}] [expr {$cy2 + $m1_end}]]
    } else {
        set cx1 [expr {$x1 + $end}]; set cx2 [expr {$x2 - $end}]
        set cy1 [expr {$y1 + $enc}]; set cy2 [expr {$y2 - $enc}]
        set li [list [expr {$cx1 - $li_end}] $cy1 [expr {$cx2 + $li_end}] $cy2]
        set m1 [list [expr {$cx1 - $m1_end}] [expr {$cy1 - $m1_enc}] \
                     [expr {$cx2 + $m1_end}] [expr {$cy2 + $m1_enc}]]
    }

    set m1 [paint::grow_to_area $m1 [kit::rule m1_area]]
    paint::rect $diff $x1 $y1 $x2 $y2
    paint::rect li {*}$li
    paint::rect m1 {*}$m1
    paint::rect $cut $cx1 $cy1 $cx2 $cy2
    paint::rect mcon $cx1 $cy1 $cx2 $cy2
    return $m1
}

# Closed tap ring; the four sides meet at the corners in diffusion, li and m1
proc tap::ring {kind x1 y1 x2 y2 width} {
    set sides [list \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2] \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2]]
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    paint::ring $diff $x1 $y1 $x2 $y2 $width
    paint::ring li $x1 $y1 $x2 $y2 $width
    paint::ring m1 $x1 $y1 $x2 $y2 $width

    # Cuts stop short of the corners so no two cut arrays meet
    set enc [kit::rule licon_diff_encl]
    set clear [expr {$width + [kit::rule licon_space]}]
    set cut [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    set cx1 [expr {$x1 + $enc}]; set cx2 [expr {$x2 - $enc}]
    set cy1 [expr {$y1 + $enc}]; set cy2 [expr {$y2 - $enc}]
    set xa [expr {$x1 + $width - $enc}]; set xb [expr {$x2 - $width + $enc}]
    set ya [expr {$y1 + $width - $enc}]; set yb [expr {$y2 - $width + $enc}]
    foreach box [list \
            [list $cx1 [expr {$y1 + $clear}] $xa [expr {$y2 - $clear}]] \
            [list $xb [expr {$y1 + $clear}] $cx2 [expr {$y2 - $clear}]] \
            [list [expr {$x1 + $clear}] $cy1 [expr {$x2 - $clear}] $ya] \
            [list [expr {$x1 + $clear}] $yb [expr {$x2 - $clear}] $cy2]] {
        paint::rect $cut {*}$box
        paint::rect mcon {*}$box
    }
}

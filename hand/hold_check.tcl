# ============================================================================
# hold_check.tcl : extracted hold and held node capacitance against hand
# ============================================================================

source [file join [file dirname [file normalize [info script]]] pedestal_check.tcl]
source [file join [file dirname [file normalize [info script]]] mim_check.tcl]

namespace eval holdhand {
    variable cell             sampler
    variable hold_tolerance   0.05
    variable extra_tolerance  0.25

    # Held node and hold capacitor instance of each side
    variable sides {p {OUTP XCHP} n {OUTN XCHN}}
}

# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

# Capacitor corner of mim_check for a sign-off corner
proc holdhand::cap_corner {corner} {
    return [dict get {typical nom low low high high} [hand::cap_corner $corner]]
}

# Hold capacitor of each side (fF) from the kit's area and perimeter terms
proc holdhand::hand_hold {corner} {
    variable cell
    variable sides
    set terms [mimhand::coefficients [cap_corner $corner]]
    set result [dict create]
    foreach {side pair} $sides {
        dict set result $side [mimhand::side_fF $terms $cell [lindex $pair 1]]
    }
    return $result
}

# Cextra of the hand analysis at each corner (fF), as corner name -> its
# parts. The extracted netlist carries no bench load, so the comparison
# takes Cextra less the load.
proc holdhand::hand_extra {corners dir} {
    set pairs [lmap corner $corners {list [dict get $corner process] [dict get $corner temp]}]
    set vdds [lsort -unique [lmap corner $corners {
        expr {[dict exists $corner vdd] ? [dict get $corner vdd] : 1.8}}]]
    if {[llength $vdds] != 1} {
        error "hold_check: the corners have more than one supply ([join $vdds {, }] V)"
    }
    set ops [hand::operating_points [lsort -unique $pairs] [lindex $vdds 0] $dir]
    set sizes [pedhand::drawn]
    set result [dict create]
    foreach corner $corners pair $pairs {
        set parts [hand::held_extra [dict get $sizes side] [hand::metal3] [dict get $ops $pair] \
            [dict get $sizes bottom_fingers] [dict get $sizes trim_width]]
        set parts [dict map {name value} $parts {expr {$value * 1e15}}]
        dict set parts layout [expr {[dict get $parts total] - [dict get $parts load]}]
        dict set result [dict get $corner name] $parts
    }
    return $result
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# The held node bench on a netlist at one corner; returns its figures
proc holdhand::bench {netlist corner dir} {
    variable sides
    file mkdir $dir
    set header [file join $dir header.spice]
    set handle [open $header w]
    puts $handle [join [pedhand::header $corner] \n]
    close $handle
    if {[catch {exec tclsh [file join $handsim::root benches held_caps.tcl] -netlist $netlist \
            -header $header -dir $dir 2>@1} output]} {
        error "hold_check: the held node bench failed at [dict get $corner name]\n$output"
    }
    set result [dict create]
    foreach side [dict keys $sides] {
        foreach name [list plates_$side held_$side] {
            dict set result $name [handsim::figure hold_check $output $name]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Difference of the extracted figure from the hand figure, relative to the
# hand figure, with the line that gives both, and whether it is inside
proc holdhand::compare {what extracted hand tolerance {note ""}} {
    if {$hand <= 0} {
        error [format "hold_check: hand %s %.4g fF is not positive" $what $hand]
    }
    set error [expr {($extracted - $hand) / $hand}]
    set line [format "%s: extracted %.1f fF, hand %.1f fF%s, difference %+.1f %% (limit %.0f %%)" \
        $what $extracted $hand $note [expr {100 * $error}] [expr {100 * $tolerance}]]
    return [list $line [expr {abs($error) <= $tolerance}] $error]
}

# Both comparisons of both sides at one corner from the bench's figures;
# returns the lines and the list of failures
proc holdhand::judge {name figures hold extra} {
    variable sides
    variable hold_tolerance
    variable extra_tolerance
    set lines {}
    set failures {}
    foreach {side pair} $sides {
        set node [lindex $pair 0]
        foreach {what extracted hand tolerance note} [list \
                "$name $node hold capacitor" [dict get $figures plates_$side] \
                [dict get $hold $side] $hold_tolerance "" \
                "$name $node extra capacitance" [dict get $figures held_$side] \
                [dict get $extra layout] $extra_tolerance \
                [format " (Cextra %.1f fF less the %.0f fF load)" \
                    [dict get $extra total] [dict get $extra load]]] {
            lassign [compare $what $extracted $hand $tolerance $note] line inside
            lappend lines $line
            if {!$inside} {
                lappend failures $line
            }
        }
    }
    return [list $lines $failures]
}

proc holdhand::run {netlist dir {corners ""}} {
    if {![file isfile $netlist]} {
        error "hold_check: extracted netlist $netlist not found"
    }
    if {$corners eq ""} {
        set corners [pedhand::corners]
    }
    set dir [file normalize $dir]
    set benches [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set benches $name [bench [file normalize $netlist] $corner [file join $dir $name]]
    }
    set extras [hand_extra $corners [file join $dir op]]
    set lines {}
    set failures {}
    foreach corner $corners {
        set name [dict get $corner name]
        lassign [judge $name [dict get $benches $name] [hand_hold $corner] [dict get $extras $name]] \
            corner_lines corner_failures
        lappend lines {*}$corner_lines
        lappend failures {*}$corner_failures
    }
    return [list $lines $failures]
}

# Extracted netlist of the built sampler
proc holdhand::extracted {dir} {
    variable cell
    return [handsim::extract hold_check $cell $dir sampler]
}

# tclsh hand/hold_check.tcl ?NETLIST?
handsim::main [info script] {
    if {[llength $argv] > 1} {
        error "usage: tclsh hand/hold_check.tcl ?NETLIST?"
    }
    set dir [file join $handsim::root build hand hold]
    set netlist [expr {[llength $argv] ? [lindex $argv 0] : [holdhand::extracted [file join $dir extracted]]}]
    lassign [holdhand::run $netlist $dir] lines failures
    if {[llength $failures]} {
        error [join [concat $lines [list "hold_check: outside the limit:"] $failures] \n]
    }
    join $lines \n
}

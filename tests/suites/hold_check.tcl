# ============================================================================
# hold_check.tcl : hold and held node capacitance against the hand analysis
# ============================================================================

source [file join $root hand hold_check.tcl]
set hold_dir [file join $test::scratch hold_check]
file mkdir $hold_dir

# Sign-off corner of the sampler by name
proc hold_corner {name} {
    foreach corner [pedhand::corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# The committed schematic, bootstrapped switch and gate drive included, as
# one netlist
proc hold_schematic {} {
    set path [file join $::hold_dir schematic.spice]
    set handle [open $path w]
    foreach cell {bootswitch vcmboost sampler} {
        set source [open [file join $::root cells $cell.spice]]
        puts $handle [read $source]
        close $source
    }
    close $handle
    return $path
}

# Bench figures and hand parts of one side pair for judge
proc hold_figures {plates_p plates_n held_p held_n} {
    return [dict create plates_p $plates_p plates_n $plates_n held_p $held_p held_n $held_n]
}
set hold_hand  {p 1000.0 n 1000.0}
set hold_extra {total 90.0 load 50.0 layout 40.0}

# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

case hold_hand_terms {
    foreach name {tt_27 ss_125 ff_m40} expected {1156.0 1006.0 1317.9} {
        set hand [holdhand::hand_hold [hold_corner $name]]
        expect_equal [format %.1f [dict get $hand p]] $expected
        expect_equal [format %.1f [dict get $hand n]] $expected
    }
}
case hold_hand_kit_missing {
    without_kit {holdhand::hand_hold [hold_corner tt_27]} {kit capacitor file .* not found}
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Just inside and just past 5 % for the hold capacitor, above and below
case hold_compare_hold_edges {
    foreach factor {1.049 0.951} {
        lassign [holdhand::compare hold [expr {$factor * 1000.0}] 1000.0 0.05] line inside
        expect_equal $inside 1
    }
    lassign [holdhand::compare hold 1051.0 1000.0 0.05] line inside
    expect_equal $inside 0
    if {![regexp {extracted 1051\.0 fF, hand 1000\.0 fF, difference \+5\.1 %} $line]} {
        error "line does not give both values and the difference: $line"
    }
    lassign [holdhand::compare hold 949.0 1000.0 0.05] line inside
    expect_equal $inside 0
    if {![regexp {difference -5\.1 %} $line]} {
        error "line does not give the difference: $line"
    }
}

# Just inside and just past 25 % for the extra capacitance
case hold_compare_extra_edges {
    foreach factor {1.249 0.751} {
        lassign [holdhand::compare extra [expr {$factor * 40.0}] 40.0 0.25] line inside
        expect_equal $inside 1
    }
    foreach factor {1.252 0.748} sign {+ -} {
        lassign [holdhand::compare extra [expr {$factor * 40.0}] 40.0 0.25] line inside
        expect_equal $inside 0
        if {![regexp "difference \\${sign}25\\.2 %" $line]} {
            error "line does not give the difference: $line"
        }
    }
}

case hold_compare_hand_zero {
    must_fail {holdhand::compare extra 40.0 0.0 0.25} {hand extra 0 fF is not positive}
}

# One side off, in both orders, fails that side alone
case hold_judge_side_order {
    lassign [holdhand::judge tt_27 [hold_figures 1060.0 1000.0 40.0 40.0] $hold_hand $hold_extra] \
        lines failures
    expect_equal [llength $lines] 4
    expect_equal [llength $failures] 1
    if {![string match "tt_27 OUTP hold capacitor:*" [lindex $failures 0]]} {
        error "failure names the wrong side: $failures"
    }
    lassign [holdhand::judge tt_27 [hold_figures 1000.0 1000.0 40.0 51.0] $hold_hand $hold_extra] \
        lines failures
    expect_equal [llength $failures] 1
    if {![string match "tt_27 OUTN extra capacitance:*less the 50 fF load*" [lindex $failures 0]]} {
        error "failure names the wrong side: $failures"
    }
}
case hold_judge_inside {
    lassign [holdhand::judge tt_27 [hold_figures 1040.0 960.0 49.0 31.0] $hold_hand $hold_extra] \
        lines failures
    expect_equal $failures {}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The schematic holds the switch and dummies of the hand's Cextra, with no
# plate and no routing
case hold_schematic_devices {
    set corner [hold_corner tt_27]
    set figures [holdhand::bench [hold_schematic] $corner [file join $hold_dir schematic]]
    set parts [dict get [holdhand::hand_extra [list $corner] [file join $hold_dir op]] tt_27]
    set devices [expr {[dict get $parts bottom] + [dict get $parts trim]}]
    foreach side {p n} {
        lassign [holdhand::compare devices [dict get $figures held_$side] $devices 0.25] line inside
        if {!$inside} {
            error $line
        }
        lassign [holdhand::compare hold [dict get $figures plates_$side] \
            [dict get [holdhand::hand_hold $corner] $side] 0.05] line inside
        if {!$inside} {
            error $line
        }
    }
}

case hold_netlist_missing {
    must_fail {holdhand::run [file join $hold_dir nosuch.spice] $hold_dir} \
        {extracted netlist .*nosuch.spice not found}
}
case hold_netlist_garbled {
    must_fail {holdhand::run [file join $root tests cases held_caps garbled.spice] \
        [file join $hold_dir garbled] [list [hold_corner tt_27]]} \
        {held node bench failed at tt_27\n.*line 6 cannot be parsed}
}
case hold_netlist_empty {
    must_fail {holdhand::run [file join $root tests cases held_caps empty.spice] \
        [file join $hold_dir empty] [list [hold_corner tt_27]]} {the netlist is empty}
}
case hold_script_usage {
    must_fail {exec tclsh [file join $root hand hold_check.tcl] a.spice b.spice} \
        {usage: tclsh hand/hold_check.tcl \?NETLIST\?}
}
case hold_script_missing {
    must_fail {exec tclsh [file join $root hand hold_check.tcl] [file join $hold_dir nosuch.spice]} \
        {extracted netlist .*nosuch.spice not found}
}

# ----------------------------------------------------------------------------
# Built sampler
# ----------------------------------------------------------------------------

# One extraction and one bench run a corner, judged in two cases
set hold_built ""
case hold_built_runs {
    set netlist [holdhand::extracted [file join $hold_dir built extracted]]
    set hold_built [holdhand::run $netlist [file join $hold_dir built]]
    foreach line [lindex $hold_built 0] {
        puts "      $line"
    }
}

# Failures of one kind among those of the built sampler
proc hold_built_failures {kind} {
    if {$::hold_built eq ""} {
        error "the built sampler's comparison did not run"
    }
    return [lsearch -all -inline [lindex $::hold_built 1] "* $kind: *"]
}

case hold_built_capacitor {
    set failures [hold_built_failures "hold capacitor"]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

case hold_built_extra {
    set failures [hold_built_failures "extra capacitance"]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

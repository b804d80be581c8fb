# ============================================================================
# switch.tcl : switch generator parameters and kit table
# ============================================================================

set cases [file join $root tests cases]

# Bad parameters stop the generator and name the parameter
foreach {cell pattern} {
    switch_fingers_zero     {switch: fingers must be at least 1}
    switch_fingers_fraction {switch: fingers '2.5' is not a whole number}
    switch_width_below      {switch: width 0.415 is below the kit minimum 0.42}
    switch_length_below     {switch: length 0.145 is below the kit minimum 0.15}
    switch_body_unknown     {switch: unknown body 'nwell'}
    switch_width_text       {switch: width 'abc' is not a number}
} {
    case $cell [list build_fails $cell $pattern]
}

# Exactly at the kit minimum the cell builds clean
foreach cell {switch_minimum switch_minimum_isolated} {
    case $cell [list build_clean $cell]
}

# Unknown kit
case kit_unknown [list apply {{cases} {
    lassign [magic_build switch_minimum $cases nokit] code output
    if {$code == 0} {
        error "the build accepted kit nokit"
    }
    if {![regexp {kit: no rule table for kit 'nokit'} $output]} {
        error "message does not name the kit: [lindex [split $output \n] end]"
    }
}} $cases]

# Missing generator file
case cell_missing [list apply {{cases} {
    lassign [magic_build switch_absent $cases] code output
    if {$code == 0} {
        error "the build passed without a generator file"
    }
    if {![regexp {switch_absent} $output]} {
        error "message does not name the cell"
    }
}} $cases]

# ============================================================================
# pedestal.tcl : trim post script, hand pedestal and planted trim fault
# ============================================================================

source [file join $root hand pedestal_check.tcl]
set pedestal_dir [file join $test::scratch pedestal]
file mkdir $pedestal_dir

# Levels files of the 31 codes from a list of differential levels (mV), in
# code order; the chosen code is the nearest zero unless given
proc pedestal_files {name levels {chosen ""} {header "code differential positive negative"}} {
    set path [file join $::pedestal_dir $name.txt]
    set channel [open $path w]
    puts $channel $header
    set best ""
    foreach level $levels code [lsearch -all $levels *] {
        set signed [expr {$code - 15}]
        if {![string is double -strict $level] || [string match -nocase *n* $level]} {
            puts $channel "$signed $level -8.5 -8.5"
            continue
        }
        puts $channel [format "%d %.9g %.9g %.9g" $signed $level \
            [expr {-8.5 + 0.5 * $level}] [expr {-8.5 - 0.5 * $level}]]
        if {$best eq "" || abs($level) < abs([lindex $levels [expr {$best + 15}]])} {
            set best $signed
        }
    }
    close $channel
    set choice [file join $::pedestal_dir $name.chosen]
    set channel [open $choice w]
    puts $channel [expr {$chosen eq "" ? $best : $chosen}]
    close $channel
    return [list $path $choice]
}

# Levels of a uniform trim: offset plus unit times the code
proc uniform {offset unit} {
    set levels {}
    for {set code -15} {$code <= 15} {incr code} {
        lappend levels [expr {$offset + $unit * $code}]
    }
    return $levels
}

proc pedestal_post {files} {
    set output [exec tclsh benches/pedestal.tcl {*}$files 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc pedestal_post_fails {files pattern} {
    must_fail {exec tclsh benches/pedestal.tcl {*}$files} $pattern
}

# Levels with the one at the given code replaced
proc replaced {levels code value} {
    return [lreplace $levels [expr {$code + 15}] [expr {$code + 15}] $value]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

case pedestal_post_uniform {
    set f [pedestal_post [pedestal_files uniform [uniform 0.1 0.76]]]
    expect_equal [dict get $f untrimmed] 0.1000
    expect_equal [dict get $f residue_span] 0.3800
    expect_equal [dict get $f trim_range] 11.4000
    expect_equal [dict get $f unit] 0.7600
    expect_equal [dict get $f code] 0
    expect_equal [dict get $f pedestal_positive] -8.4500
}

# Either side of the residue row's 0.5 mV, one gap of 1.0008 or 0.9992 mV
case pedestal_post_residue_edges {
    set levels [uniform 0.0 0.7]
    set above {}
    set below {}
    foreach level $levels code [lsearch -all $levels *] {
        lappend above [expr {$code > 20 ? $level + 0.3008 : $level}]
        lappend below [expr {$code > 20 ? $level + 0.2992 : $level}]
    }
    expect_equal [dict get [pedestal_post [pedestal_files residue_above $above]] residue_span] 0.5004
    expect_equal [dict get [pedestal_post [pedestal_files residue_below $below]] residue_span] 0.4996
}

# Largest gap at the low end and at the high end
case pedestal_post_residue_orders {
    set low [replaced [uniform 0.0 0.7] -15 -11.0]
    set high [replaced [uniform 0.0 0.7] 15 11.0]
    expect_equal [dict get [pedestal_post [pedestal_files gap_low $low]] residue_span] 0.6000
    expect_equal [dict get [pedestal_post [pedestal_files gap_high $high]] residue_span] 0.6000
}

# Gaps are taken between levels next in value, so a code out of order that
# still fills the range leaves no gap, and a doubled LSB leaves two units
case pedestal_post_residue_sorted {
    set levels [uniform 0.0 0.7]
    set swapped [replaced [replaced $levels 3 [lindex $levels 19]] 4 [lindex $levels 18]]
    expect_equal [dict get [pedestal_post [pedestal_files swapped $swapped]] residue_span] 0.3500
    set doubled {}
    for {set code -15} {$code <= 15} {incr code} {
        set units [expr {$code >= 0 ? $code : -(2 * ((-$code) & 1) + ((-$code) & ~1))}]
        lappend doubled [expr {0.7 * $units}]
    }
    expect_equal [dict get [pedestal_post [pedestal_files doubled $doubled]] residue_span] 0.7000
}

# Either side of the range row's 7.5 mV, the smaller move in both orders
case pedestal_post_range_edges {
    set above [replaced [uniform 0.0 0.7] 15 7.5004]
    set below [replaced [uniform 0.0 0.7] 15 7.4996]
    expect_equal [dict get [pedestal_post [pedestal_files range_above $above]] trim_range] 7.5004
    expect_equal [dict get [pedestal_post [pedestal_files range_below $below]] trim_range] 7.4996
}
case pedestal_post_range_orders {
    set up [replaced [uniform 0.0 0.7] 15 9.0]
    set down [replaced [uniform 0.0 0.7] -15 -9.0]
    set f [pedestal_post [pedestal_files range_up $up]]
    expect_equal [dict get $f trim_range] 9.0000
    expect_equal [dict get $f trim_down] 10.5000
    set f [pedestal_post [pedestal_files range_down $down]]
    expect_equal [dict get $f trim_range] 9.0000
    expect_equal [dict get $f trim_up] 10.5000
}

# A reversed trim gives a negative range, one dead side a range of zero
case pedestal_post_range_reversed {
    set f [pedestal_post [pedestal_files reversed [uniform 0.0 -0.7]]]
    expect_equal [dict get $f trim_range] -10.5000
}
case pedestal_post_range_dead_side {
    set levels {}
    for {set code -15} {$code <= 15} {incr code} {
        lappend levels [expr {$code < 0 ? 0.7 * $code : 0.0}]
    }
    expect_equal [dict get [pedestal_post [pedestal_files dead $levels]] trim_range] 0.0000
}

# Nearest zero in both orders, and the lowest code of equals
case pedestal_post_nearest_orders {
    set levels [uniform 0.35 0.7]
    set f [pedestal_post [pedestal_files nearest_high [replaced $levels 0 0.36]]]
    expect_equal [dict get $f code] -1
    set f [pedestal_post [pedestal_files nearest_low [replaced $levels -1 -0.36]]]
    expect_equal [dict get $f code] 0
    set f [pedestal_post [pedestal_files nearest_equal $levels]]
    expect_equal [dict get $f code] -1
    expect_equal [dict get $f level_at_code] 0.35000
}

# The deck's code must be the nearest one
case pedestal_post_choice_differs {
    pedestal_post_fails [pedestal_files differs [uniform 0.1 0.7] 1] {the deck ran code 1, but code 0}
}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

case pedestal_post_missing {
    pedestal_post_fails [list [file join $pedestal_dir nosuch.txt] [file join $pedestal_dir nosuch.chosen]] \
        {cannot read}
    lassign [pedestal_files present [uniform 0.1 0.7]] levels
    pedestal_post_fails [list $levels [file join $pedestal_dir nosuch.chosen]] {cannot read}
}
case pedestal_post_empty {
    lassign [pedestal_files empty [uniform 0.1 0.7]] levels choice
    close [open $levels w]
    pedestal_post_fails [list $levels $choice] {header}
}
case pedestal_post_header {
    pedestal_post_fails [pedestal_files header [uniform 0.1 0.7] "" "code differential negative positive"] \
        {header}
}
case pedestal_post_garbled {
    pedestal_post_fails [pedestal_files garbled [replaced [uniform 0.1 0.7] 4 2.9x]] {'2.9x' is not a number}
    pedestal_post_fails [pedestal_files not_number [replaced [uniform 0.1 0.7] 4 nan]] {'nan' is not a number}
}
case pedestal_post_short_line {
    set files [pedestal_files short [uniform 0.1 0.7]]
    set channel [open [lindex $files 0] a]
    puts $channel "3 0.1 -8.5"
    close $channel
    pedestal_post_fails $files {3 fields, 4 expected}
}
case pedestal_post_codes {
    set files [pedestal_files twice [uniform 0.1 0.7]]
    set channel [open [lindex $files 0] a]
    puts $channel "3 0.1 -8.5 -8.6"
    close $channel
    pedestal_post_fails $files {code 3 appears twice}
    set files [pedestal_files beyond [uniform 0.1 0.7]]
    set channel [open [lindex $files 0] a]
    puts $channel "16 0.1 -8.5 -8.6"
    close $channel
    pedestal_post_fails $files {'16' is not a code}
    set files [pedestal_files truncated [lrange [uniform 0.1 0.7] 0 29]]
    pedestal_post_fails $files {no level of code 15}
}
case pedestal_post_chosen_garbled {
    pedestal_post_fails [pedestal_files chosen_text [uniform 0.1 0.7] 0x] {'0x' is not a code}
    pedestal_post_fails [pedestal_files chosen_beyond [uniform 0.1 0.7] -16] {'-16' is not a code}
}

# ----------------------------------------------------------------------------
# Hand against bench at the sign-off corners, and the planted trim fault
# ----------------------------------------------------------------------------

# Row of the project's own configuration
proc trim_range_min {} {
    set text [hand::read_text [file join $::root signoff sampler.toml]]
    if {![regexp {name\s*=\s*"trim_range"[^\[]*?min\s*=\s*([-0-9.eE]+)} $text -> min]} {
        error "signoff/sampler.toml has no trim_range row with a min"
    }
    return $min
}

# The negative side's dummies cut from their drivers and held at VSS
proc disconnected_trim {text} {
    set count [regsub -all -line {^(XDN[0-3]\s+OUTN\s+)DUMMYN[0-3](\s)} $text {\1VSS\2} text]
    if {$count != 4} {
        error "the schematic has $count negative dummies, 4 expected"
    }
    return $text
}

# The three corners and the planted case, two runs at a time
set pedestal_corners [pedhand::corners]
set pedestal_runs [file normalize [file join $pedestal_dir runs]]
set pedestal_decks [pedhand::corner_decks $pedestal_runs $pedestal_corners]
set planted [file join $pedestal_runs disconnected]
dict set pedestal_decks $planted [pedhand::deck [lindex $pedestal_corners 0] $planted \
    [disconnected_trim [hand::read_text [file join $root cells sampler.spice]]]]
set pedestal_benches ""
case pedestal_bench_runs {
    set pedestal_benches [pedhand::run_decks $pedestal_decks]
}

case pedestal_hand_corners {
    set result [pedhand::compare_benches $pedestal_runs $pedestal_corners $pedestal_benches]
    foreach line [split [pedhand::summary $result] \n] {
        puts "      $line"
    }
}
case pedestal_bench_rows {
    foreach corner $pedestal_corners {
        set bench [dict get $pedestal_benches [file join $pedestal_runs [dict get $corner name]]]
        if {[dict get $bench trim_range] < [trim_range_min]} {
            error "trim_range [dict get $bench trim_range] mV at [dict get $corner name]"
        }
    }
}
case pedestal_disconnected_trim {
    set range [dict get $pedestal_benches $planted trim_range]
    puts "      trim_range [format %.4f $range] mV at [dict get [lindex $pedestal_corners 0] name]\
        with the negative side's trim disconnected"
    if {$range >= [trim_range_min]} {
        error "trim_range $range mV meets the row with one side's trim disconnected"
    }
}

agree_limits pedestal {pedhand::agree pedestal} 8.5
case pedestal_hand_sign {
    must_fail {pedhand::agree pedestal 8.6 -8.6} {must be positive}
    must_fail {pedhand::agree unit [expr {2 * 0.76}] 0.76} {differ by}
}
case pedestal_disconnect_pattern {
    must_fail {disconnected_trim "XDN0    OUTN       DUMMYN0    OUTN       VSS"} {1 negative dummies}
}

# ----------------------------------------------------------------------------
# Tolerance record
# ----------------------------------------------------------------------------

case pedestal_tolerance_limit {
    pedhand::tolerance_moved 0.2385 0.2884
    pedhand::tolerance_moved 0.2884 0.2385
    must_fail {pedhand::tolerance_moved 0.2385 0.2886} {moves by 0.0501 mV}
    must_fail {pedhand::tolerance_moved 0.2886 0.2385} {moves by 0.0501 mV}
    must_fail {pedhand::tolerance_moved 0.2385 0.23x} {'0.23x' is not a number}
}
case pedestal_tolerance_options {
    set text [pedhand::tighter [hand::read_text [file join $root benches pedestal.sp]]]
    if {[string first {.options reltol=1e-6 vntol=1e-8} $text] < 0} {
        error "the tighter deck has no tighter options"
    }
    must_fail {pedhand::tighter ".options reltol=1e-4"} {no line}
}

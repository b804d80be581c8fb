# ============================================================================
# ron_bench.tcl : tone-period Ron post script on synthetic waveforms
# ============================================================================

set ron_bench_dir [file join $test::scratch ron_bench]
file mkdir $ron_bench_dir

# Waveform of whole 10 ns tone periods from t = 0, one Ron, input level and
# VGS per period, at the given samples per period
proc ron_wave {name rons levels vgs {per_period 100} {header ""}} {
    set path [file join $::ron_bench_dir $name.txt]
    set channel [open $path w]
    if {$header eq ""} {
        set header "time v(in) v(out) i(vload) v(xdut.gate)"
    }
    puts $channel $header
    set period 10e-9
    set pi [expr {acos(-1)}]
    foreach ron $rons level $levels gate $vgs k [lsearch -all $rons *] {
        for {set n 0} {$n < $per_period} {incr n} {
            set t [expr {($k + double($n) / $per_period) * $period}]
            set i [expr {1e-5 * sin(2 * $pi * $t / $period)}]
            set vout [expr {$level - $ron * $i}]
            puts $channel [format "%.6e %.9e %.9e %.9e %.9e" \
                $t $level $vout $i [expr {$level + $gate}]]
        }
    }
    close $channel
    return $path
}

# Figures printed by the post script over whole periods from 0 to stop
proc ron_post {path {stop 30e-9}} {
    set output [exec tclsh benches/ron.tcl $path 0 10e-9 $stop 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ron_post_fails {path pattern {stop 30e-9}} {
    must_fail {exec tclsh benches/ron.tcl $path 0 10e-9 $stop} $pattern
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

case ron_bench_recovers {
    set f [ron_post [ron_wave flat {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6}]]
    expect_equal [dict get $f ron_max] 150.00
    expect_equal [dict get $f vgs_min] 1.6000
}

# Worst period first and last
case ron_bench_worst_last {
    set f [ron_post [ron_wave last {120 130 180} {0.7 0.9 1.1} {1.6 1.6 1.6}]]
    expect_equal [dict get $f ron_max] 180.00
    expect_equal [dict get $f ron_input] 1.100
}
case ron_bench_worst_first {
    set f [ron_post [ron_wave first {180 130 120} {0.7 0.9 1.1} {1.6 1.6 1.6}]]
    expect_equal [dict get $f ron_max] 180.00
    expect_equal [dict get $f ron_input] 0.700
}
case ron_bench_vgs_order {
    set f [ron_post [ron_wave vgs_last {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.5}]]
    expect_equal [dict get $f vgs_min] 1.5000
    set f [ron_post [ron_wave vgs_first {150 150 150} {0.7 0.9 1.1} {1.5 1.6 1.6}]]
    expect_equal [dict get $f vgs_min] 1.5000
}

# Either side of the row's 200 ohm, printed without rounding across it
case ron_bench_row_edges {
    set f [ron_post [ron_wave above {150 200.5 150} {0.7 0.9 1.1} {1.6 1.6 1.6}]]
    expect_equal [dict get $f ron_max] 200.50
    set f [ron_post [ron_wave below {150 199.5 150} {0.7 0.9 1.1} {1.6 1.6 1.6}]]
    expect_equal [dict get $f ron_max] 199.50
}

# A period needs 20 samples
case ron_bench_samples {
    ron_post [ron_wave enough {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6} 20]
    ron_post_fails [ron_wave sparse {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6} 19] \
        {holds 19 samples}
}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

case ron_bench_reversed {
    ron_post_fails [ron_wave reversed {150 -150 150} {0.7 0.9 1.1} {1.6 1.6 1.6}] \
        {current sense is reversed}
}
case ron_bench_missing {
    ron_post_fails [file join $ron_bench_dir nosuch.txt] {cannot read}
}
case ron_bench_empty {
    set path [file join $ron_bench_dir empty.txt]
    close [open $path w]
    ron_post_fails $path {header}
}
case ron_bench_header {
    ron_post_fails [ron_wave header {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6} 100 \
        "time v(in) v(out) v(xdut.gate) i(vload)"] {header}
}
case ron_bench_garbled {
    set path [ron_wave garbled {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6}]
    set channel [open $path a]
    puts $channel "2.9e-08 0.9 0.9x 1e-6 2.5"
    close $channel
    ron_post_fails $path {'0.9x' is not a number}
}
case ron_bench_short_line {
    set path [ron_wave short {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6}]
    set channel [open $path a]
    puts $channel "2.9e-08 0.9 0.9"
    close $channel
    ron_post_fails $path {3 fields, 5 expected}
}
case ron_bench_no_period {
    ron_post_fails [ron_wave truncated {150} {0.7} {1.6}] {holds 0 samples}
}
case ron_bench_window {
    ron_post_fails [ron_wave window {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6}] \
        {holds no whole tone period} 5e-9
}

# First and last periods, each with its own input level
case ron_bench_ends {
    set f [ron_post [ron_wave ends {120 130 180} {1.1 0.9 0.7} {1.6 1.6 1.6}]]
    expect_equal [dict get $f ron_start] 120.00
    expect_equal [dict get $f ron_start_input] 1.100
    expect_equal [dict get $f ron_end] 180.00
    expect_equal [dict get $f ron_end_input] 0.700
}

# Period table beside the waveform, one row a period in time order
case ron_bench_period_table {
    set path [ron_wave table {120 130 180} {1.1 0.9 0.7} {1.6 1.5 1.4}]
    ron_post $path
    set channel [open [file join [file dirname $path] ron_periods.md]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    expect_equal [llength $lines] 5
    expect_equal [lindex $lines 2] "| 1.100 | 120.0 | 1.600 |"
    expect_equal [lindex $lines 4] "| 0.700 | 180.0 | 1.400 |"
}

# The sampler's deck names the top plate and the positive side's gate
case ron_bench_sampler_header {
    set f [ron_post [ron_wave sampler {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6} 100 \
        "time v(in) v(xdut.topp) i(vload) v(xdut.xbootp.gate)"]]
    expect_equal [dict get $f ron_max] 150.00
    set f [ron_post [ron_wave sampler_extracted {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6} 100 \
        "time v(in) v(xdut.topp) i(vload) v(xdut.xbootp_gate)"]]
    expect_equal [dict get $f ron_max] 150.00
    ron_post_fails [ron_wave sampler_swapped {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6} 100 \
        "time v(in) v(xdut.xbootp.gate) i(vload) v(xdut.topp)"] {header}
}

# A value that is no plain decimal number
case ron_bench_nan {
    set path [ron_wave nan {150 150 150} {0.7 0.9 1.1} {1.6 1.6 1.6}]
    set channel [open $path a]
    puts $channel "2.9e-08 0.9 nan 1e-6 2.5"
    close $channel
    ron_post_fails $path {'nan' is not a number}
}

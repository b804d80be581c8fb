# ============================================================================
# fft.tcl : SFDR post script on synthetic tones and the bench deck
# ============================================================================

set fft_dir [file join $test::scratch fft]
file mkdir $fft_dir

# Fundamental of the held samples
set fft_amplitude 0.475
set fft_bin       31

# Samples of the fundamental and of spurs given as {cycles dBc phase}, where
# cycles counts periods in 64 samples and may lie past Nyquist. A spur's level
# is its power against the fundamental's, so a Nyquist spur, which holds its
# whole power in one bin, takes 1/sqrt(2) of the amplitude.
proc fft_tone {name spurs {count 64} {fundamental_bin 31}} {
    set path [file join $::fft_dir $name.txt]
    set pi [expr {acos(-1)}]
    set channel [open $path w]
    puts $channel " time            held"
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {0.011 + $::fft_amplitude * sin(2 * $pi * $fundamental_bin * $n / 64.0 + 0.3)}]
        foreach spur $spurs {
            lassign $spur cycles dbc phase
            set amplitude [expr {$::fft_amplitude * pow(10, $dbc / 20.0)}]
            if {$cycles % 32 == 0} {
                set amplitude [expr {$amplitude / sqrt(2)}]
            }
            set x [expr {$x + $amplitude * cos(2 * $pi * $cycles * $n / 64.0 + $phase)}]
        }
        puts $channel [format " %.8e %.9e" [expr {(3 + $n) * 20e-9 - 100e-12}] $x]
    }
    close $channel
    return $path
}

# Figures and the largest spur's bin of each code from the post script
proc fft_post {paths} {
    set output [exec tclsh benches/fft.tcl {*}$paths 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^code (-?\d+): .* largest spur at bin (\d+)$} $line -> code bin]} {
            dict set figures spur_bin_$code $bin
        }
    }
    return $figures
}

proc fft_post_fails {paths pattern} {
    must_fail {exec tclsh benches/fft.tcl {*}$paths} $pattern
}

# Three codes of one tone each, spurs given per code
proc fft_codes {name m15 zero p15} {
    set paths {}
    foreach tag {m15 0 p15} spurs [list $m15 $zero $p15] {
        lappend paths [fft_tone ${name}_$tag $spurs]
    }
    return $paths
}

# Minimum of the locked SFDR row
proc fft_row_min {} {
    set channel [open signoff/sampler.limits.toml]
    set text [read $channel]
    close $channel
    if {![regexp {name\s*=\s*"sfdr"[^\[]*?\nmin\s*=\s*([0-9.]+)} $text -> minimum]} {
        error "no sfdr row with a min in signoff/sampler.limits.toml"
    }
    return $minimum
}

# Spectrum file beside the samples as a dict of bin and power in dB
proc fft_spectrum {path} {
    set channel [open [file rootname $path]_spectrum.txt]
    gets $channel
    set levels {}
    while {[gets $channel line] >= 0} {
        lassign $line bin level
        dict set levels $bin $level
    }
    close $channel
    return $levels
}

# ----------------------------------------------------------------------------
# DFT against numpy
# ----------------------------------------------------------------------------

# numpy's one-sided power of bins 1 to 32, the Nyquist bin taken once
set fft_numpy {
import sys, numpy
x = numpy.loadtxt(sys.argv[1], skiprows=1)[:, 1]
power = 2 * numpy.abs(numpy.fft.rfft(x - x.mean())) ** 2 / len(x) ** 2
power[-1] /= 2
for k in range(1, len(power)):
    print(k, 10 * numpy.log10(max(power[k], 1e-40)))
}

case fft_dft_numpy {
    set harmonics {{62 -55 0.4} {93 -63 1.1} {124 -71 2.0} {155 -78 0.7} {17 -90 0.0} {32 -84 0.0}}
    set path [fft_tone numpy $harmonics]
    set paths [list $path [fft_tone numpy_0 {}] [fft_tone numpy_p15 {}]]
    set figures [fft_post $paths]
    set tcl [fft_spectrum $path]
    set reference {}
    foreach line [split [exec python3 -c $fft_numpy $path] \n] {
        lassign $line bin level
        dict set reference $bin $level
    }
    expect_equal [lsort -integer [dict keys $tcl]] [lsort -integer [dict keys $reference]]
    set compared 0
    dict for {bin level} $reference {
        set own [dict get $tcl $bin]
        if {$level > -150} {
            if {abs($own - $level) > 0.1} {
                error "bin $bin: Tcl [format %.3f $own] dB, numpy [format %.3f $level] dB"
            }
            incr compared
        } elseif {$own > -140} {
            error "bin $bin: Tcl [format %.3f $own] dB where numpy has no tone"
        }
    }
    expect_equal $compared 7
    set fundamental [dict get $reference $fft_bin]
    set spur -1000
    dict for {bin level} $reference {
        if {$bin != $fft_bin && $level > $spur} { set spur $level }
    }
    set numpy_sfdr [expr {$fundamental - $spur}]
    if {abs([dict get $figures sfdr_m15] - $numpy_sfdr) > 0.1} {
        error "sfdr_m15 [dict get $figures sfdr_m15] dB, numpy [format %.2f $numpy_sfdr] dB"
    }
    expect_equal [dict get $figures spur_bin_-15] 2
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Either side of the row, on code zero alone
case fft_row_past {
    set f [fft_post [fft_codes past {{62 -80 0}} {{93 -61.9 0.5}} {{62 -80 0}}]]
    expect_equal [dict get $f sfdr] 61.90
    if {[dict get $f sfdr] >= [fft_row_min]} {
        error "sfdr [dict get $f sfdr] dB meets the row's [fft_row_min] dB"
    }
}
case fft_row_inside {
    set f [fft_post [fft_codes inside {{62 -80 0}} {{93 -62.1 0.5}} {{62 -80 0}}]]
    expect_equal [dict get $f sfdr] 62.10
    if {[dict get $f sfdr] < [fft_row_min]} {
        error "sfdr [dict get $f sfdr] dB misses the row's [fft_row_min] dB"
    }
}

# Harmonics past Nyquist at their folded bins
case fft_folded_third {
    set f [fft_post [fft_codes third {{93 -70 0.2}} {} {}]]
    expect_equal [dict get $f spur_bin_-15] 29
    expect_equal [dict get $f sfdr_m15] 70.00
}
case fft_folded_second {
    set f [fft_post [fft_codes second {} {} {{62 -66 1.3}}]]
    expect_equal [dict get $f spur_bin_15] 2
    expect_equal [dict get $f sfdr_p15] 66.00
}

# Larger spur in the first and in the last bin
case fft_spur_first {
    set f [fft_post [fft_codes first {{1 -65 0.1} {32 -70 0}} {} {}]]
    expect_equal [dict get $f spur_bin_-15] 1
    expect_equal [dict get $f sfdr_m15] 65.00
}
case fft_spur_last {
    set f [fft_post [fft_codes last {{1 -70 0.1} {32 -65 0}} {} {}]]
    expect_equal [dict get $f spur_bin_-15] 32
    expect_equal [dict get $f sfdr_m15] 65.00
}

# Lowest code first and last
case fft_lowest_first {
    set f [fft_post [fft_codes low_first {{62 -66 0}} {{62 -70 0}} {{62 -74 0}}]]
    expect_equal [dict get $f sfdr] 66.00
    expect_equal [list [dict get $f sfdr_m15] [dict get $f sfdr_0] [dict get $f sfdr_p15]] \
        {66.00 70.00 74.00}
}
case fft_lowest_last {
    set f [fft_post [fft_codes low_last {{62 -74 0}} {{62 -70 0}} {{62 -66 0}}]]
    expect_equal [dict get $f sfdr] 66.00
    expect_equal [list [dict get $f sfdr_m15] [dict get $f sfdr_0] [dict get $f sfdr_p15]] \
        {74.00 70.00 66.00}
}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

case fft_missing {
    set paths [fft_codes missing {} {} {}]
    fft_post_fails [lreplace $paths 1 1 [file join $fft_dir nosuch.txt]] {cannot read}
}
case fft_short {
    set paths [fft_codes short {} {} {}]
    fft_post_fails [lreplace $paths 2 2 [fft_tone short_63 {} 63]] {holds 63 samples, 64 expected}
    fft_post_fails [lreplace $paths 2 2 [fft_tone long_65 {} 65]] {holds 65 samples, 64 expected}
}
case fft_empty {
    set path [file join $fft_dir empty.txt]
    close [open $path w]
    fft_post_fails [lreplace [fft_codes empty {} {} {}] 0 0 $path] {header}
}
case fft_garbled {
    foreach {bad pattern} {
        "0.4x"            {'0.4x' is not a number}
        "nan"             {'nan' is not a number}
        "inf"             {'inf' is not a number}
        "0.1 0.2"         {3 fields, 2 expected}
    } {
        set paths [fft_codes garbled {} {} {}]
        set channel [open [lindex $paths 1]]
        set lines [split [read -nonewline $channel] \n]
        close $channel
        set lines [lreplace $lines 20 20 " 4.19e-07 $bad"]
        set channel [open [lindex $paths 1] w]
        puts $channel [join $lines \n]
        close $channel
        fft_post_fails $paths $pattern
    }
}
case fft_header {
    set paths [fft_codes header {} {} {}]
    set channel [open [lindex $paths 0] w]
    puts $channel " time            outp"
    close $channel
    fft_post_fails $paths {header 'time +outp' is not 'time held'}
}

# Fundamental below a spur, and a tone off bin 31
case fft_fundamental_below {
    fft_post_fails [fft_codes below {} {{62 1 0}} {}] {bin 31 is not the largest bin, bin 2}
}
case fft_fundamental_moved {
    set paths [fft_codes moved {} {} {}]
    fft_post_fails [lreplace $paths 0 0 [fft_tone moved_30 {} 64 30]] {bin 31 is not the largest bin, bin 30}
}
case fft_no_folder {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec tclsh benches/fft.tcl} message]
    array set ::env $saved
    if {!$code || ![regexp {SIGNOFF_DIR is not set} $message]} {
        error "a missing SIGNOFF_DIR was not reported: $message"
    }
}

# ----------------------------------------------------------------------------
# Bench deck on the ideal stand-in
# ----------------------------------------------------------------------------

# Committed deck, or text of it, on tests/cases/sampler_ideal.spice in a
# folder of its own
proc fft_deck_run {name {text ""}} {
    if {$text eq ""} {
        set channel [open benches/fft.sp]
        set text [read $channel]
        close $channel
    }
    set lines [split $text \n]
    set lines [linsert $lines 1 ".param vdd = 1.8" \
        ".include [file join $::root tests cases sampler_ideal.spice]"]
    set dir [file join $::fft_dir $name]
    file delete -force $dir
    file mkdir $dir
    set deck [file join $dir fft.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    cd $dir
    set code [catch {exec env OMP_NUM_THREADS=1 ngspice -b fft.sp 2>@1} output]
    cd $::root
    if {$code} {
        error "ngspice failed on $deck: [lindex [split $output \n] end]"
    }
    if {[regexp -nocase {(?n)^.*(\merror\M|aborted|too small).*$} $output line]} {
        error "ngspice reported an error on $deck: $line"
    }
    return $dir
}

# Mean of the held samples and their times
proc fft_samples {path} {
    set channel [open $path]
    gets $channel
    set times {}
    set sum 0.0
    while {[gets $channel line] >= 0} {
        lassign $line time held
        lappend times $time
        set sum [expr {$sum + $held}]
    }
    close $channel
    return [list [expr {$sum / [llength $times]}] $times]
}

case fft_deck_ideal {
    set dir [fft_deck_run ideal]
    set paths {}
    foreach tag {m15 0 p15} {
        lappend paths [file join $dir fft_$tag.txt]
    }
    set f [fft_post $paths]
    puts [format "      ideal stand-in: sfdr %s dB (codes -15, 0, +15: %s, %s, %s dB)" \
        [dict get $f sfdr] [dict get $f sfdr_m15] [dict get $f sfdr_0] [dict get $f sfdr_p15]]
    if {[dict get $f sfdr] < 150} {
        error "sfdr [dict get $f sfdr] dB on the ideal stand-in, 150 dB expected"
    }

    # Code -15 raises OUTP by 15 units of 0.75 mV, code 15 raises OUTN
    foreach path $paths units {15 0 -15} {
        set mean [lindex [fft_samples $path] 0]
        if {abs($mean - $units * 0.75e-3) > 1e-6} {
            error "[file tail $path]: mean [format %.6f $mean] V, [format %.6f [expr {$units * 0.75e-3}]] V expected"
        }
    }

    # One sample 100 ps before each CLK rise, from the end of period 2
    set times [lindex [fft_samples [lindex $paths 0]] 1]
    foreach time $times k [lsearch -all $times *] {
        set expected [expr {(3 + $k) * 20e-9 - 100e-12}]
        if {abs($time - $expected) > 1e-15} {
            error "sample $k at $time s, $expected s expected"
        }
    }
}

# Bits of each side's word in order: 5 and 10 set alternate bits
case fft_deck_bits {
    set text [bench_changed fft "foreach code -15 0 15" "foreach code -5 10"]
    set dir [fft_deck_run bits $text]
    foreach tag {m5 p10} units {5 -10} {
        set mean [lindex [fft_samples [file join $dir fft_$tag.txt]] 0]
        if {abs($mean - $units * 0.75e-3) > 1e-6} {
            error "fft_$tag.txt: mean [format %.6f $mean] V, [format %.6f [expr {$units * 0.75e-3}]] V expected"
        }
    }
}

# ============================================================================
# fft.tcl : SFDR of the held samples at three trim codes
# ============================================================================

# Usage: tclsh benches/fft.tcl ?M15 ZERO P15?
# The files default to fft_m15.txt, fft_0.txt and fft_p15.txt in $SIGNOFF_DIR.

set tags        {m15 0 p15}
set codes       {-15 0 15}
set count       64
set fundamental 31
set columns     {time held}

proc fail {message} {
    puts stderr "fft.tcl: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] table.tcl]

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if {[llength $argv] == 3} {
    set paths $argv
} elseif {[llength $argv] == 0} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no files given and SIGNOFF_DIR is not set"
    }
    set paths {}
    foreach tag $tags {
        lappend paths [file join $env(SIGNOFF_DIR) fft_$tag.txt]
    }
} else {
    fail "usage: tclsh benches/fft.tcl ?M15 ZERO P15?"
}

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

proc read_samples {path} {
    global columns count
    set samples [lmap row [read_table $path $columns] {expr {double([lindex $row 1])}}]
    if {[llength $samples] != $count} {
        fail "$path holds [llength $samples] samples, $count expected"
    }
    return $samples
}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

# One-sided power of bins 1 to N/2 in V^2, the Nyquist bin taken once
proc spectrum {samples} {
    set n [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / $n}]
    set pi [expr {acos(-1)}]
    for {set j 0} {$j < $n} {incr j} {
        set cosine($j) [expr {cos(2 * $pi * $j / $n)}]
        set sine($j)   [expr {sin(2 * $pi * $j / $n)}]
    }
    set powers {}
    for {set k 1} {$k <= $n / 2} {incr k} {
        set real 0.0
        set imaginary 0.0
        set i 0
        foreach x $samples {
            set j [expr {($k * $i) % $n}]
            set real      [expr {$real + ($x - $mean) * $cosine($j)}]
            set imaginary [expr {$imaginary - ($x - $mean) * $sine($j)}]
            incr i
        }
        set sides [expr {2 * $k == $n ? 1 : 2}]
        lappend powers [expr {$sides * ($real * $real + $imaginary * $imaginary) / ($n * $n)}]
    }
    return $powers
}

# ----------------------------------------------------------------------------
# SFDR per code
# ----------------------------------------------------------------------------

set lowest ""
foreach path $paths tag $tags code $codes {
    set powers [spectrum [read_samples $path]]

    # Spectrum beside the samples, a bin without power at -400 dB
    set table [file rootname $path]_spectrum.txt
    if {[catch {open $table w} channel]} { fail "cannot write $table" }
    puts $channel "bin power_db"
    set bin 1
    foreach power $powers {
        set level [expr {$power > 0 ? 10 * log10($power) : -400.0}]
        puts $channel [format "%d %.4f" $bin $level]
        incr bin
    }
    close $channel

    # Fundamental against the largest other bin
    set signal [lindex $powers [expr {$fundamental - 1}]]
    set spur -1.0
    set bin 1
    foreach power $powers {
        if {$bin != $fundamental && $power > $spur} {
            set spur $power
            set spur_bin $bin
        }
        incr bin
    }
    if {$spur >= $signal} {
        fail "code $code: the fundamental at bin $fundamental is not the largest bin, bin $spur_bin holds as much or more"
    }
    if {$spur <= 0.0} {
        fail "code $code: no bin but the fundamental holds any power"
    }
    set sfdr [expr {10 * log10($signal / $spur)}]
    puts [format "code %d: fundamental %.4f V at bin %d, largest spur at bin %d" \
        $code [expr {sqrt(2 * $signal)}] $fundamental $spur_bin]
    set figures($tag) $sfdr
    if {$lowest eq "" || $sfdr < $lowest} { set lowest $sfdr }
}

foreach tag $tags {
    puts [format "sfdr_%s = %.2f" $tag $figures($tag)]
}
puts [format "sfdr = %.2f" $lowest]

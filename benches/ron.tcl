# ============================================================================
# ron.tcl : Ron and smallest VGS over the tone periods
# ============================================================================

# Usage: tclsh benches/ron.tcl ?FILE? ?START PERIOD STOP?
# FILE defaults to ron_ramp.txt in $SIGNOFF_DIR. The window holds whole tone
# periods of benches/ron.sp, from the first full period after the tone starts
# to the end of the ramp. The columns of benches/ron_sampler.sp name the
# sampler's top plate and its positive side's gate instead, the gate as
# xbootp_gate on the extracted sampler, whose label joins the names.

set ramp_start  260e-9
set tone_period 10e-9
set ramp_stop   450e-9
set headers     {
    {time v(in) v(out) i(vload) v(xdut.gate)}
    {time v(in) v(xdut.topp) i(vload) v(xdut.xbootp.gate)}
    {time v(in) v(xdut.topp) i(vload) v(xdut.xbootp_gate)}
}

proc fail {message} {
    puts stderr "ron.tcl: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] table.tcl]

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if {[llength $argv] ni {0 1 4}} {
    fail "usage: tclsh benches/ron.tcl ?FILE? ?START PERIOD STOP?"
}
if {[llength $argv] >= 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) ron_ramp.txt]
} else {
    fail "no file given and SIGNOFF_DIR is not set"
}
if {[llength $argv] == 4} {
    lassign [lrange $argv 1 3] ramp_start tone_period ramp_stop
    foreach value [list $ramp_start $tone_period $ramp_stop] {
        if {![string is double -strict $value]} { fail "window '$value' is not a number" }
    }
}
if {$tone_period <= 0 || $ramp_stop <= $ramp_start} {
    fail "window $ramp_start to $ramp_stop by $tone_period is empty"
}

# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

set rows [read_table_any $path $headers]

# ----------------------------------------------------------------------------
# Ron per tone period
# ----------------------------------------------------------------------------

# Least squares through the origin: the ramp's own current obeys the same Ron,
# so no offset term is fitted.
set count [expr {int(floor(($ramp_stop - $ramp_start) / $tone_period + 1e-6))}]
if {$count < 1} { fail "the window holds no whole tone period" }
for {set k 0} {$k < $count} {incr k} {
    set sum_vi($k) 0.0
    set sum_ii($k) 0.0
    set samples($k) 0
    set level($k) 0.0
    set vgs_low($k) ""
}
set vgs_min ""
foreach row $rows {
    lassign $row t vin vout iload vgate
    if {$t < $ramp_start || $t >= $ramp_start + $count * $tone_period} { continue }
    set k [expr {int(($t - $ramp_start) / $tone_period)}]
    set dv [expr {$vin - $vout}]
    set sum_vi($k) [expr {$sum_vi($k) + $dv * $iload}]
    set sum_ii($k) [expr {$sum_ii($k) + $iload * $iload}]
    set level($k)  [expr {$level($k) + $vin}]
    incr samples($k)
    set vgs [expr {$vgate - min($vin, $vout)}]
    if {$vgs_min eq "" || $vgs < $vgs_min} { set vgs_min $vgs }
    if {$vgs_low($k) eq "" || $vgs < $vgs_low($k)} { set vgs_low($k) $vgs }
}

set ron_max ""
for {set k 0} {$k < $count} {incr k} {
    if {$samples($k) < 20} {
        fail "tone period $k holds $samples($k) samples, at least 20 needed"
    }
    if {$sum_ii($k) <= 0.0} { fail "tone period $k carries no load current" }
    set ron [expr {$sum_vi($k) / $sum_ii($k)}]
    if {$ron <= 0.0} {
        fail "tone period $k gives Ron [format %.3g $ron] ohm, so the current sense is reversed"
    }
    if {$ron_max eq "" || $ron > $ron_max} {
        set ron_max  $ron
        set ron_input [expr {$level($k) / $samples($k)}]
    }
}

# Table of every period beside the waveform, for the datasheet
set table [file join [file dirname $path] ron_periods.md]
if {[catch {open $table w} channel]} { fail "cannot write $table" }
puts $channel "| Input (V) | Ron (ohm) | Smallest VGS (V) |"
puts $channel "|---|---|---|"
for {set k 0} {$k < $count} {incr k} {
    puts $channel [format "| %.3f | %.1f | %.3f |" [expr {$level($k) / $samples($k)}] \
        [expr {$sum_vi($k) / $sum_ii($k)}] $vgs_low($k)]
}
close $channel

set last [expr {$count - 1}]
foreach name {start end} k [list 0 $last] {
    puts [format "ron_%s = %.2f" $name [expr {$sum_vi($k) / $sum_ii($k)}]]
    puts [format "ron_%s_input = %.3f" $name [expr {$level($k) / $samples($k)}]]
}
puts [format "ron_max = %.2f" $ron_max]
puts [format "ron_input = %.3f" $ron_input]
puts [format "vgs_min = %.4f" $vgs_min]

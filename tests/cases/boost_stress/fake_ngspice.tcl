# ============================================================================
# fake_ngspice.tcl : stand-in simulator for the stress bench's tests
# ============================================================================

proc fake_fail {message} {
    puts stderr "fake_ngspice: $message"
    exit 1
}

# Run name, stop time, waveform path and saved vectors of a bench deck
proc fake_read_deck {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {![regexp {^stress_(\S+) :} [lindex $lines 0] -> run]} {
        fake_fail "deck $path has no stress title line"
    }
    set stop ""
    set wave ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tran   { set stop [lindex $words 2] }
            wrdata { set wave [lindex $words 1]; set vectors [lrange $words 2 end] }
        }
    }
    if {$stop eq "" || $wave eq ""} {
        fake_fail "deck $path has no tran or wrdata line"
    }
    return [list $run $stop $wave $vectors]
}

# Every vector at 0 V in 1 ns steps to the end time, with the planted
# values of FAKE_SPICE_PLANT (run, vector, volts, ns) at their steps
proc fake_write_wave {run stop wave vectors end} {
    set plants [expr {[info exists ::env(FAKE_SPICE_PLANT)] ? $::env(FAKE_SPICE_PLANT) : ""}]
    set count [expr {round($end / 1e-9)}]
    set lines [list [join [concat time $vectors] " "]]
    for {set k 0} {$k <= $count} {incr k} {
        set row [lrepeat [llength $vectors] 0.0]
        foreach {where vector value at} $plants {
            set column [lsearch -exact $vectors $vector]
            if {$where eq $run && $column >= 0 && round($at) == $k} {
                lset row $column $value
            }
        }
        set t [expr {$k == $count ? $end : $k * 1e-9}]
        lappend lines [join [concat [format %.6e $t] $row] " "]
    }
    set handle [open $wave w]
    puts $handle [join $lines \n]
    close $handle
}

# FAKE_SPICE: wave (default), crash, silent (no waveform) or short (half
# the run)
lassign $argv flag deck
if {$flag ne "-b" || $deck eq ""} {
    fake_fail "usage: ngspice -b DECK"
}
lassign [fake_read_deck $deck] run stop wave vectors
set mode [expr {[info exists env(FAKE_SPICE)] ? $env(FAKE_SPICE) : "wave"}]
switch -- $mode {
    wave   { fake_write_wave $run $stop $wave $vectors $stop }
    short  { fake_write_wave $run $stop $wave $vectors [expr {$stop / 2}] }
    silent {}
    crash  { fake_fail "simulation crashed" }
    default { fake_fail "unknown mode $mode" }
}

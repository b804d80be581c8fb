# ============================================================================
# ron_check.tcl : triode Ron of the main switch against its bench
# ============================================================================

namespace eval ronhand {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable cell      switch_test_main
    variable vs        0.9
    variable vgs       1.8
    variable vgs_fit   1.5
    variable vds       0.005
    variable tolerance 0.25
}

# ----------------------------------------------------------------------------
# Reading figures
# ----------------------------------------------------------------------------

# Last "name = value" line of a simulator output
proc ronhand::figure {text name} {
    set pattern "(?n)^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$"
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] == 0} {
        error "ron_check: no '$name = value' line in the output"
    }
    set value [lindex $found end]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "ron_check: $name '$value' is not a number"
    }
    return [expr {double($value)}]
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

proc ronhand::header {corner temp {cell ""}} {
    variable root
    global env
    if {$cell eq ""} {
        set cell $ronhand::cell
    }
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} {
        error "ron_check: model library $lib not found"
    }
    return [join [list \
        ".lib $lib $corner" \
        ".include [file join $root cells $cell.spice]" \
        ".param vdd = 1.8" \
        ".temp $temp"] \n]
}

# Two operating points of the bench's device: VTH at the bench's VGS, and
# the drain current at a lower VGS, from which mu Cox W/L is taken.
proc ronhand::op_deck {corner temp} {
    variable cell
    variable vs
    variable vgs
    variable vgs_fit
    variable vds
    set mos "@m.xdut.xm1.msky130_fd_pr__nfet_01v8"
    return [join [list \
        "ron_op : operating points of $cell" \
        [header $corner $temp] \
        "VS  S 0 dc $vs" \
        "VGS G S dc $vgs" \
        "VDS D S dc $vds" \
        "VW  W 0 dc 1.8" \
        "xdut S D G W $cell" \
        ".control" \
        "op" \
        "let vth_bench = $mos\[vth\]" \
        "echo \"vth_bench = \$&vth_bench\"" \
        "alter VGS dc = $vgs_fit" \
        "op" \
        "let vth_fit = $mos\[vth\]" \
        "let id_fit = $mos\[id\]" \
        "echo \"vth_fit = \$&vth_fit\"" \
        "echo \"id_fit = \$&id_fit\"" \
        ".endc" \
        ".end"] \n]
}

# The bench deck as committed, with models and the schematic added
proc ronhand::bench_deck {corner temp {text ""} {bench switch_ron} {cell ""}} {
    variable root
    if {$text eq ""} {
        set path [file join $root benches $bench.sp]
        if {![file exists $path]} {
            error "ron_check: bench $path not found"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
    }
    set lines [split $text \n]
    return [join [linsert $lines 1 [header $corner $temp $cell]] \n]
}

proc ronhand::simulate {deck dir name} {
    if {[auto_execok ngspice] eq ""} {
        error "ron_check: ngspice is not installed"
    }
    file mkdir $dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ron_check: ngspice failed on $path\n$output"
    }
    if {[regexp -nocase {(?n)^.*\merror\M.*$} $output line]} {
        error "ron_check: ngspice reported an error on $path: $line"
    }
    return $output
}

# ----------------------------------------------------------------------------
# Triode formula and comparison
# ----------------------------------------------------------------------------

# mu Cox W/L from Id = K ((VGS - VTH) VDS - VDS^2/2), then R = 1/(K (VGS - VTH))
proc ronhand::triode {vth_bench vth_fit id_fit} {
    variable vgs
    variable vgs_fit
    variable vds
    set overdrive_fit [expr {$vgs_fit - $vth_fit}]
    set overdrive     [expr {$vgs - $vth_bench}]
    if {$overdrive_fit <= 0 || $overdrive <= 0} {
        error "ron_check: the device is not above threshold (VTH $vth_bench V)"
    }
    if {$id_fit <= 0} {
        error "ron_check: drain current $id_fit A is not positive"
    }
    set k [expr {$id_fit / ($overdrive_fit * $vds - $vds * $vds / 2.0)}]
    return [expr {1.0 / ($k * $overdrive)}]
}

proc ronhand::agree {hand bench} {
    variable tolerance
    if {$bench <= 0 || $hand <= 0} {
        error "ron_check: Ron must be positive (hand $hand, bench $bench)"
    }
    set error [expr {($hand - $bench) / $bench}]
    if {abs($error) > $tolerance} {
        error [format "ron_check: hand Ron %.2f ohm and bench Ron %.2f ohm differ by %+.1f %%" \
            $hand $bench [expr {100 * $error}]]
    }
    return $error
}

# Hand and bench Ron at one corner, as a dict
proc ronhand::run {dir {corner tt} {temp 27} {bench_text ""}} {
    set op    [simulate [op_deck $corner $temp] $dir ron_op]
    set bench [simulate [bench_deck $corner $temp $bench_text] $dir switch_ron]
    set hand [triode [figure $op vth_bench] [figure $op vth_fit] [figure $op id_fit]]
    set measured [figure $bench ron_vcm]
    return [dict create hand $hand bench $measured vth [figure $op vth_bench] \
        error [agree $hand $measured]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ronhand::run [file join $ronhand::root build hand ron]} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "hand Ron %.2f ohm, bench Ron %.2f ohm, VTH %.4f V, error %+.1f %%" \
        [dict get $result hand] [dict get $result bench] [dict get $result vth] \
        [expr {100 * [dict get $result error]}]]
}

# ============================================================================
# held_caps.tcl : held node capacitance bench on small netlists
# ============================================================================

set held_dir   [file join $test::scratch held_caps]
set held_cases [file join $root tests cases held_caps]
set held_bench [file join $root benches held_caps.tcl]
file mkdir $held_dir

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Header of the kit models at tt_27, as the sign-off writes it, which
# ngspice reads far faster than the whole library
proc held_header {} {
    set path [file join $::held_dir header.spice]
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $root sky130A libs.tech combined]
    set handle [open $path w]
    foreach {name value} {MC_MM_SWITCH 0 MC_PR_SWITCH 0 corner_factor 1 \
            process_mc_factor 1 mismatch_factor 1} {
        puts $handle ".param $name=$value"
    }
    foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global
                  models_fet models_bjt models_diodes models_resistors models_capacitors} {
        puts $handle ".include [file join $kit continuous $file.spice]"
    }
    foreach file [list [file join corners tt.spice] [file join corners tt specialized_cells.spice] \
            [file join rescap res_typical__cap_typical.spice] \
            [file join rescap res_typical__cap_typical__lin.spice]] {
        puts $handle ".include [file join $kit $file]"
    }
    puts $handle ".temp 27"
    puts $handle ".param vdd=1.8"
    close $handle
    return $path
}

# Output and exit status of the bench on a netlist, with SIGNOFF_* unset
proc held_run {netlist {header ""} {name ""}} {
    if {$header eq ""} {
        set header [held_header]
    }
    if {$name eq ""} {
        set name [file rootname [file tail $netlist]]
    }
    set code [catch {exec env -u SIGNOFF_NETLIST -u SIGNOFF_HEADER -u SIGNOFF_DIR \
        tclsh $::held_bench -netlist $netlist -header $header \
        -dir [file join $::held_dir $name] 2>@1} output]
    return [list $code $output]
}

proc held_case {name} {
    return [file join $::held_cases $name.spice]
}

# The balanced case with one string replaced, which must be there
proc held_changed {name from to} {
    set handle [open [held_case balanced]]
    set text [read $handle]
    close $handle
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the balanced case has no '$from'"
    }
    set path [file join $::held_dir $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    return $path
}

# Figures of a run that must pass
proc held_figures {netlist args} {
    lassign [held_run $netlist {*}$args] code output
    if {$code} {
        error "the bench failed: [string range $output 0 600]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict set figures output $output
    return $figures
}

proc held_fails {netlist pattern args} {
    lassign [held_run $netlist {*}$args] code output
    if {!$code} {
        error "the bench passed: [string range $output 0 600]"
    }
    if {![regexp -- $pattern $output]} {
        error "the bench failed without '$pattern': [string range $output 0 600]"
    }
}

proc held_expect {figures expected} {
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            error "no '$name = value' line"
        }
        expect_equal [dict get $figures $name] $value
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

case held_caps_balanced {
    held_expect [held_figures [held_case balanced]] \
        {held_p 40.0000 held_n 40.0000 wire_p 40.0000 held_mismatch 0.0000}
}

# A net in RC pieces, with a cap between two of its pieces left out
case held_caps_pieces {
    held_expect [held_figures [held_case pieces]] \
        {held_p 40.0000 held_n 40.0000 wire_p 40.0000 wire_n 40.0000 held_mismatch 0.0000}
}

# The switch's junction and overlap count, though no extraction cap holds them
case held_caps_switches {
    set figures [held_figures [held_case switches]]
    held_expect $figures {wire_p 40.0000 held_mismatch 0.0000}
    if {[dict get $figures held_p] <= 40.5} {
        error "the switch adds nothing: held_p [dict get $figures held_p]"
    }
}

# The plates are measured apart from the held node
case held_caps_plates {
    set figures [held_figures [held_case balanced]]
    if {abs([dict get $figures plates_p] - [dict get $figures plates_n]) > 1e-4 ||
        [dict get $figures plates_p] < 150} {
        error "plates measure [dict get $figures plates_p] and [dict get $figures plates_n] fF"
    }
}

# Either side of the row's 1 %, printed without rounding across it, in
# both orders
case held_caps_past {
    set figures [held_figures [held_case past]]
    held_expect $figures {held_p 50.2525 held_n 49.7475 held_mismatch 1.0100}
    if {![regexp {OUTP carries 0.5050 fF more} [dict get $figures output]]} {
        error "the larger side is not named OUTP: [dict get $figures output]"
    }
}
case held_caps_past_reversed {
    set figures [held_figures [held_case past_reversed]]
    held_expect $figures {held_p 49.7475 held_n 50.2525 held_mismatch 1.0100}
    if {![regexp {OUTN carries 0.5050 fF more} [dict get $figures output]]} {
        error "the larger side is not named OUTN: [dict get $figures output]"
    }
}
case held_caps_under {
    held_expect [held_figures [held_case under]] {held_mismatch 0.9900}
}
case held_caps_under_reversed {
    held_expect [held_figures [held_case under_reversed]] {held_mismatch 0.9900}
}

# The committed schematic, bootstrapped switch and gate drive included, is
# symmetric
case held_caps_schematic {
    set path [file join $held_dir schematic.spice]
    set handle [open $path w]
    foreach cell {bootswitch vcmboost sampler} {
        set source [open [file join $root cells $cell.spice]]
        puts $handle [read $source]
        close $source
    }
    close $handle
    set figures [held_figures $path]
    held_expect $figures {held_mismatch 0.0000 wire_p 0.0000}
    expect_equal [dict get $figures held_p] [dict get $figures held_n]
    if {[dict get $figures held_p] <= 0 || [dict get $figures plates_p] < 1000} {
        error "held_p [dict get $figures held_p] fF, plates_p [dict get $figures plates_p] fF"
    }
}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

case held_caps_missing {
    held_fails [file join $held_dir nosuch.spice] {netlist .*nosuch.spice not found}
}
case held_caps_empty {
    held_fails [held_case empty] {the netlist is empty}
}
case held_caps_comments_only {
    held_fails [held_case comments_only] {the netlist is empty}
}
case held_caps_garbled {
    held_fails [held_case garbled] {line 6 cannot be parsed: CN OUTN VSS}
}
case held_caps_garbled_value {
    held_fails [held_changed garbled_value "CP OUTP VSS 40f" "CP OUTP VSS 4x0f"] \
        {line 5 cannot be parsed: CP OUTP VSS 4x0f}
}
case held_caps_no_held {
    held_fails [held_case no_held] {no held node OUTN}
}
case held_caps_open_held {
    held_fails [held_case open_held] {held node OUTN of sampler touches no device}
}
case held_caps_no_plate {
    held_fails [held_case no_plate] {no top plate TOPN}
}
case held_caps_no_mim {
    held_fails [held_case no_mim] {no MiM capacitor of sampler joins TOPN to OUTN}
}
case held_caps_other_cell {
    held_fails [held_case other_cell] {holds no subcircuit sampler}
}
case held_caps_unknown_port {
    held_fails [held_case unknown_port] {port FOO has no level in hold}
}
case held_caps_simulation_fails {
    held_fails [held_case no_model] {ngspice failed}
}
case held_caps_header_missing {
    held_fails [held_case balanced] {header .*nosuch.spice not found} \
        [file join $held_dir nosuch.spice] header_missing
}
case held_caps_unknown_model {
    held_fails [held_changed unknown_model "CN OUTN VSS 40f" \
        "XR OUTN VSS sky130_fd_pr__res_generic_po w=1 l=10"] {'sky130_fd_pr__res_generic_po' is no kit MOS}
}

# Without arguments the bench needs the sign-off's variables
case held_caps_no_variables {
    must_fail {exec env -u SIGNOFF_NETLIST -u SIGNOFF_HEADER -u SIGNOFF_DIR \
        tclsh $held_bench} {no -netlist given and SIGNOFF_NETLIST is not set}
}

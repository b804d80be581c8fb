# ============================================================================
# stress_check.tcl : hand booster split and protection VDS against stress
# ============================================================================

source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval stresshand {
    variable cell      bootswitch
    variable corner    tt
    variable temp      27
    variable tolerance 0.25

    # Hand analysis rows, and the bench figure each is compared with
    variable rows {
        split      "Booster first-edge split, tt_27"   split_first
        protection "Protection device peak VDS, tt_27" protection_vds
    }
}

# ----------------------------------------------------------------------------
# Hand analysis
# ----------------------------------------------------------------------------

# First number of the result column of a row of the hand analysis
proc stresshand::hand_value {text row} {
    set pattern "(?n)^\\|\\s*[string map {( \\( ) \\) . \\.} $row]\\s*\\|.*\\|\\s*(\[-+0-9.eE\]+) V\\M\[^|\]*\\|\\s*$"
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        error "stress_check: no row '$row' with a value in volts in the hand analysis"
    }
    return $value
}

proc stresshand::hand_values {path} {
    variable rows
    set text [handsim::read_text stress_check "hand analysis" $path]
    set values [dict create]
    foreach {name row figure} $rows {
        dict set values $name [hand_value $text $row]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Stress bench figures on a netlist at tt_27. The bench also fails when a
# limit is passed; its figures are compared all the same, and only a run
# that printed none of them fails here.
proc stresshand::bench_figures {netlist dir} {
    variable rows
    variable corner
    variable temp
    file mkdir $dir
    set header [file join $dir header.spice]
    set handle [open $header w]
    puts $handle ".lib [handsim::models stress_check] $corner"
    puts $handle ".temp $temp"
    puts $handle ".param vdd = 1.8"
    close $handle
    catch {exec tclsh [file join $handsim::root benches stress.tcl] -netlist $netlist \
        -header $header -dir $dir 2>@1} output
    set figures [dict create]
    foreach {name row figure} $rows {
        if {[catch {handsim::figure stress_check $output $figure} value]} {
            error "stress_check: the stress bench printed no $figure\n$output"
        }
        dict set figures $name $value
    }
    return [list $figures $output]
}

proc stresshand::agree {name hand bench} {
    variable tolerance
    return [handsim::agree stress_check $name V $hand $bench $tolerance]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc stresshand::run {dir {netlist ""} {analysis ""}} {
    variable cell
    if {$netlist eq ""} {
        set netlist [file join $handsim::root cells $cell.spice]
    }
    if {$analysis eq ""} {
        set analysis [file join $handsim::root doc hand-analysis.md]
    }
    if {![file exists $netlist]} {
        error "stress_check: netlist $netlist not found"
    }
    lassign [bench_figures [file normalize $netlist] [file normalize $dir]] figures output
    return [dict create hand [hand_values $analysis] bench $figures netlist $netlist]
}

proc stresshand::compare {result name} {
    variable rows
    foreach {key row figure} $rows {
        if {$key eq $name} {
            return [agree $row [dict get $result hand $name] [dict get $result bench $name]]
        }
    }
    error "stress_check: no comparison $name"
}

proc stresshand::summary {result} {
    variable rows
    set lines [list "netlist [dict get $result netlist]"]
    foreach {name row figure} $rows {
        set hand  [dict get $result hand $name]
        set bench [dict get $result bench $name]
        lappend lines [format "%s: hand %.3f V, bench %.3f V (%+.1f %%)" $row $hand $bench \
            [expr {100 * ($hand - $bench) / $bench}]]
    }
    return [join $lines \n]
}

# tclsh hand/stress_check.tcl ?NETLIST?
handsim::main [info script] {
    set result [stresshand::run [file join $handsim::root build hand stress] {*}$argv]
    puts [stresshand::summary $result]
    foreach {name row figure} $stresshand::rows {
        stresshand::compare $result $name
    }
    return "both within 25 %"
}

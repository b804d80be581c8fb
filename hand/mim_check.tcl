# ============================================================================
# mim_check.tcl : MiM side capacitance by hand against extraction
# ============================================================================

source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval mimhand {
    variable cell      mim_test
    variable tolerance 0.05
    variable sides     {cp cn}
}

# ----------------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------------

# Area (fF/um2), perimeter (fF/um) and corner (fF) terms of the kit's
# model C = ca (W + dw)(L + dw), for the capacitor corner nom, low or high
proc mimhand::coefficients {{corner nom}} {
    set path [file join [handsim::pdk] sky130A libs.tech combined continuous parameters_cap_$corner.spice]
    return [coefficients_of [handsim::read_text mim_check "kit capacitor file" $path]]
}

proc mimhand::coefficients_of {text} {
    set ca [expr {[handsim::kit_value_of mim_check $text sw_cap_mim_ca] * 1e15}]
    set dw [expr {[handsim::kit_value_of mim_check $text sw_cap_mim_dw] * 1e6}]
    if {$ca <= 0} {
        error "mim_check: area capacitance $ca fF/um2 is not positive"
    }
    return [dict create area $ca perimeter [expr {$ca * $dw / 2.0}] \
        corner [expr {$ca * $dw * $dw}]]
}

# Capacitance of one unit and of one side in fF
proc mimhand::unit_fF {coefficients width length} {
    return [expr {[dict get $coefficients area] * $width * $length
        + [dict get $coefficients perimeter] * 2 * ($width + $length)
        + [dict get $coefficients corner]}]
}

# One side as drawn: the P side's instance line of the schematic
proc mimhand::side_fF {coefficients} {
    variable cell
    set unit [handsim::device mim_check $cell XCP]
    return [expr {[dict get $unit m] * [unit_fF $coefficients [dict get $unit w] [dict get $unit l]]}]
}

# ----------------------------------------------------------------------------
# Extraction and bench
# ----------------------------------------------------------------------------

# Figures printed as 'name = value', the last of each name
proc mimhand::figures {text names} {
    set result [dict create]
    foreach name $names {
        dict set result $name [handsim::figure mim_check $text $name]
    }
    return $result
}

proc mimhand::extract {dir} {
    variable cell
    if {[auto_execok signoff] eq ""} {
        error "mim_check: signoff is not installed"
    }
    if {![file exists [file join $handsim::root build gds $cell.gds]]} {
        error "mim_check: build/gds/$cell.gds not found (run make)"
    }
    file mkdir $dir
    if {[catch {exec signoff extract [file join $handsim::root signoff primitives.toml] $cell \
            --out [file join $dir log] --to $dir 2>@1} output]} {
        error "mim_check: extraction of $cell failed\n$output"
    }
    return [file join $dir $cell.spice]
}

# The committed bench on the extracted netlist at tt, 27 C
proc mimhand::bench {netlist dir} {
    if {![file exists $netlist]} {
        error "mim_check: extracted netlist $netlist not found"
    }
    set lines [split [handsim::read_bench mim_check mim_cap] \n]
    set lines [linsert $lines 1 ".lib [handsim::models mim_check] tt" ".include $netlist" ".temp 27"]
    return [handsim::simulate mim_check [join $lines \n] $dir mim_cap]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Each side's bench figure (pF) within the tolerance of the hand figure (fF)
proc mimhand::agree {hand measured} {
    variable tolerance
    if {$hand <= 0} {
        error "mim_check: hand capacitance $hand fF is not positive"
    }
    set errors [dict create]
    foreach name [dict keys $measured] {
        set value [expr {1000.0 * [dict get $measured $name]}]
        set error [expr {($value - $hand) / $hand}]
        if {abs($error) > $tolerance} {
            error [format "mim_check: %s %.1f fF and hand %.1f fF differ by %+.1f %%" \
                $name $value $hand [expr {100 * $error}]]
        }
        dict set errors $name $error
    }
    return $errors
}

proc mimhand::run {dir} {
    variable sides
    set hand [side_fF [coefficients nom]]
    set measured [figures [bench [extract $dir] $dir] $sides]
    return [dict create hand $hand measured $measured errors [agree $hand $measured]]
}

handsim::main [info script] {
    set lines {}
    foreach corner {nom low high} {
        set terms [mimhand::coefficients $corner]
        lappend lines [format "cap %-4s area %.3f fF/um2, perimeter %.4f fF/um, side %.1f fF" \
            $corner [dict get $terms area] [dict get $terms perimeter] \
            [mimhand::side_fF $terms]]
    }
    set result [mimhand::run [file join $handsim::root build hand mim]]
    dict for {name value} [dict get $result measured] {
        lappend lines [format "%s %.4f pF against hand %.1f fF, error %+.2f %%" $name $value \
            [dict get $result hand] [expr {100 * [dict get $result errors $name]}]]
    }
    join $lines \n
}

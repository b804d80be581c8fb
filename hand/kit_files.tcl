# ============================================================================
# kit_files.tcl : kit constants read for the hand analysis
# ============================================================================

proc hand::pdk {args} {
    return [file join [handsim::pdk] sky130A {*}$args]
}

proc hand::read_text {path} {
    return [handsim::read_text hand file $path]
}

proc hand::kit_value {path name} {
    return [handsim::kit_value hand $path $name]
}

# Gate oxide capacitance of nfet_01v8 from its model's toxe and epsrox
proc hand::oxide {} {
    variable epsilon0
    set path [pdk libs.tech combined continuous models_fet.spice]
    set text [read_text $path]
    set start [string first ".subckt  sky130_fd_pr__nfet_01v8 " $text]
    if {$start < 0} {
        error "hand: no nfet_01v8 subcircuit in $path"
    }
    set text [string range $text $start end]
    if {![regexp {toxe = (\S+)} $text -> toxe] || ![regexp {epsrox = (\S+)} $text -> epsrox]} {
        error "hand: no toxe or epsrox in the nfet_01v8 model of $path"
    }
    return [expr {$epsrox * $epsilon0 / $toxe}]
}

# VTH mismatch scale of the nfet_01v8 subcircuit's delvto for one instance
proc hand::mismatch_geometry {w l} {
    set path [pdk libs.tech combined continuous models_fet.spice]
    set text [read_text $path]
    set start [string first ".subckt  sky130_fd_pr__nfet_01v8 " $text]
    if {$start < 0 || ![regexp {delvto = \{swx_vth\*([^\}]+)\}} \
            [string range $text $start end] -> factor]} {
        error "hand: no delvto of the nfet_01v8 subcircuit in $path"
    }
    regsub -all {\mw\M} $factor {$w} factor
    regsub -all {\ml\M} $factor {$l} factor
    return [expr $factor]
}

proc hand::mismatch {} {
    set path [pdk libs.tech combined continuous models_global.spice]
    return [dict create \
        vth  [kit_value $path sw_mm_vth0_sky130_fd_pr__nfet_01v8] \
        cmim [kit_value $path sw_mm_cmim]]
}

# MiM area and perimeter values of one capacitor corner
proc hand::mim {cap} {
    set file [dict get {typical res_typical__cap_typical low res_high__cap_low
        high res_low__cap_high} $cap]
    set lin [pdk libs.tech combined rescap ${file}__lin.spice]
    set continuous [pdk libs.tech combined continuous \
        parameters_cap_[dict get {typical nom low low high high} $cap].spice]
    return [dict create \
        area      [expr {[kit_value $lin camimc] * 1e15}] \
        perimeter [expr {[kit_value $lin cpmimc] * 1e15}] \
        ca        [expr {[kit_value $continuous sw_cap_mim_ca] * 1e15}] \
        dw        [expr {[kit_value $continuous sw_cap_mim_dw] * 1e6}]]
}

# Metal to substrate of metal 1 to 5, from the Magic technology file
proc hand::metal {number} {
    if {$number ni {1 2 3 4 5}} {
        error "hand: no metal $number"
    }
    set path [pdk libs.tech magic sky130A.tech]
    set text [read_text $path]
    if {![regexp "defaultareacap\\s+allm$number\\s+metal$number\\s+(\\S+)" $text -> area] ||
        ![regexp "defaultperimeter\\s+allm$number\\s+metal$number\\s+(\\S+)" $text -> perimeter]} {
        error "hand: no metal$number area or perimeter capacitance in $path"
    }
    return [dict create area [expr {$area * 1e-3}] \
        perimeter [expr {$perimeter * 1e-3}]]
}

proc hand::metal3 {} {
    return [metal 3]
}

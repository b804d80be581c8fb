# ============================================================================
# analysis.tcl : hand analysis and sizing of the sampler
# ============================================================================

namespace eval hand {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $hand::here ron_check.tcl]
source [file join $hand::root layout lib kit.tcl]
source [file join $hand::root layout lib switch.tcl]
kit::load sky130

namespace eval hand {
    variable boltzmann 1.380649e-23
    variable epsilon0  8.8541878128e-12
    variable kelvin    273.15

    # Arguments and their defaults
    variable defaults {bits 10 vfs 1.0 fs 50e6 vdd 1.8 temp 398.15}

    # Resolution and swing of the specification's noise row
    variable spec_bits 10
    variable spec_vfs  1.0

    # Held node and array
    variable units_per_side 8
    variable load           50e-15
    variable routing        10e-15
    variable side_step      0.05
    variable settle_margin  3.0

    # Main switch candidate (cells/switch_test_main.spice)
    variable main_width    1.5
    variable main_length   0.15
    variable main_fingers  10
    variable ron_allowance 1.25

    # Bottom-plate switch finger, body tied to its source
    variable bottom_width  1.5
    variable bottom_length 0.15

    # Trim dummies, body at VSS
    variable trim_length   0.15
    variable trim_step     0.02
    variable trim_coarse   2.0
    variable trim_top      8.0
    variable trim_units    15
    variable trim_tt_min   0.6e-3
    variable trim_range    7.5e-3

    # Bootstrap capacitor
    variable boot_fixed    10e-15
    variable boot_step     50e-15
    variable boot_fraction 0.9

    variable examples_temp 290.0
}

# ----------------------------------------------------------------------------
# Relations of the notes
# ----------------------------------------------------------------------------

proc hand::kt {temp} {
    variable boltzmann
    return [expr {$boltzmann * $temp}]
}

# Least capacitance for kT/C below the quantisation noise
proc hand::cmin {bits vfs temp} {
    return [expr {12.0 * [kt $temp] * pow((pow(2, $bits) - 1) / $vfs, 2)}]
}

# T/tau for a full-scale step to settle within one LSB in half a period
proc hand::settle_ratio {bits} {
    return [expr {2.0 * log(pow(2, $bits) - 1)}]
}

proc hand::ron_bound {bits fs c} {
    return [expr {0.72 / ($fs * $c * $bits)}]
}

proc hand::pedestal_notes {w l cox c vdd vss vth} {
    return [expr {$w * $l * $cox / $c * ($vdd - $vss - $vth)}]
}

proc hand::jitter {bits fs} {
    return [expr {1.0 / (pow(2, $bits) * acos(-1) * $fs)}]
}

# ----------------------------------------------------------------------------
# Worked examples
# ----------------------------------------------------------------------------

# One row a example: name, recomputed value, value printed in the notes, and
# the step of its last printed digit
proc hand::examples {temp} {
    set rows {}
    foreach {bits printed step} {8 0.003 0.001  12 0.8 0.1  14 13 1  16 206 1  20 52800 100} {
        lappend rows [list "Cmin, $bits bits (pF)" [expr {[cmin $bits 1.0 $temp] * 1e12}] \
            $printed $step]
    }
    lappend rows [list "T/tau, 14 bits" [settle_ratio 14] 19.4 0.1]
    lappend rows [list "R bound, 14 bits, 13 pF, 100 MHz (ohm)" \
        [ron_bound 14 100e6 13e-12] 40 1]
    lappend rows [list "pedestal, 10/0.35 um, 5 fF/um2, 1 pF (mV)" \
        [expr {[pedestal_notes 10 0.35 5 1000 3 0 0.6] * 1e3}] 42 1]
    foreach {bits fs printed} {16 10e6 0.5  12 100e6 0.8  8 1000e6 1.2} {
        lappend rows [list "jitter, $bits bits, [expr {$fs / 1e6}] MHz (ps)" \
            [expr {[jitter $bits $fs] * 1e12}] $printed 0.1]
    }
    return $rows
}

proc hand::check_example {name value printed step} {
    if {abs($value - $printed) > 0.5 * $step * (1 + 1e-9)} {
        error [format "hand: example '%s' gives %.6g against %s in the notes (step %s)" \
            $name $value $printed $step]
    }
    return $value
}

proc hand::check_examples {temp} {
    foreach row [examples $temp] {
        check_example {*}$row
    }
    return [llength [examples $temp]]
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc hand::options {arguments} {
    variable defaults
    set result $defaults
    set count [llength $arguments]
    for {set i 0} {$i < $count} {incr i 2} {
        set key  [lindex $arguments $i]
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "hand: unknown argument '$key' (known: -[join [dict keys $defaults] { -}])"
        }
        if {$i + 1 >= $count} {
            error "hand: $key needs a value"
        }
        set value [lindex $arguments [expr {$i + 1}]]
        if {[string match -nocase *n* $value]} {
            error "hand: $key '$value' is not a number"
        }
        prim::number hand $key $value
        dict set result $name $value
    }
    prim::whole hand -bits [dict get $result bits]
    dict for {name value} $result {
        if {$value <= 0} {
            error "hand: -$name must be positive (got $value)"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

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

# Metal 3 plate to substrate, from the Magic technology file
proc hand::metal3 {} {
    set path [pdk libs.tech magic sky130A.tech]
    set text [read_text $path]
    if {![regexp {defaultareacap\s+allm3\s+metal3\s+(\S+)} $text -> area] ||
        ![regexp {defaultperimeter\s+allm3\s+metal3\s+(\S+)} $text -> perimeter]} {
        error "hand: no metal3 area or perimeter capacitance in $path"
    }
    return [dict create area [expr {$area * 1e-3}] \
        perimeter [expr {$perimeter * 1e-3}]]
}

# ----------------------------------------------------------------------------
# Limits files
# ----------------------------------------------------------------------------

# Corners and spec rows of a limits file, as {corners LIST specs DICT}
proc hand::read_limits {path} {
    set text [read_text $path]
    set corners {}
    set specs [dict create]
    set table ""
    set entry {}
    set number 0
    foreach line [concat [split $text \n] {[[end]]}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next]} {
            if {$table eq "corner"} {
                lappend corners $entry
            } elseif {$table eq "spec"} {
                dict set specs [dict get $entry name] $entry
            }
            set table $next
            set entry {}
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value] ||
            [regexp {^(\w+)\s*=\s*([-+0-9.eE]+|true|false)$} $line -> key value]} {
            dict set entry $key $value
            continue
        }
        if {[regexp {^(\w+)\s*=\s*\[((?:\s*"[^"]*"\s*,?)*)\]$} $line -> key items]} {
            dict set entry $key [regexp -all -inline {[^",\s]+} $items]
            continue
        }
        error "hand: $path line $number is not understood: $line"
    }
    if {![llength $corners]} {
        error "hand: no corners in $path"
    }
    foreach corner $corners {
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                error "hand: a corner of $path has no $key"
            }
        }
    }
    return [dict create corners $corners specs $specs]
}

proc hand::spec_max {limits name} {
    set specs [dict get $limits specs]
    if {![dict exists $specs $name] || ![dict exists $specs $name max]} {
        error "hand: no spec row $name with a max"
    }
    return [dict get $specs $name max]
}

# ----------------------------------------------------------------------------
# Operating points of the kit devices
# ----------------------------------------------------------------------------

proc hand::trim_widths {} {
    variable trim_step
    variable trim_coarse
    variable trim_top
    set widths {}
    set width [kit::rule gate_width_min]
    while {$width <= $trim_top + 1e-9} {
        lappend widths [format %.3f $width]
        set step [expr {$width < $trim_coarse - 1e-9 ? $trim_step : 5 * $trim_step}]
        set width [expr {round(($width + $step) / $trim_step) * $trim_step}]
    }
    return $widths
}

# One deck a process, one op a temperature. Each device is one finger.
proc hand::op_deck {process temps vdd} {
    variable main_width
    variable main_length
    variable bottom_width
    variable bottom_length
    variable trim_length
    set library [handsim::models hand]
    set vcm [expr {$vdd / 2.0}]
    set nfet sky130_fd_pr__nfet_01v8
    set lines [list "hand_op : operating points of the sampler devices, $process" \
        ".lib $library $process" \
        "VCM CM 0 dc $vcm" \
        "VBH BH 0 dc [expr {$vcm / 2.0}]" \
        "VG  G  0 dc $vdd" \
        "VS  S  0 dc $ronhand::vs" \
        "VGM GM S dc $ronhand::vgs" \
        "VGF GF S dc $ronhand::vgs_fit" \
        "VDM DM S dc $ronhand::vds" \
        "VDF DF S dc $ronhand::vds" \
        "XMAIN DM GM S S $nfet W=$main_width L=$main_length" \
        "XFIT  DF GF S S $nfet W=$main_width L=$main_length" \
        "XBI CM G CM CM $nfet W=$bottom_width L=$bottom_length" \
        "XBH CM G CM BH $nfet W=$bottom_width L=$bottom_length" \
        "XBV CM G CM 0  $nfet W=$bottom_width L=$bottom_length"]
    set widths [trim_widths]
    for {set i 0} {$i < [llength $widths]} {incr i} {
        lappend lines "XD$i CM G CM 0 $nfet W=[lindex $widths $i] L=$trim_length"
    }
    set probes {
        main_vth  xmain vth   main_cgg xmain cgg   main_weff xmain weff
        main_leff xmain leff  fit_vth  xfit  vth   fit_id    xfit  id
        iso_vth   xbi   vth   iso_gds  xbi   gds   iso_cgso  xbi   cgso
        iso_capbd xbi   capbd iso_weff xbi   weff  iso_leff  xbi   leff
        half_vth  xbh   vth   vss_vth  xbv   vth   vss_gds   xbv   gds
    }
    for {set i 0} {$i < [llength $widths]} {incr i} {
        foreach quantity {vth cgso capbd capbs weff leff} {
            lappend probes trim${i}_$quantity xd$i $quantity
        }
    }
    lappend lines .control
    foreach temp $temps {
        lappend lines "option temp=$temp" op
        foreach {name device quantity} $probes {
            lappend lines "echo \"op $temp $name = \$&@m.$device.m$nfet\[$quantity\]\""
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Figures of an op run, as a dict temp -> name -> value
proc hand::op_parse {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^op (\S+) (\S+) = (.*)$} $line -> temp name value]} {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "hand: operating point $name at $temp C is '$value', not a number"
            }
            dict set result $temp $name [expr {double($value)}]
        }
    }
    if {![dict size $result]} {
        error "hand: the operating-point run printed no figures"
    }
    return $result
}

# Runs one ngspice process a process corner, side by side, and returns a
# dict "process temp" -> figures
proc hand::operating_points {pairs vdd dir} {
    if {[auto_execok ngspice] eq ""} {
        error "hand: ngspice is not installed"
    }
    set dir [file normalize $dir]
    file mkdir $dir
    set temps [dict create]
    foreach pair $pairs {
        lassign $pair process temp
        if {![dict exists $temps $process] || $temp ni [dict get $temps $process]} {
            dict lappend temps $process $temp
        }
    }
    # ngspice writes its model warnings to the working folder
    set here [pwd]
    cd $dir
    set channels [dict create]
    set code [catch {
        dict for {process list} $temps {
            set path [file join $dir op_$process.sp]
            set handle [open $path w]
            puts $handle [op_deck $process $list $vdd]
            close $handle
            dict set channels $process [open "|ngspice -b [list $path] 2> [list $path.log]"]
        }
    } message]
    cd $here
    if {$code} {
        error $message
    }
    set result [dict create]
    dict for {process channel} $channels {
        set output [read $channel]
        set failed [catch {close $channel} message]
        append output \n [read_text [file join $dir op_$process.sp.log]]
        if {$failed} {
            error "hand: ngspice failed on process $process\n$message"
        }
        if {[regexp -nocase {(?n)^.*\merror\M.*$} $output line]} {
            error "hand: ngspice reported an error on process $process: $line"
        }
        set figures [op_parse $output]
        set expected [expr {[regexp -all {echo "op } [read_text [file join $dir op_$process.sp]]] / [llength [dict get $temps $process]]}]
        foreach temp [dict get $temps $process] {
            if {![dict exists $figures $temp]} {
                error "hand: no operating point of process $process at $temp C"
            }
            if {[dict size [dict get $figures $temp]] != $expected} {
                error "hand: the operating point of process $process at $temp C is incomplete"
            }
            dict set result "$process $temp" [dict get $figures $temp]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Sizing relations
# ----------------------------------------------------------------------------

# Extreme of a dict key -> value, as {key value}; the first of equals wins
proc hand::extreme {values sense} {
    if {$sense ni {max min}} {
        error "hand: extreme takes max or min, not '$sense'"
    }
    if {![dict size $values]} {
        error "hand: no values to pick the $sense from"
    }
    set best {}
    dict for {key value} $values {
        if {$best eq "" || ($sense eq "max" && $value > [lindex $best 1]) ||
            ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}

# Square MiM unit of side um, in F
proc hand::mim_unit {side mim} {
    return [expr {([dict get $mim area] * $side * $side + \
        [dict get $mim perimeter] * 4.0 * $side) * 1e-15}]
}

proc hand::mim_continuous {side mim} {
    return [expr {[dict get $mim ca] * pow($side + [dict get $mim dw], 2) * 1e-15}]
}

# Differential kT/C noise of the charge frozen on both held nodes, at the
# output and referred to the input by the hold gain C/(C + Cextra)
proc hand::noise_out {temp c extra} {
    return [expr {sqrt(2.0 * [kt $temp] / ($c + $extra))}]
}

proc hand::noise_in {temp c extra} {
    return [expr {sqrt(2.0 * [kt $temp] * ($c + $extra)) / $c}]
}

proc hand::channel_charge {weff leff cox vgs vth} {
    return [expr {$weff * $leff * $cox * max(0.0, $vgs - $vth)}]
}

# Bottom-plate switch opening: half the channel, and the overlap while the
# gate falls from VCM + VTH to VSS
proc hand::pedestal {charge cov vcm vth c} {
    return [expr {(0.5 * $charge + $cov * ($vcm + $vth)) / $c}]
}

# Dummy with source and drain on the held node, gate rising by VDD
proc hand::trim_unit {charge cov vdd c} {
    return [expr {($charge + 2.0 * $cov * $vdd) / $c}]
}

proc hand::bootstrap_vgs {cboot cpar cfix vdd vin} {
    return [expr {($cboot * $vdd - $cfix * $vin) / ($cboot + $cpar)}]
}

# Triode Ron at another VGS, from the bench-bias Ron of ron_check
proc hand::ron_at {ron vth vgs} {
    if {$vgs <= $vth} {
        error [format "hand: VGS %.3f V does not exceed VTH %.3f V" $vgs $vth]
    }
    return [expr {$ron * ($ronhand::vgs - $vth) / ($vgs - $vth)}]
}

# Ron of the main switch at the bench bias, from one corner's figures
proc hand::main_ron {op fingers} {
    return [expr {[ronhand::triode [dict get $op main_vth] [dict get $op fit_vth] \
        [expr {[dict get $op fit_id] * $fingers}]]}]
}

# Trim dummy figures of one width from one corner's figures
proc hand::trim_device {op width} {
    set index [lsearch -exact [trim_widths] [format %.3f $width]]
    if {$index < 0} {
        error "hand: trim width $width is not on the simulated grid"
    }
    set result [dict create]
    foreach quantity {vth cgso capbd capbs weff leff} {
        dict set result $quantity [dict get $op trim${index}_$quantity]
    }
    return $result
}

# Body-effect coefficient from VTH at VSB = 0, VCM/2 and VCM; 2 phiF is
# found by bisection on the ratio of the two shifts
proc hand::body_effect {vth0 vth_half vth_full vsb} {
    set shift_half [expr {$vth_half - $vth0}]
    set shift_full [expr {$vth_full - $vth0}]
    if {$shift_half <= 0 || $shift_full <= $shift_half} {
        error "hand: VTH does not rise with VSB ($vth0, $vth_half, $vth_full V)"
    }
    set ratio [expr {$shift_full / $shift_half}]
    set low 0.05
    set high 5.0
    set shape {apply {{phi vsb} {
        expr {(sqrt($phi + $vsb) - sqrt($phi)) / (sqrt($phi + $vsb / 2.0) - sqrt($phi))}}}}
    if {$ratio < [{*}$shape $low $vsb] || $ratio > [{*}$shape $high $vsb]} {
        error [format "hand: VTH shifts %.4f and %.4f V fit no body effect" \
            $shift_half $shift_full]
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$shape $middle $vsb] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phi [expr {0.5 * ($low + $high)}]
    set gamma [expr {$shift_full / (sqrt($phi + $vsb) - sqrt($phi))}]
    return [dict create gamma $gamma phi $phi]
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# Capacitance on the held node beside the hold capacitor, for one side
proc hand::held_extra {side plate op bottom_fingers trim_width} {
    variable units_per_side
    variable load
    variable routing
    variable trim_units
    set cplate [expr {$units_per_side * ([dict get $plate area] * $side * $side + \
        [dict get $plate perimeter] * 4.0 * $side) * 1e-15}]
    set cbottom [expr {$bottom_fingers * ([dict get $op iso_cgso] + [dict get $op iso_capbd])}]
    set dummy [trim_device $op $trim_width]
    set ctrim [expr {$trim_units * (2.0 * [dict get $dummy cgso] + \
        [dict get $dummy capbd] + [dict get $dummy capbs])}]
    return [dict create total [expr {$load + $routing + $cplate + $cbottom + $ctrim}] \
        load $load routing $routing plate $cplate bottom $cbottom trim $ctrim]
}

# Smallest unit side on the step grid whose input-referred noise meets the
# target at the cap-low corner
proc hand::choose_side {temp target mim extra_of} {
    variable units_per_side
    variable side_step
    if {$units_per_side % 2} {
        error "hand: $units_per_side units a side cannot be point-symmetric"
    }
    for {set i 1} {$i <= 20000} {incr i} {
        set side [expr {$i * $side_step}]
        set c [expr {$units_per_side * [mim_unit $side $mim]}]
        set extra [{*}$extra_of $side]
        if {[noise_in $temp $c $extra] <= $target} {
            return $side
        }
    }
    error "hand: no unit side up to [expr {20000 * $side_step}] um meets [expr {$target * 1e6}] uV"
}

# Trim width with the widest margin to the unit window at every corner
proc hand::choose_trim {units_by_width low high tt_min tt_corner} {
    set best ""
    dict for {width units} $units_by_width {
        set smallest [lindex [extreme $units min] 1]
        set largest  [lindex [extreme $units max] 1]
        if {[dict get $units $tt_corner] < $tt_min} {
            continue
        }
        set margin [expr {min($smallest / $low, $high / $largest)}]
        if {$margin >= 1.0 && ($best eq "" || $margin > [lindex $best 1])} {
            set best [list $width $margin]
        }
    }
    if {$best eq ""} {
        error "hand: no trim width keeps the unit inside [expr {$low * 1e3}] to\
            [expr {$high * 1e3}] mV at every corner"
    }
    return [lindex $best 0]
}

proc hand::cap_corner {corner} {
    if {![dict exists $corner cap]} {
        return typical
    }
    set cap [dict get $corner cap]
    if {$cap ni {low high}} {
        error "hand: corner [dict get $corner name] has cap '$cap'"
    }
    return $cap
}

proc hand::size {arguments dir} {
    variable root
    variable spec_bits
    variable spec_vfs
    variable units_per_side
    variable settle_margin
    variable main_fingers
    variable ron_allowance
    variable trim_units
    variable trim_tt_min
    variable trim_range
    variable boot_fixed
    variable boot_step
    variable boot_fraction

    dict with arguments {}
    set vcm [expr {$vdd / 2.0}]
    set vin_low  [expr {$vcm - $vfs / 4.0}]
    set vin_high [expr {$vcm + $vfs / 4.0}]

    # Rows of the specification, scaled from its resolution and swing
    set full [read_limits [file join $root signoff sampler_full.limits.toml]]
    set primitives [read_limits [file join $root signoff primitives.limits.toml]]
    set scale [expr {($vfs / $spec_vfs) * pow(2, $spec_bits - $bits)}]
    set noise_row [expr {[spec_max $full noise] * 1e-6}]
    set target [expr {$noise_row * $scale}]
    set ron_main_limit [spec_max $primitives switch_ron_max]
    set ron_sampler_limit [spec_max $full ron_max]
    set trim_high [expr {2.0 * [spec_max $full residue_span] * 1e-3 * $scale}]
    set trim_low [expr {$trim_range * $scale / $trim_units}]
    set trim_tt [expr {$trim_tt_min * $scale}]

    # Kit figures
    set corners [dict get $full corners]
    set pairs {}
    foreach corner $corners {
        lappend pairs [list [dict get $corner process] [dict get $corner temp]]
    }
    foreach needed {{tt 27} {ss 125}} {
        if {$needed ni $pairs} {
            error "hand: the corners hold no [join $needed _] corner"
        }
    }
    set ops [operating_points $pairs $vdd $dir]
    set cox [oxide]
    set plate [metal3]
    set mims [dict create]
    foreach cap {typical low high} {
        dict set mims $cap [mim $cap]
    }
    set ss [dict get $ops {ss 125}]
    set cgg_max [lindex [extreme [dict map {key op} $ops {dict get $op main_cgg}] max] 1]

    # The held node's extra capacitance depends on the switch and dummy
    # sizes, and they depend on the capacitor, so the sizing is repeated
    set bottom_fingers 1
    set trim_width [lindex [trim_widths] 0]
    set vgs_boot [expr {$boot_fraction * $vdd}]
    for {set pass 0} {$pass < 3} {incr pass} {

        # Hold capacitor
        set side [choose_side $temp $target [dict get $mims low] \
            [list apply {{plate ss fingers width side} {
                dict get [hand::held_extra $side $plate $ss $fingers $width] total}} \
                $plate $ss $bottom_fingers $trim_width]]
        set c_nominal [expr {$units_per_side * [mim_unit $side [dict get $mims typical]]}]
        set bounds [dict create]
        set caps [dict create]
        foreach corner $corners {
            set c [expr {$units_per_side * [mim_unit $side [dict get $mims [cap_corner $corner]]]}]
            dict set caps [dict get $corner name] $c
            dict set bounds [dict get $corner name] [ron_bound $bits $fs $c]
        }

        # Main switch: the Ron row with the hand allowance, and half the
        # settling budget at the bootstrapped VGS
        set needed_fingers 1
        foreach corner $corners {
            set name [dict get $corner name]
            set op [dict get $ops [list [dict get $corner process] [dict get $corner temp]]]
            set ron [main_ron $op $main_fingers]
            set boot [ron_at $ron [dict get $op main_vth] $vgs_boot]
            set share [expr {[dict get $bounds $name] / (2.0 * $settle_margin)}]
            set needed_fingers [expr {max($needed_fingers,
                int(ceil($main_fingers * $ron_allowance * $ron / $ron_main_limit)),
                int(ceil($main_fingers * $boot / $share)))}]
        }
        set fingers [expr {max($main_fingers, $needed_fingers)}]

        # Bootstrap capacitor: VGS at the top of the input range
        set cpar [expr {$fingers * $cgg_max + $boot_fixed}]
        set cboot $boot_step
        while {[bootstrap_vgs $cboot $cpar $boot_fixed $vdd $vin_high] < $boot_fraction * $vdd} {
            set cboot [expr {$cboot + $boot_step}]
        }
        set vgs_boot [bootstrap_vgs $cboot $cpar $boot_fixed $vdd $vin_high]

        # Bottom-plate switch: the rest of the settling budget
        set bottom_fingers 1
        foreach corner $corners {
            set name [dict get $corner name]
            set op [dict get $ops [list [dict get $corner process] [dict get $corner temp]]]
            set rmain [ron_at [main_ron $op $fingers] [dict get $op main_vth] $vgs_boot]
            set budget [expr {[dict get $bounds $name] / $settle_margin - $rmain}]
            set bottom_fingers [expr {max($bottom_fingers,
                int(ceil(1.0 / ([dict get $op iso_gds] * $budget))))}]
        }

        # Trim unit over the corners for every simulated width
        set units_by_width [dict create]
        foreach width [trim_widths] {
            foreach corner $corners {
                set op [dict get $ops [list [dict get $corner process] [dict get $corner temp]]]
                set c [dict get $caps [dict get $corner name]]
                set extra [dict get [held_extra $side $plate $op $bottom_fingers $width] total]
                set dummy [trim_device $op $width]
                set charge [channel_charge [dict get $dummy weff] [dict get $dummy leff] \
                    $cox $vdd [expr {$vcm + [dict get $dummy vth]}]]
                dict set units_by_width $width [dict get $corner name] \
                    [trim_unit $charge [dict get $dummy cgso] $vdd [expr {$c + $extra}]]
            }
        }
        set trim_width [choose_trim $units_by_width $trim_low $trim_high $trim_tt tt_27]
    }
    return [dict create vdd $vdd vcm $vcm vin_low $vin_low vin_high $vin_high \
        plate $plate side $side c_nominal $c_nominal fingers $fingers \
        needed_fingers $needed_fingers cboot $cboot cpar $cpar vgs_boot $vgs_boot \
        bottom_fingers $bottom_fingers trim_width $trim_width ops $ops cox $cox \
        mims $mims corners $corners target $target noise_row $noise_row \
        ron_main_limit $ron_main_limit ron_sampler_limit $ron_sampler_limit \
        trim_low $trim_low trim_high $trim_high trim_tt $trim_tt \
        units [dict get $units_by_width $trim_width] bounds $bounds]
}

# ----------------------------------------------------------------------------
# Figures at each corner
# ----------------------------------------------------------------------------

proc hand::corner_figures {arguments sizing} {
    variable units_per_side
    dict with arguments {}
    dict with sizing {}
    set rows [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set op [dict get $ops [list [dict get $corner process] [dict get $corner temp]]]
        set kelvin [expr {[dict get $corner temp] + $hand::kelvin}]
        set c [expr {$units_per_side * [mim_unit $side [dict get $mims [cap_corner $corner]]]}]
        set extra [dict get [held_extra $side $plate $op $bottom_fingers $trim_width] total]
        set ron [main_ron $op $fingers]
        set charge [expr {$bottom_fingers * [channel_charge [dict get $op iso_weff] \
            [dict get $op iso_leff] $cox $vdd [expr {$vcm + [dict get $op iso_vth]}]]}]
        dict set rows $name [dict create \
            kelvin   $kelvin \
            c        $c \
            extra    $extra \
            out      [noise_out $kelvin $c $extra] \
            in       [noise_in $kelvin $c $extra] \
            ron      $ron \
            ron_boot [ron_at $ron [dict get $op main_vth] $vgs_boot] \
            bottom   [expr {1.0 / ($bottom_fingers * [dict get $op iso_gds])}] \
            vss      [expr {1.0 / ($bottom_fingers * [dict get $op vss_gds])}] \
            main_vth [dict get $op main_vth] \
            iso_vth  [dict get $op iso_vth] \
            vss_vth  [dict get $op vss_vth] \
            charge   $charge \
            pedestal [pedestal $charge [expr {$bottom_fingers * [dict get $op iso_cgso]}] \
                $vcm [dict get $op iso_vth] [expr {$c + $extra}]] \
            unit     [dict get $units $name]]
    }
    return $rows
}

# Differential pedestal spread at code zero from the kit's mismatch
# coefficients, with the switch's fingers drawn independently or as one
proc hand::pedestal_spread {sizing op c extra} {
    variable bottom_width
    variable bottom_length
    variable units_per_side
    dict with sizing {}
    set coefficients [mismatch]
    set finger [expr {[dict get $coefficients vth] * \
        [mismatch_geometry $bottom_width $bottom_length] / sqrt($bottom_width * $bottom_length)}]
    set slope [expr {($bottom_fingers * [dict get $op iso_cgso] - 0.5 * $bottom_fingers * \
        [dict get $op iso_weff] * [dict get $op iso_leff] * $cox) / ($c + $extra)}]
    set charge [expr {$bottom_fingers * [channel_charge [dict get $op iso_weff] \
        [dict get $op iso_leff] $cox $vdd [expr {$vcm + [dict get $op iso_vth]}]]}]
    set level [pedestal $charge [expr {$bottom_fingers * [dict get $op iso_cgso]}] \
        $vcm [dict get $op iso_vth] [expr {$c + $extra}]]
    set cap_sigma [expr {[dict get $coefficients cmim] / ($side + [dict get $mims typical dw]) / \
        sqrt($units_per_side)}]
    set from_cap [expr {sqrt(2.0) * $level * $c / ($c + $extra) * $cap_sigma}]
    set independent [expr {sqrt(2.0) * abs($slope) * $finger / sqrt($bottom_fingers)}]
    set together    [expr {sqrt(2.0) * abs($slope) * $finger}]
    return [dict create finger $finger slope $slope cap_sigma $cap_sigma \
        independent [expr {hypot($independent, $from_cap)}] \
        together [expr {hypot($together, $from_cap)}]]
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc hand::row {args} {
    return "| [join $args { | }] |"
}

proc hand::report {arguments sizing command} {
    variable examples_temp
    variable main_fingers
    variable units_per_side
    variable main_width
    variable main_length
    variable bottom_width
    variable bottom_length
    variable trim_length
    variable trim_units
    variable boot_fixed
    variable boot_fraction
    variable settle_margin
    variable load
    variable routing
    variable ron_allowance
    dict with arguments {}
    dict with sizing {}
    set figures [corner_figures $arguments $sizing]
    set tt [dict get $ops {tt 27}]
    set ss [dict get $ops {ss 125}]
    set tt_row [dict get $figures tt_27]
    set low_row [dict get $figures ss_125_caplow]
    set extra_ss [held_extra $side $plate $ss $bottom_fingers $trim_width]
    set body [body_effect [dict get $tt iso_vth] [dict get $tt half_vth] [dict get $tt vss_vth] $vcm]
    set spread [pedestal_spread $sizing $tt [dict get $tt_row c] [dict get $tt_row extra]]
    set pick [list apply {{figures key sense} {
        hand::extreme [dict map {name row} $figures {dict get $row $key}] $sense}}]
    set worst_out  [{*}$pick $figures out max]
    set worst_in   [{*}$pick $figures in max]
    set worst_ron  [{*}$pick $figures ron max]
    set worst_boot [{*}$pick $figures ron_boot max]
    set worst_bot  [{*}$pick $figures bottom max]
    set worst_vss  [{*}$pick $figures vss max]
    set worst_ped  [{*}$pick $figures pedestal max]
    set unit_min   [{*}$pick $figures unit min]
    set unit_max   [{*}$pick $figures unit max]
    set kt_sizing  [kt $temp]
    set c_low      [expr {$units_per_side * [mim_unit $side [dict get $mims low]]}]
    set c_high     [expr {$units_per_side * [mim_unit $side [dict get $mims high]]}]
    set c_model    [expr {$units_per_side * [mim_continuous $side [dict get $mims low]]}]
    set main_cpar  [expr {$cpar - $boot_fixed}]
    set tenth      [expr {$cboot / 10.0}]
    set vgs_tenth  [bootstrap_vgs $tenth $cpar $boot_fixed $vdd $vin_high]
    set ron_ss     [dict get $figures ss_125 ron]
    set tenth_ron  [expr {$vgs_tenth > [dict get $ss main_vth] ?
        [format %.0f [ron_at $ron_ss [dict get $ss main_vth] $vgs_tenth]] : "no channel"}]
    set main_weff  [expr {$fingers * [dict get $tt main_weff]}]
    set main_leff  [dict get $tt main_leff]
    set charges {}
    foreach vin [list $vin_low $vcm $vin_high] {
        set boot  [channel_charge $main_weff $main_leff $cox \
            [expr {$vin + [bootstrap_vgs $cboot $cpar $boot_fixed $vdd $vin]}] \
            [expr {$vin + [dict get $tt main_vth]}]]
        set plain [channel_charge $main_weff $main_leff $cox $vdd \
            [expr {$vin + [dict get $tt main_vth]}]]
        lappend charges [format "%.1f fC (gate at VDD %.1f fC) at %.2f V" \
            [expr {$boot * 1e15}] [expr {$plain * 1e15}] $vin]
    }
    set ped_tt [dict get $tt_row pedestal]
    set half_tt [expr {0.5 * [dict get $tt_row charge] / ([dict get $tt_row c] + [dict get $tt_row extra])}]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    set fmt_corner {apply {{pair scale digits unit} {
        format "%.${digits}f $unit at %s" [expr {[lindex $pair 1] * $scale}] [lindex $pair 0]}}}

    set lines {}
    lappend lines "This file is generated by hand/analysis.tcl through `make hand`, and changes are made in the script." \
        "" "# Hand analysis of the sampler" "" "## 1. Method" ""
    lappend lines "The figures below were computed by `$command` on $date.\
        The script follows the sections kT/C Noise, Switch On-Resistance, Worst-Case Error, Charge Injection,\
        Dummy Switch and Jitter Estimate of the EECS 240 notes on MOS sample-and-hold circuits.\
        It recomputes the notes' worked examples at [format %.0f $examples_temp] K, because the notes'\
        capacitance table is reproduced only with kT = [format %.2e [kt $examples_temp]] J,\
        and it sizes the sampler at [format %.2f $temp] K (kT = [format %.3e $kt_sizing] J).\
        Device constants come from the SkyWater sky130 model library and from ngspice operating points\
        of one finger of each kit device at every process corner and temperature." ""

    lappend lines "## 2. Worked examples" ""
    lappend lines "Each example is recomputed and must lie within half a step of the last digit printed in the notes.\
        The 300 K column shows why the examples are not recomputed at 300 K." ""
    lappend lines [row Example Notes "[format %.0f $examples_temp] K" "300 K"] [row --- --- --- ---]
    foreach row [examples $examples_temp] warm [examples 300.0] {
        lassign $row name value printed
        lappend lines [row $name $printed [format %.5g $value] [format %.5g [lindex $warm 1]]]
    }
    lappend lines ""

    lappend lines "## 3. Kit constants" ""
    lappend lines "The constants below are read from the kit or taken from operating points at tt_27 and VCM = [format %.2f $vcm] V." ""
    lappend lines [row Constant Value Source] [row --- --- ---]
    lappend lines [row "Cox of nfet_01v8" [format "%.3f fF/um2" [expr {$cox * 1e3}]] \
        "SkyWater sky130 model library, nshort_model parameters toxe and epsrox"]
    lappend lines [row "VTH, main switch finger, body at source" [format "%.3f V" [dict get $tt main_vth]] "ngspice operating point"]
    lappend lines [row "VTH, bottom-plate finger, body at source" [format "%.3f V" [dict get $tt iso_vth]] "ngspice operating point"]
    lappend lines [row "VTH, bottom-plate finger, body at VSS" [format "%.3f V" [dict get $tt vss_vth]] "ngspice operating point"]
    lappend lines [row "Body effect gamma (2 phiF)" [format "%.3f V^0.5 (%.2f V)" [dict get $body gamma] [dict get $body phi]] \
        "fit to VTH at VSB = 0, VCM/2 and VCM"]
    lappend lines [row "Overlap capacitance Cov per finger, W = $bottom_width um" [format "%.3f fF" [expr {[dict get $tt iso_cgso] * 1e15}]] \
        "ngspice operating point (cgso)"]
    lappend lines [row "MiM area and perimeter, typical" [format "%.3f fF/um2, %.2f fF/um" [dict get $mims typical area] [dict get $mims typical perimeter]] \
        "combined rescap corner file, camimc and cpmimc"]
    lappend lines [row "MiM area and perimeter, cap low" [format "%.3f fF/um2, %.2f fF/um" [dict get $mims low area] [dict get $mims low perimeter]] \
        "combined rescap corner file, camimc and cpmimc"]
    lappend lines [row "MiM area and perimeter, cap high" [format "%.3f fF/um2, %.2f fF/um" [dict get $mims high area] [dict get $mims high perimeter]] \
        "combined rescap corner file, camimc and cpmimc"]
    lappend lines [row "Metal 3 plate to substrate" [format "%.4f fF/um2, %.4f fF/um" [dict get $plate area] [dict get $plate perimeter]] \
        "Magic technology file, defaultareacap and defaultperimeter of metal3"]
    set coefficients [mismatch]
    lappend lines [row "VTH mismatch coefficient" [format "%.3f mV um" [expr {[dict get $coefficients vth] * 1e3}]] \
        "SkyWater sky130 model library, sw_mm_vth0_sky130_fd_pr__nfet_01v8 with the delvto geometry factor"]
    lappend lines [row "MiM mismatch coefficient" [format "%.2f %% um" [expr {[dict get $coefficients cmim] * 100}]] \
        "SkyWater sky130 model library, sw_mm_cmim"]
    lappend lines ""

    lappend lines "## 4. Sizing" ""
    lappend lines "The sampler is sized for B = $bits, VFS = $vfs V differential, fs = [format %g [expr {$fs / 1e6}]] MS/s,\
        VDD = $vdd V and VCM = [format %.2f $vcm] V, so each input swings from [format %.2f $vin_low] to\
        [format %.2f $vin_high] V. Worst values are taken over the [dict size $figures] corners of section 5." ""
    lappend lines [row Quantity Relation Value] [row --- --- ---]
    lappend lines [row "kT/C bound" "C >= 12kT((2^B-1)/VFS)^2" [format "%.3f pF" [expr {[cmin $bits $vfs $temp] * 1e12}]]]
    lappend lines [row "Noise target" "noise row scaled by 2^(10-B) VFS" [format "%.1f uV differential" [expr {$target * 1e6}]]]
    lappend lines [row "Noise bound" "C >= 2kT/vn^2" [format "%.3f pF per side" [expr {2.0 * $kt_sizing / ($target * $target) * 1e12}]]]
    lappend lines [row "MiM unit" "square, side chosen for the noise target at cap low" \
        [format "%.2f um, %.1f fF typical, %.1f fF cap low, %.1f fF cap high" $side \
            [expr {[mim_unit $side [dict get $mims typical]] * 1e15}] \
            [expr {[mim_unit $side [dict get $mims low]] * 1e15}] \
            [expr {[mim_unit $side [dict get $mims high]] * 1e15}]]]
    lappend lines [row "Units" "even, point-symmetric 4 x 4 core with a dummy ring" "$units_per_side a side"]
    lappend lines [row "Hold capacitor per side" "units times unit" \
        [format "%.3f pF typical, %.3f pF cap low (%.3f pF in the continuous model), %.3f pF cap high" \
            [expr {$c_nominal * 1e12}] [expr {$c_low * 1e12}] [expr {$c_model * 1e12}] [expr {$c_high * 1e12}]]]
    lappend lines [row "Held node extra capacitance at ss_125" "load, plate, switch, dummies, routing" \
        [format "%.1f fF (%.0f, %.1f, %.1f, %.1f, %.0f fF)" [expr {[dict get $extra_ss total] * 1e15}] \
            [expr {$load * 1e15}] [expr {[dict get $extra_ss plate] * 1e15}] [expr {[dict get $extra_ss bottom] * 1e15}] \
            [expr {[dict get $extra_ss trim] * 1e15}] [expr {$routing * 1e15}]]]
    lappend lines [row "Noise at ss_125 cap low" "sqrt(2kT/(C + Cextra)), and over the hold gain" \
        [format "%.1f uV at the output, %.1f uV at the input" [expr {[dict get $low_row out] * 1e6}] [expr {[dict get $low_row in] * 1e6}]]]
    lappend lines [row "Worst noise" "over the corners" \
        "[{*}$fmt_corner $worst_out 1e6 1 uV] at the output, [{*}$fmt_corner $worst_in 1e6 1 uV] at the input"]
    lappend lines [row "On-resistance bound" "R << 0.72/(fs C B)" \
        [format "%.0f ohm at %.3f pF, total series R held to 1/%.0f of it" [ron_bound $bits $fs $c_nominal] [expr {$c_nominal * 1e12}] $settle_margin]]
    lappend lines [row "Main switch" "body tied to source, in deep n-well" \
        [format "W = %.2f um x %d fingers, L = %.2f um" $main_width $fingers $main_length]]
    lappend lines [row "Main switch Ron at VGS = VDD" "hand Ron times $ron_allowance within $ron_main_limit ohm, and half the settling budget" \
        "[{*}$fmt_corner $worst_ron 1 1 ohm], [format %.1f [dict get $tt_row ron]] ohm at tt_27, $needed_fingers fingers needed against the candidate's $main_fingers"]
    lappend lines [row "Main switch Ron, bootstrapped, Vin = [format %.2f $vin_high] V" "within $ron_sampler_limit ohm" \
        [{*}$fmt_corner $worst_boot 1 1 ohm]]
    lappend lines [row "Main switch channel charge, tt_27" "WLCox(VGS - VTH), gate at Vin + VGS" [join $charges ", "]]
    lappend lines [row "Bootstrap gate node" "Cpar = main switch Cgg + Cfix" \
        [format "Cpar = %.1f fF, Cfix = %.0f fF (allowance)" [expr {$cpar * 1e15}] [expr {$boot_fixed * 1e15}]]]
    lappend lines [row "Bootstrap capacitor" "VGS = (Cb VDD - Cfix Vin)/(Cb + Cpar) >= $boot_fraction VDD" \
        [format "Cb = %.2f pF, VGS %.3f V at %.2f V, %.3f V at %.2f V" [expr {$cboot * 1e12}] \
            [bootstrap_vgs $cboot $cpar $boot_fixed $vdd $vin_low] $vin_low $vgs_boot $vin_high]]
    lappend lines [row "Bootstrap capacitor at one tenth" "same relation, Vin = [format %.2f $vin_high] V" \
        [format "Cb = %.0f fF, VGS = %.3f V, Ron at ss_125 %s ohm" [expr {$tenth * 1e15}] $vgs_tenth $tenth_ron]]
    lappend lines [row "Bottom-plate switch" "body tied to source, settling within the bound" \
        [format "W = %.2f um x %d fingers, L = %.2f um" $bottom_width $bottom_fingers $bottom_length]]
    lappend lines [row "Bottom-plate switch Ron" "operating point at VDS = 0" \
        "[{*}$fmt_corner $worst_bot 1 0 ohm], [{*}$fmt_corner $worst_vss 1 0 ohm] with the body at VSS"]
    lappend lines [row "Pedestal per side, tt_27" "(Q/2 + Cov (VCM + VTH))/(C + Cextra)" \
        [format "%.2f mV (channel half %.2f mV, overlap %.2f mV)" [expr {$ped_tt * 1e3}] \
            [expr {$half_tt * 1e3}] [expr {($ped_tt - $half_tt) * 1e3}]]]
    lappend lines [row "Largest pedestal per side" "over the corners" [{*}$fmt_corner $worst_ped 1e3 2 mV]]
    lappend lines [row "Trim dummy" "body at VSS, unit within [format %.3g [expr {$trim_low * 1e3}]] to [format %.3g [expr {$trim_high * 1e3}]] mV, at least [format %.3g [expr {$trim_tt * 1e3}]] mV at tt_27" \
        [format "W = %.2f um, L = %.2f um a unit, units 1, 2, 4 and 8" $trim_width $trim_length]]
    lappend lines [row "Trim unit" "(2 Cov VDD + WLCox(VDD - VCM - VTH))/(C + Cextra)" \
        "[{*}$fmt_corner $unit_min 1e3 3 mV] to [{*}$fmt_corner $unit_max 1e3 3 mV], [format %.3f [expr {[dict get $tt_row unit] * 1e3}]] mV at tt_27"]
    lappend lines [row "Trim range" "$trim_units units each way" \
        [format "at least %.1f mV" [expr {$trim_units * [lindex $unit_min 1] * 1e3}]]]
    lappend lines [row "Untrimmed differential pedestal" "mismatch of the bottom-plate switches and the arrays, tt_27" \
        [format "%.3f mV rms with independent fingers (mult), %.3f mV rms with the fingers as one instance (m)" \
            [expr {[dict get $spread independent] * 1e3}] [expr {[dict get $spread together] * 1e3}]]]
    lappend lines [row "Jitter bound" "dt << 1/(2^B pi fs)" [format "%.2f ps" [expr {[jitter $bits $fs] * 1e12}]]]
    lappend lines ""

    lappend lines "## 5. Corners" ""
    lappend lines "The table below gives the figures at each characterisation corner.\
        The hold capacitor follows the corner's capacitor values, and the switches and dummies follow its process and temperature." ""
    lappend lines [row Corner "T (K)" "C (pF)" "Cextra (fF)" "vn out (uV)" "vn in (uV)" "Ron main (ohm)" \
        "Ron bootstrapped (ohm)" "Ron bottom (ohm)" "Pedestal (mV)" "Trim unit (mV)"]
    lappend lines [row --- --- --- --- --- --- --- --- --- --- ---]
    dict for {name figure} $figures {
        dict with figure {}
        lappend lines [row $name [format %.2f $kelvin] [format %.3f [expr {$c * 1e12}]] \
            [format %.1f [expr {$extra * 1e15}]] [format %.1f [expr {$out * 1e6}]] [format %.1f [expr {$in * 1e6}]] \
            [format %.1f $ron] [format %.1f $ron_boot] [format %.0f $bottom] [format %.2f [expr {$pedestal * 1e3}]] \
            [format %.3f [expr {$unit * 1e3}]]]
    }
    lappend lines ""

    lappend lines "## 6. Notes" ""
    lappend lines "The bottom-plate switch has its body tied to its source, because with the body at VSS its source at VCM\
        raises VTH to [format %.2f [dict get $tt vss_vth]] V at tt_27 and the switch barely conducts\
        ([format %.0f [lindex $worst_vss 1]] ohm at [lindex $worst_vss 0] for the same size).\
        The trim dummies keep their body at VSS, where their channel is weak and the overlap charge,\
        which varies little over the corners, sets the unit." ""
    lappend lines "The kit's model draws one VTH offset for each instance of nfet_01v8, so a switch written with m = N fingers\
        has the mismatch of a single finger. Written with mult = N, each finger is drawn on its own, which is the physical case." ""
    lappend lines "The fixed part of the bootstrap gate node (Cfix) is an allowance until the bootstrapped switch is extracted.\
        The held node's extra capacitance takes the metal 3 plate of the array on the held node, which is the larger of the two plates' parasitics."
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Cross-checks against simulation
# ----------------------------------------------------------------------------

proc hand::agree {name hand bench} {
    if {$hand <= 0 || $bench <= 0} {
        error "hand: $name must be positive (hand $hand, bench $bench)"
    }
    return [handsim::agree hand $name "" $hand $bench $ronhand::tolerance]
}

# Main switch Ron of the hand table at tt_27 against the switch bench
proc hand::ron_check {dir {bench_text ""}} {
    variable main_fingers
    set op [dict get [operating_points {{tt 27}} $ronhand::vgs $dir] {tt 27}]
    set hand [main_ron $op $main_fingers]
    set deck  [handsim::bench_deck hand switch_ron $ronhand::cell tt 27 $bench_text]
    set bench [handsim::figure hand [handsim::simulate hand $deck $dir switch_ron] ron_vcm]
    return [dict create hand $hand bench $bench error [ronhand::agree $hand $bench]]
}

# kT/C of the hand relation against a .noise run of an ideal RC; the band
# edges must hold less than 1 % of the noise power
proc hand::ktc_check {temp c dir {text ""}} {
    variable root
    variable kelvin
    if {$text eq ""} {
        set text [read_text [file join $root benches ktc_noise.sp]]
    }
    set count 0
    incr count [regsub {(?n)^\.param cs = .*$} $text ".param cs = $c" text]
    incr count [regsub {(?n)^\.temp .*$} $text ".temp [expr {$temp - $kelvin}]" text]
    if {$count != 2} {
        error "hand: the noise bench has no .param cs or .temp line"
    }
    set output [handsim::simulate hand $text $dir ktc_noise]
    set total [handsim::figure hand $output vn_total]
    foreach edge {vn_first vn_last} {
        set share [expr {pow([handsim::figure hand $output $edge] / $total, 2)}]
        if {$share > 0.01} {
            error [format "hand: %s holds %.1f %% of the noise power" $edge [expr {100 * $share}]]
        }
    }
    set hand [expr {sqrt([kt $temp] / $c)}]
    return [dict create hand $hand bench $total error [agree kT/C $hand $total]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc hand::main {argv} {
    variable root
    variable examples_temp
    set arguments [options $argv]
    check_examples $examples_temp
    set sizing [size $arguments [file join $root build hand]]
    return [report $arguments $sizing [string trim "tclsh hand/analysis.tcl $argv"]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}

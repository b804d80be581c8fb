# ============================================================================
# operating_points.tcl : operating points of the kit devices
# ============================================================================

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

# Finger W and L of the protection and discharge devices of the
# bootstrapped switch schematic
proc hand::protection_sizes {} {
    variable boot_cell
    set sizes {}
    foreach instance {XM7 XM10} {
        set device [handsim::device hand $boot_cell $instance]
        lappend sizes [dict get $device w] [dict get $device l]
    }
    return $sizes
}

# One deck a process, one op a temperature. Each device is one finger. VCM
# is half the supply unless given, as at the low-supply crossing.
proc hand::op_deck {process temps vdd {vcm ""}} {
    variable main_width
    variable main_length
    variable bottom_width
    variable bottom_length
    variable trim_length
    set library [handsim::models hand]
    if {$vcm eq ""} {
        set vcm [expr {$vdd / 2.0}]
    }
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

    # Protection device finger in subthreshold, gate at VDD and source (its
    # body) at two levels, and the discharge device's drain on that node
    lassign [protection_sizes] protect_width protect_length discharge_width discharge_length
    variable protection_levels
    lassign $protection_levels level_a level_b
    lappend lines \
        "VPD PD 0 dc [expr {1.45 * $vdd}]" \
        "VPA PA 0 dc $level_a" \
        "VPB PB 0 dc $level_b" \
        "XPA PD G PA PA $nfet W=$protect_width L=$protect_length" \
        "XPB PD G PB PB $nfet W=$protect_width L=$protect_length" \
        "XPC PB 0 0 0 $nfet W=$discharge_width L=$discharge_length"
    set probes {
        main_vth  xmain vth   main_cgg xmain cgg   main_weff xmain weff
        main_leff xmain leff  main_qd  xmain qd    main_qs   xmain qs
        fit_vth   xfit  vth   fit_id   xfit  id    fit_qd    xfit  qd
        fit_qs    xfit  qs
        iso_vth   xbi   vth   iso_gds  xbi   gds   iso_cgso  xbi   cgso
        iso_capbd xbi   capbd iso_weff xbi   weff  iso_leff  xbi   leff
        half_vth  xbh   vth   vss_vth  xbv   vth
        protect_id_a xpa id   protect_id_b xpb id   protect_capbd xpb capbd
        protect_cgso xpb cgso discharge_capbd xpc capbd discharge_cgdo xpc cgdo
    }
    for {set i 0} {$i < [llength $widths]} {incr i} {
        foreach quantity {vth cgso capbd capbs weff leff qd qs} {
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

# Runs one ngspice process a process corner, two at a time, and returns a
# dict "process temp" -> figures
proc hand::operating_points {pairs vdd dir {vcm ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "hand: ngspice is not installed"
    }
    set dir [file normalize $dir]
    file mkdir $dir
    handsim::single_thread $dir
    set temps [dict create]
    foreach pair $pairs {
        lassign $pair process temp
        if {![dict exists $temps $process] || $temp ni [dict get $temps $process]} {
            dict lappend temps $process $temp
        }
    }
    set result [dict create]
    set processes [dict keys $temps]
    for {set first 0} {$first < [llength $processes]} {incr first 2} {
        set batch [lrange $processes $first [expr {$first + 1}]]
        set result [dict merge $result [op_batch $batch $temps $vdd $vcm $dir]]
    }
    return $result
}

# One ngspice process for each process corner of the batch, side by side
proc hand::op_batch {batch temps vdd vcm dir} {
    # ngspice writes its model warnings to the working folder
    set here [pwd]
    cd $dir
    set channels [dict create]
    set code [catch {
        foreach process $batch {
            set path [file join $dir op_$process.sp]
            set handle [open $path w]
            puts $handle [op_deck $process [dict get $temps $process] $vdd $vcm]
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

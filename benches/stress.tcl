# ============================================================================
# stress.tcl : device terminal and junction stress of bootswitch
# ============================================================================

namespace eval stress {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell  bootswitch
    variable outer {vdd 0 clk in out}

    # Limits
    variable pair_limit    1.98
    variable forward_limit 0.5

    # Clock, inputs and load
    variable period  20e-9
    variable edge    50e-12
    variable vcm     0.9
    variable swing   0.25
    variable tone    24e6
    variable load    1e-12
    variable release 1e-9

    # Supply and clock start. The ramp is far faster than a real supply's, to
    # keep the run short; a ramp ten times slower moved the worst forward
    # bias by less than 0.05 V.
    variable supply_ramp  100e-9
    variable inputs_after 5e-9
    variable inputs_ramp  5e-9
    variable clock_after  20e-9

    # Simulator
    variable step     10e-12
    variable max_step 20e-12

    # Nets of the hand comparison
    variable booster    {N1 N2}
    variable protection {GATE P}
}

proc stress::fail {message} {
    error "stress: $message"
}

namespace eval stress {
    source [file join [file dirname [file normalize [info script]]] netlist_text.tcl]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc stress::mos_model {model} {
    return [regexp -nocase {^sky130_fd_pr__(special_)?[np]fet_\w+$} $model]
}

proc stress::mim_model {model} {
    return [regexp -nocase {^sky130_fd_pr__cap_mim_m3_[12]$} $model]
}

# Kit MOS and MiM instances of one subcircuit, in netlist order, as dicts
# of name, kind (nmos, pmos or mim), model, nodes and parameters, with the
# subcircuit's ports and every node that any element touches. Extraction
# capacitors and resistors only add nodes. Any other line fails.
proc stress::parse_netlist {text cell} {
    set found 0
    set inside ""
    set devices {}
    set ports {}
    set nodes [dict create]
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                fail "line $number opens a subcircuit inside $inside"
            }
            if {[llength $words] < 2} {
                fail "line $number cannot be parsed: $line"
            }
            set inside [lindex $words 1]
            if {[string equal -nocase $inside $cell]} {
                if {$found} {
                    fail "subcircuit $cell is defined twice"
                }
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$inside eq ""} {
                fail "line $number closes no subcircuit"
            }
            set inside ""
            continue
        }
        if {$first eq ".end" && $inside eq ""} {
            continue
        }
        if {$inside eq ""} {
            fail "line $number cannot be parsed outside a subcircuit: $line"
        }
        set ours [string equal -nocase $inside $cell]
        set letter [string index $first 0]
        if {$letter in {c r} && [llength $words] >= 4 && [spice_number [lindex $words 3]]} {
            if {$ours} {
                dict set nodes [lindex $words 1] 1
                dict set nodes [lindex $words 2] 1
            }
            continue
        }
        if {$letter ne "x"} {
            fail "line $number cannot be parsed: $line"
        }
        set split [lsearch -glob [lrange $words 1 end] *=*]
        set split [expr {$split < 0 ? [llength $words] : $split + 1}]
        set model [lindex $words [expr {$split - 1}]]
        set terminals [lrange $words 1 [expr {$split - 2}]]
        set parameters [dict create m 1]
        foreach word [lrange $words $split end] {
            if {![regexp {^([A-Za-z]\w*)=(\S+)$} $word -> key value] || ![spice_number $value]} {
                fail "line $number cannot be parsed, parameter '$word': $line"
            }
            dict set parameters [string tolower $key] $value
        }
        if {[mos_model $model]} {
            set kind [expr {[regexp -nocase {nfet} $model] ? "nmos" : "pmos"}]
            set count 4
        } elseif {[mim_model $model]} {
            set kind mim
            set count 2
        } else {
            fail "line $number cannot be parsed, '$model' is no kit MOS or MiM capacitor: $line"
        }
        if {[llength $terminals] != $count} {
            fail "line $number cannot be parsed, $model needs $count nodes: $line"
        }
        if {!$ours} {
            continue
        }
        foreach node $terminals {
            dict set nodes $node 1
        }
        lappend devices [dict create name [lindex $words 0] kind $kind model $model \
            nodes $terminals parameters $parameters]
    }
    if {$inside ne ""} {
        fail "subcircuit $inside has no .ends"
    }
    if {!$found} {
        fail "the netlist holds no subcircuit $cell"
    }
    if {![llength $devices]} {
        fail "subcircuit $cell holds no kit MOS or MiM instance"
    }
    return [dict create devices $devices ports $ports nodes [dict keys $nodes]]
}

proc stress::terminal_names {kind} {
    return [expr {$kind eq "mim" ? {top bottom} : {d g s b}}]
}

proc stress::device_text {device} {
    set sizes {}
    foreach key {w l m} {
        if {[dict exists $device parameters $key]} {
            lappend sizes $key=[dict get $device parameters $key]
        }
    }
    set terminals {}
    foreach terminal [terminal_names [dict get $device kind]] node [dict get $device nodes] {
        lappend terminals "$terminal [base $node]"
    }
    return "[dict get $device name] ([dict get $device model] [join $sizes " "],\
        [join $terminals ", "])"
}

# Net of an RC-extracted piece NET__n
proc stress::base {node} {
    set at [string first __ $node]
    return [expr {$at > 0 ? [string range $node 0 [expr {$at - 1}]] : $node}]
}

# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------

# Well junctions as lists of anode net, cathode net and kind. In the
# schematic every p-well other than the substrate sits in a deep n-well on
# VDD and every n-well sits in the substrate on VSS.
proc stress::schematic_wells {devices} {
    set junctions {}
    set deep 0
    foreach device $devices {
        set body [base [lindex [dict get $device nodes] 3]]
        switch -- [dict get $device kind] {
            nmos {
                if {[string tolower $body] ni {vss vdd}} {
                    lappend junctions [list $body VDD "p-well to deep n-well"]
                    set deep 1
                }
            }
            pmos {
                lappend junctions [list VSS $body "n-well to substrate"]
            }
        }
    }
    if {$deep} {
        lappend junctions [list VSS VDD "deep n-well to substrate"]
    }
    return [lsort -unique $junctions]
}

# Well junctions of the layout by the Magic step, with their nets named as
# in the netlist. Magic's own extraction gives the devices in the order of
# the extracted netlist; each of its nets takes the name that the netlist
# gives the same device terminal, and a well net that no device touches
# keeps its label.
proc stress::layout_wells {gds netlist dir cell} {
    variable root
    if {![file isfile $gds]} {
        fail "layout $gds not found, so the well junctions cannot be read"
    }
    file mkdir $dir
    set script [file join $root benches stress_wells.tcl]
    if {[catch {exec env GDS=[file normalize $gds] CELL=$cell OUT=[file normalize $dir] \
            magic -dnull -noconsole -rcfile /dev/null $script 2>@1} output]
            || ![regexp {(?n)^stress_wells: done$} $output]} {
        write_file [file join $dir magic.log] $output
        fail "the Magic step on $gds failed, see [file join $dir magic.log]"
    }
    set layout [parse_netlist [read_file "Magic netlist" [file join $dir flat.spice]] flat]
    set names [net_map [dict get $layout devices] [dict get $netlist devices]]
    set known [dict create]
    foreach node [concat [dict get $netlist nodes] [dict get $netlist ports]] {
        dict set known [string tolower $node] $node
    }
    set junctions {}
    foreach line [split [read_file "well list" [file join $dir wells.txt]] \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^junction (\S+) (\S+) (.+)$} $line -> anode cathode kind]} {
            fail "Magic step line '$line' cannot be parsed"
        }
        set pair {}
        foreach net [list $anode $cathode] {
            if {$net eq "0"} {
                lappend pair 0
            } elseif {[dict exists $names $net]} {
                lappend pair [dict get $names $net]
            } elseif {[dict exists $known [string tolower $net]]} {
                lappend pair [dict get $known [string tolower $net]]
            } else {
                fail "well net $net of the layout has no net in the netlist"
            }
        }
        lappend junctions [list {*}$pair $kind]
    }
    if {![llength $junctions]} {
        fail "the Magic step found no well in $gds"
    }
    return [lsort -unique $junctions]
}

# Net names of Magic's extraction against the netlist, device by device
proc stress::net_map {layout devices} {
    if {[llength $layout] != [llength $devices]} {
        fail "Magic's extraction holds [llength $layout] devices and the netlist [llength $devices]"
    }
    set names [dict create]
    set taken [dict create]
    foreach mine $layout theirs $devices {
        set same [string equal -nocase [dict get $mine model] [dict get $theirs model]]
        foreach key {w l ad as pd ps} {
            if {[dict exists $mine parameters $key] != [dict exists $theirs parameters $key]} {
                set same 0
            } elseif {[dict exists $mine parameters $key]
                      && [dict get $mine parameters $key] != [dict get $theirs parameters $key]} {
                set same 0
            }
        }
        if {!$same} {
            fail "device [dict get $theirs name] of the netlist differs from Magic's\
                [dict get $mine name]: [device_text $theirs] against [device_text $mine]"
        }
        foreach ours [dict get $mine nodes] node [dict get $theirs nodes] {
            set net [base $node]
            if {[dict exists $names $ours] && ![string equal -nocase [dict get $names $ours] $net]} {
                fail "Magic's net $ours is both [dict get $names $ours] and $net in the netlist"
            }
            set key [string tolower $net]
            if {[dict exists $taken $key] && [dict get $taken $key] ne $ours} {
                fail "net $net of the netlist is both [dict get $taken $key] and $ours in Magic's extraction"
            }
            dict set names $ours $net
            dict set taken $key $ours
        }
    }
    return $names
}

proc stress::read_wells {path} {
    set junctions {}
    set number 0
    foreach line [split [read_file "well list" $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> anode cathode kind]} {
            fail "$path line $number cannot be parsed: $line"
        }
        lappend junctions [list $anode $cathode $kind]
    }
    return $junctions
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Vector of a node of the cell, or 0 for ground
proc stress::vector {node ports} {
    variable outer
    set at [lsearch -nocase -exact $ports $node]
    if {$at >= 0} {
        set node [lindex $outer $at]
        return [expr {$node eq "0" ? 0 : "v($node)"}]
    }
    if {[string tolower $node] in {0 gnd}} {
        return 0
    }
    return "v(xdut.[string tolower $node])"
}

proc stress::seconds {value} {
    return [format %.6g $value]
}

# Input and VCM sources applied from start, each as a PWL to its level
proc stress::applied {name node level start} {
    variable inputs_ramp
    if {$start <= 0} {
        return "$name $node 0 dc $level"
    }
    return [format "%s %s 0 pwl(0 0 %s 0 %s %s)" $name $node [seconds $start] \
        [seconds [expr {$start + $inputs_ramp}]] $level]
}

# Clock phase source: 1 in track from start, in periods; the bench's reset
# switch closes 'release' after each hold edge and opens on the track edge,
# and is closed before the first period
proc stress::clock_lines {start} {
    variable period
    variable edge
    variable release
    set high [expr {$period / 2 - $edge}]
    set closed [expr {$period / 2 - $release - 2 * $edge}]
    return [list \
        [format "VPH PH 0 pulse(0 1 %s %s %s %s %s)" [seconds $start] [seconds $edge] \
            [seconds $edge] [seconds $high] [seconds $period]] \
        [format "VRP RP 0 pulse(0 1 %s %s %s %s %s)" \
            [seconds [expr {$start + $period / 2 + $release}]] [seconds $edge] \
            [seconds $edge] [seconds $closed] [seconds $period]] \
        [format "BRS RS 0 v = time < %s ? 1 : v(RP)" [seconds $start]]]
}

# One run: name, stop time, whether it starts from empty capacitors, and
# its stimulus lines
proc stress::runs {} {
    variable period
    variable vcm
    variable swing
    variable tone
    variable supply_ramp
    variable inputs_after
    variable inputs_ramp
    variable clock_after
    set high [expr {$vcm + $swing}]
    set low  [expr {$vcm - $swing}]
    set pi   [expr {acos(-1)}]

    # Full scale at both polarities, two periods each, then the tone from
    # the low level, the level changes placed in hold
    set change [expr {2.55 * $period}]
    set tone_start [expr {4 * $period}]
    set main_stop  [expr {8 * $period}]
    set main [list \
        "VDD VDD 0 dc {vdd}" \
        {*}[clock_lines 0] \
        "BCK CLK 0 v = {vdd} * v(PH)" \
        [format "VLV LV 0 pwl(0 %s %s %s %s %s)" $high [seconds $change] $high \
            [seconds [expr {$change + $inputs_ramp}]] $low] \
        [format "BIN IN 0 v = time < %s ? v(LV) : %s - %s * cos(%s * (time - %s))" \
            [seconds $tone_start] $vcm $swing [format %.9g [expr {2 * $pi * $tone}]] \
            [seconds $tone_start]] \
        "VCM VCM 0 dc $vcm"]

    # Empty capacitors, the clock following VDD as it ramps; the inputs at
    # the top of the range once VDD is up
    set applied [expr {$supply_ramp + $inputs_after}]
    set ramp_stop [expr {$supply_ramp + 5 * $period}]
    set ramp [list \
        "VDD VDD 0 pwl(0 0 [seconds $supply_ramp] {vdd})" \
        {*}[clock_lines 0] \
        "BCK CLK 0 v = v(VDD) * v(PH)" \
        [applied VIN IN $high $applied] \
        [applied VCM VCM $vcm $applied]]

    # Empty capacitors, CLK low until the clock starts after VDD and inputs
    set start [expr {$supply_ramp + $clock_after}]
    set late_stop [expr {$start + 4 * $period}]
    set late [list \
        "VDD VDD 0 pwl(0 0 [seconds $supply_ramp] {vdd})" \
        {*}[clock_lines $start] \
        "BCK CLK 0 v = v(VDD) * v(PH)" \
        [applied VIN IN $high $applied] \
        [applied VCM VCM $vcm $applied]]

    return [list \
        main         $main_stop 0 $main \
        supply_ramp  $ramp_stop 1 $ramp \
        clock_late   $late_stop 1 $late]
}

proc stress::deck {name header netlist stop empty stimulus vectors wave} {
    variable cell
    variable load
    variable step
    variable max_step
    set lines [list "stress_$name : device stress of $cell" \
        ".include $header" ".include $netlist" "" {*}$stimulus \
        "xdut VDD 0 CLK IN OUT $cell" \
        "CLOAD OUT 0 $load" \
        "SRS OUT VCM RS 0 reset_switch" \
        ".model reset_switch sw vt=0.5 vh=0 ron=50 roff=1e12" \
        "" ".control" "set num_threads=1" \
        "save [join $vectors " "]" \
        [format "tran %s %s 0 %s%s" [seconds $step] [seconds $stop] [seconds $max_step] \
            [expr {$empty ? " uic" : ""}]] \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $wave [join $vectors " "]" \
        ".endc" ".end"]
    return [join $lines \n]
}

proc stress::simulate {deck dir name} {
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not installed"
    }
    set path [file join $dir $name.sp]
    set wave [file join $dir $name.txt]
    file delete $wave
    write_file $path $deck
    set code [catch {exec ngspice -b $path 2>@1} output]
    write_file [file join $dir $name.log] $output
    if {$code} {
        fail "ngspice failed on run $name, see [file join $dir $name.log]"
    }
    if {[regexp -nocase {(?n)^.*\m(error|aborted|too small)\M.*$} $output line]} {
        fail "ngspice reported on run $name: [string trim $line]"
    }
    return $wave
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

# Checks of one run as lists of kind (pair, forward or well), column of
# the positive side, column of the negative side and the words that name
# it. The column after the last is ground.
proc stress::checks {devices junctions ports columns} {
    set index [dict create]
    foreach name $columns k [lsearch -all $columns *] {
        dict set index [string tolower $name] $k
    }
    set ground [llength $columns]
    set column [list apply {{index ground ports node} {
        set vector [stress::vector $node $ports]
        if {$vector eq "0"} { return $ground }
        if {![dict exists $index $vector]} {
            stress::fail "the waveform has no column $vector"
        }
        return [dict get $index $vector]
    }} $index $ground $ports]
    set checks {}
    foreach device $devices {
        set nodes [dict get $device nodes]
        set names [terminal_names [dict get $device kind]]
        set text [device_text $device]
        for {set i 0} {$i < [llength $nodes]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $nodes]} {incr j} {
                set a [{*}$column [lindex $nodes $i]]
                set b [{*}$column [lindex $nodes $j]]
                if {$a == $b} { continue }
                lappend checks [list pair $a $b "$text [lindex $names $i]-[lindex $names $j]"]
            }
        }
        if {[dict get $device kind] eq "mim"} { continue }
        lassign $nodes drain gate source body
        foreach terminal {source drain} node [list $source $drain] {
            set a [{*}$column $body]
            set b [{*}$column $node]
            if {$a == $b} { continue }
            if {[dict get $device kind] eq "nmos"} {
                lappend checks [list forward $a $b "$text body to $terminal"]
            } else {
                lappend checks [list forward $b $a "$text $terminal to body"]
            }
        }
    }
    foreach junction $junctions {
        lassign $junction anode cathode kind
        set a [{*}$column $anode]
        set b [{*}$column $cathode]
        if {$a == $b} { continue }
        lappend checks [list well $a $b "$kind, [base $anode] to [base $cathode]"]
    }
    return $checks
}

proc stress::read_wave {path} {
    if {![file isfile $path]} {
        fail "waveform $path not found"
    }
    set lines [split [read_file waveform $path] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time" || [llength $header] < 2} {
        fail "$path: header '[join $header " "]' does not start with time"
    }
    set body [join [lrange $lines 1 end] \n]
    set count [llength $header]
    set careful [regexp {[^-+0-9.eE \t\n]} $body]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {$careful} {
            foreach value [regexp -all -inline {\S+} $line] {
                if {![string is double -strict $value]} {
                    fail "$path line $number: '$value' is not a number"
                }
            }
        }
        if {[llength $line] != $count} {
            fail "$path line $number: [llength $line] fields, $count expected"
        }
        lappend rows $line
    }
    if {![llength $rows]} {
        fail "$path holds no time point"
    }
    return [list [lrange $header 1 end] $rows]
}

# Worst of each kind over one run, as kind -> {value time words}. Every
# time point counts, the first from t = 0. Each check is bounded by the
# extremes of its two columns, and only checks whose bound passes the worst
# found so far are followed point by point.
proc stress::judge_run {checks rows} {
    set times [lmap row $rows {lindex $row 0}]
    set count [llength [lindex $rows 0]]
    set series {}
    set highs {}
    set lows {}
    for {set k 1} {$k < $count} {incr k} {
        set values [lmap row $rows {lindex $row $k}]
        lappend series $values
        lappend highs [tcl::mathfunc::max {*}$values]
        lappend lows [tcl::mathfunc::min {*}$values]
    }
    lappend series [lrepeat [llength $rows] 0.0]
    lappend highs 0.0
    lappend lows 0.0

    set bounded {}
    foreach check $checks {
        lassign $check kind a b
        set bound [expr {[lindex $highs $a] - [lindex $lows $b]}]
        if {$kind eq "pair"} {
            set bound [expr {max($bound, [lindex $highs $b] - [lindex $lows $a])}]
        }
        lappend bounded [list $bound {*}$check]
    }
    set worst [dict create]
    foreach kind {pair forward well} {
        dict set worst $kind {}
    }
    foreach entry [lsort -real -decreasing -index 0 $bounded] {
        lassign $entry bound kind a b words
        set best [dict get $worst $kind]
        if {$best ne "" && $bound <= [lindex $best 0]} {
            continue
        }
        set peak ""
        foreach t $times first [lindex $series $a] second [lindex $series $b] {
            set value [expr {$first - $second}]
            if {$kind eq "pair"} {
                set value [expr {abs($value)}]
            }
            if {$peak eq "" || $value > $peak} {
                set peak $value
                set at $t
            }
        }
        if {$best eq "" || $peak > [lindex $best 0]} {
            dict set worst $kind [list $peak $at $words]
        }
    }
    return $worst
}

# Largest difference of two nets over a run, with its time
proc stress::net_peak {rows columns ports first second {absolute 1}} {
    set index [dict create]
    foreach name $columns k [lsearch -all $columns *] {
        dict set index [string tolower $name] [expr {$k + 1}]
    }
    set positions {}
    foreach node [list $first $second] {
        set vector [vector $node $ports]
        if {![dict exists $index $vector]} {
            return {}
        }
        lappend positions [dict get $index $vector]
    }
    lassign $positions a b
    set best {}
    foreach row $rows {
        set value [expr {[lindex $row $a] - [lindex $row $b]}]
        if {$absolute} { set value [expr {abs($value)}] }
        if {$best eq "" || $value > [lindex $best 0]} {
            set best [list $value [lindex $row 0]]
        }
    }
    return $best
}

# Figures and verdict over the waveforms of every run; returns the report
# lines and the list of limits passed
proc stress::judge {devices junctions ports waves} {
    variable pair_limit
    variable forward_limit
    set totals [dict create pair {} forward {} well {}]
    set peaks [dict create]
    set lines {}
    foreach {run path} $waves {
        lassign [read_wave $path] columns rows
        set worst [judge_run [checks $devices $junctions $ports $columns] $rows]
        foreach kind {pair forward well} {
            set best [dict get $worst $kind]
            if {$best eq ""} { continue }
            set total [dict get $totals $kind]
            if {$total eq "" || [lindex $best 0] > [lindex $total 0]} {
                dict set totals $kind [list {*}$best $run]
            }
        }
        foreach kind {pair forward well} name {vpair forward well_forward} {
            set best [dict get $worst $kind]
            if {$best ne ""} {
                lassign $best value t words
                lappend lines [format "%s_%s = %.4f" $name $run $value]
                lappend lines [format "stress: run %s %s %.4f V at %s, %.3f ns" \
                    $run $name $value $words [expr {$t * 1e9}]]
            }
        }
        dict set peaks $run [list $columns $rows]
    }
    set failures {}
    foreach kind {pair forward well} name {vpair_max forward_max well_forward_max} \
            limit [list $pair_limit $forward_limit $forward_limit] {
        set total [dict get $totals $kind]
        if {$total eq ""} {
            if {$kind eq "well"} {
                lappend lines "stress: no well junction to judge"
                continue
            }
            fail "no $kind to judge"
        }
        lassign $total value t words run
        lappend lines [format "%s = %.4f" $name $value]
        lappend lines [format "stress: %s %.4f V at %s, %.3f ns into run %s" \
            $name $value $words [expr {$t * 1e9}] $run]
        if {$value > $limit} {
            lappend failures [format "%s %.4f V above %s V at %s, %.3f ns into run %s" \
                $name $value $limit $words [expr {$t * 1e9}] $run]
        }
    }
    return [list $lines $failures $peaks]
}

# Booster split in the first period after the clock starts late, and the
# protection device's drain-source peak in the main run
proc stress::hand_figures {peaks ports} {
    variable booster
    variable protection
    variable supply_ramp
    variable clock_after
    variable period
    set lines {}
    if {[dict exists $peaks clock_late]} {
        lassign [dict get $peaks clock_late] columns rows
        set start [expr {$supply_ramp + $clock_after}]
        set first [lmap row $rows {
            if {[lindex $row 0] < $start || [lindex $row 0] > $start + $period} continue
            set row
        }]
        set best [net_peak $first $columns $ports {*}$booster]
        if {$best ne ""} {
            lappend lines [format "split_first = %.4f" [lindex $best 0]]
            lappend lines [format "stress: booster split %.4f V at %.3f ns into run clock_late" \
                [lindex $best 0] [expr {[lindex $best 1] * 1e9}]]
        }
    }
    if {[dict exists $peaks main]} {
        lassign [dict get $peaks main] columns rows
        set best [net_peak $rows $columns $ports {*}$protection 0]
        if {$best ne ""} {
            lappend lines [format "protection_vds = %.4f" [lindex $best 0]]
            lappend lines [format "stress: protection VDS %.4f V at %.3f ns into run main" \
                [lindex $best 0] [expr {[lindex $best 1] * 1e9}]]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Whether the netlist is the committed schematic, device for device
proc stress::is_schematic {netlist} {
    variable root
    variable cell
    set path [file join $root cells $cell.spice]
    if {![file isfile $path]} {
        return 0
    }
    set schematic [parse_netlist [read_file schematic $path] $cell]
    set key [list apply {{devices} {
        lsort [lmap device $devices {
            list [string tolower [dict get $device name]] \
                [string tolower [dict get $device model]] \
                [lmap node [dict get $device nodes] {string tolower $node}] \
                [lsort -stride 2 [dict get $device parameters]]
        }]
    }}]
    return [expr {[{*}$key [dict get $schematic devices]] eq [{*}$key [dict get $netlist devices]]}]
}

proc stress::bench {options} {
    variable cell
    variable booster
    variable protection
    set netlist_path [dict get $options netlist]
    set header [dict get $options header]
    set dir [file normalize [dict get $options dir]]
    file mkdir $dir
    read_file header $header
    set netlist [parse_netlist [read_file netlist $netlist_path] $cell]
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    if {[llength $ports] != 5} {
        fail "subcircuit $cell has ports '$ports', five expected"
    }

    set wells [dict get $options wells]
    if {$wells eq "auto"} {
        set wells [expr {[is_schematic $netlist] ? "schematic" : "layout"}]
    }
    switch -- $wells {
        schematic { set junctions [schematic_wells $devices] }
        layout    {
            set junctions [layout_wells [dict get $options gds] $netlist [file join $dir wells] $cell]
        }
        default   { set junctions [read_wells $wells] }
    }

    set counts [dict create nmos 0 pmos 0 mim 0]
    foreach device $devices {
        dict incr counts [dict get $device kind]
    }
    set vectors {}
    foreach device $devices {
        foreach node [dict get $device nodes] {
            lappend vectors [vector $node $ports]
        }
    }
    foreach junction $junctions {
        lappend vectors [vector [lindex $junction 0] $ports] [vector [lindex $junction 1] $ports]
    }
    set known [lmap node [concat [dict get $netlist nodes] $ports] {string tolower $node}]
    foreach node [concat $booster $protection] {
        if {[string tolower $node] in $known} {
            lappend vectors [vector $node $ports]
        }
    }
    set vectors [lsort -unique [lsearch -all -inline -not -exact $vectors 0]]
    puts [format "stress: %d kit devices (%d NMOS, %d PMOS, %d MiM), %d nodes saved,\
        %d well junctions from the %s" [llength $devices] [dict get $counts nmos] \
        [dict get $counts pmos] [dict get $counts mim] [llength $vectors] \
        [llength $junctions] [expr {$wells in {schematic layout} ? $wells : "list $wells"}]]
    foreach junction $junctions {
        lassign $junction anode cathode kind
        puts "stress: well junction $kind, [base $anode] to [base $cathode]"
    }

    set waves {}
    foreach {name stop empty stimulus} [runs] {
        set wave [file join $dir $name.txt]
        simulate [deck $name [file normalize $header] [file normalize $netlist_path] \
            $stop $empty $stimulus $vectors $wave] $dir $name
        set last [lindex [read_wave $wave] 1 end 0]
        if {$last < $stop * (1 - 1e-6)} {
            fail "run $name stopped at [format %.3f [expr {$last * 1e9}]] ns of\
                [format %.3f [expr {$stop * 1e9}]] ns"
        }
        lappend waves $name $wave
    }
    lassign [judge $devices $junctions $ports $waves] lines failures peaks
    lappend lines {*}[hand_figures $peaks $ports]
    return [list $lines $failures]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc stress::options {arguments} {
    global env
    variable root
    variable cell
    set options [dict create wells auto gds [file join $root build gds $cell.gds]]
    foreach {key name} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER dir SIGNOFF_DIR} {
        if {[info exists env($name)]} {
            dict set options $key $env($name)
        }
    }
    foreach {flag value} $arguments {
        if {$flag ni {-netlist -header -dir -wells -gds}} {
            fail "unknown argument '$flag'"
        }
        if {$value eq ""} {
            fail "$flag needs a value"
        }
        dict set options [string range $flag 1 end] $value
    }
    foreach {key name} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER dir SIGNOFF_DIR} {
        if {![dict exists $options $key]} {
            fail "no -$key given and $name is not set"
        }
    }
    return $options
}

# tclsh benches/stress.tcl ?-netlist F -header F -dir D -wells W -gds F?
# tclsh benches/stress.tcl devices NETLIST
# tclsh benches/stress.tcl judge NETLIST WELLS RUN WAVE ?RUN WAVE ...?
# tclsh benches/stress.tcl wells GDS NETLIST DIR ?CELL?
proc stress::main {arguments} {
    variable cell
    switch -- [lindex $arguments 0] {
        devices {
            set netlist [parse_netlist [read_file netlist [lindex $arguments 1]] $cell]
            return [list [lmap device [dict get $netlist devices] {device_text $device}] {}]
        }
        judge {
            if {[llength $arguments] < 5 || [llength $arguments] % 2 == 0} {
                fail "judge takes NETLIST WELLS and pairs of RUN WAVE"
            }
            lassign $arguments - netlist_path wells
            set netlist [parse_netlist [read_file netlist $netlist_path] $cell]
            set junctions [expr {$wells eq "schematic" ? [schematic_wells [dict get $netlist devices]]
                                                       : [read_wells $wells]}]
            lassign [judge [dict get $netlist devices] $junctions [dict get $netlist ports] \
                [lrange $arguments 3 end]] lines failures
            return [list $lines $failures]
        }
        wells {
            if {[llength $arguments] ni {4 5}} {
                fail "wells takes GDS NETLIST DIR ?CELL?"
            }
            lassign $arguments - gds netlist_path dir name
            if {$name ne ""} {
                set cell $name
            }
            set netlist [parse_netlist [read_file netlist $netlist_path] $cell]
            set junctions [layout_wells $gds $netlist $dir $cell]
            return [list [lmap junction $junctions {join $junction " "}] {}]
        }
    }
    return [bench [options $arguments]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result lines failures
    foreach line $lines {
        puts $line
    }
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "stress: $failure"
        }
        exit 1
    }
}

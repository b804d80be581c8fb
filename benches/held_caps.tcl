# ============================================================================
# held_caps.tcl : parasitic capacitance of the held nodes in hold
# ============================================================================

namespace eval heldcaps {
    variable cell sampler

    # Held node and top plate of each side
    variable sides {p {OUTP TOPP} n {OUTN TOPN}}

    # Hold bias: CLK low, inputs and held nodes at VCM, trim codes cleared
    variable vcm       0.9
    variable frequency 1e6

    # One thread a run, and the compatibility mode of signoff's runs
    variable spiceinit {{set num_threads=1} {set ngbehavior=hsa} {set ng_nomodcheck} {set numdgt=12}}
}

proc heldcaps::fail {message} {
    error "held_caps: $message"
}

namespace eval heldcaps {
    source [file join [file dirname [file normalize [info script]]] netlist_text.tcl]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Net of a node: a net's RC pieces are NET__*
proc heldcaps::net {node} {
    return [string toupper [regsub {__.*$} $node ""]]
}

# Subcircuits of the netlist as name -> ports and elements. An element is
# a dict of name, kind (mos, mim, subcircuit, c or r), model and nodes. Kit
# MOS and MiM instances, instances of the file's own subcircuits, and
# capacitors and resistors with a value are read; any other line fails.
proc heldcaps::parse_netlist {text} {
    set subcircuits [dict create]
    set inside ""
    set lines 0
    foreach entry [logical_lines $text] {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        incr lines
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                fail "line $number opens a subcircuit inside $inside"
            }
            if {[llength $words] < 2} {
                fail "line $number cannot be parsed: $line"
            }
            set inside [string tolower [lindex $words 1]]
            if {[dict exists $subcircuits $inside]} {
                fail "subcircuit [lindex $words 1] is defined twice"
            }
            dict set subcircuits $inside [dict create name [lindex $words 1] \
                line $number ports [lrange $words 2 end] elements {}]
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
        set letter [string index $first 0]
        if {$letter in {c r}} {
            if {[llength $words] != 4 || ![spice_number [lindex $words 3]]} {
                fail "line $number cannot be parsed: $line"
            }
            dict with subcircuits $inside {
                lappend elements [dict create name [lindex $words 0] kind $letter \
                    model "" nodes [lrange $words 1 2] line $number value [lindex $words 3]]
            }
            continue
        }
        if {$letter ne "x"} {
            fail "line $number cannot be parsed: $line"
        }
        set split [lsearch -glob [lrange $words 1 end] *=*]
        set split [expr {$split < 0 ? [llength $words] : $split + 1}]
        if {$split < 3} {
            fail "line $number cannot be parsed: $line"
        }
        foreach word [lrange $words $split end] {
            if {![regexp {^[A-Za-z]\w*=(\S+)$} $word -> value] || ![spice_number $value]} {
                fail "line $number cannot be parsed, parameter '$word': $line"
            }
        }
        set model [lindex $words [expr {$split - 1}]]
        set nodes [lrange $words 1 [expr {$split - 2}]]
        if {[regexp -nocase {^sky130_fd_pr__(special_)?[np]fet_\w+$} $model]} {
            set kind mos
            set count 4
        } elseif {[regexp -nocase {^sky130_fd_pr__cap_mim_m3_[12]$} $model]} {
            set kind mim
            set count 2
        } else {
            set kind subcircuit
            set count ""
        }
        if {$count ne "" && [llength $nodes] != $count} {
            fail "line $number cannot be parsed, $model needs $count nodes: $line"
        }
        dict with subcircuits $inside {
            lappend elements [dict create name [lindex $words 0] kind $kind \
                model $model nodes $nodes line $number]
        }
    }
    if {$inside ne ""} {
        fail "subcircuit [dict get $subcircuits $inside name] has no .ends"
    }
    if {!$lines} {
        fail "the netlist is empty"
    }

    # Instances of subcircuits must name one of the file's own
    dict for {key subcircuit} $subcircuits {
        foreach element [dict get $subcircuit elements] {
            if {[dict get $element kind] ne "subcircuit"} {
                continue
            }
            set model [string tolower [dict get $element model]]
            set line "line [dict get $element line]"
            if {![dict exists $subcircuits $model]} {
                fail "$line cannot be parsed, '[dict get $element model]' is no kit MOS or\
                    MiM capacitor and no subcircuit of the netlist"
            }
            set count [llength [dict get $subcircuits $model ports]]
            if {[llength [dict get $element nodes]] != $count} {
                fail "$line cannot be parsed, [dict get $element model] needs $count nodes"
            }
        }
    }
    return $subcircuits
}

# The cell's subcircuit, with each side's held node and top plate: the
# held node is a port, the top plate a net of the cell, and a MiM
# capacitor joins them
proc heldcaps::held_nodes {subcircuits} {
    variable cell
    variable sides
    if {![dict exists $subcircuits $cell]} {
        fail "the netlist holds no subcircuit $cell"
    }
    set subcircuit [dict get $subcircuits $cell]
    set ports [dict get $subcircuit ports]
    set elements [dict get $subcircuit elements]
    set nodes [dict create]
    foreach element $elements {
        foreach node [dict get $element nodes] {
            dict lappend nodes [net $node] $node
        }
    }
    set upper [lmap name $ports {string toupper $name}]
    set result [dict create]
    foreach {side pair} $sides {
        lassign $pair held plate
        set index [lsearch -exact $upper $held]
        if {$index < 0} {
            fail "subcircuit $cell has no held node $held among its ports"
        }
        if {![dict exists $nodes $held]} {
            fail "held node $held of $cell touches no device or capacitor"
        }
        if {![dict exists $nodes $plate]} {
            fail "subcircuit $cell has no top plate $plate"
        }
        set joined 0
        foreach element $elements {
            if {[dict get $element kind] eq "mim" &&
                [lsort [lmap node [dict get $element nodes] {net $node}]] eq [lsort [list $held $plate]]} {
                set joined 1
            }
        }
        if {!$joined} {
            fail "no MiM capacitor of $cell joins $plate to $held"
        }
        set pieces [lsort -unique [dict get $nodes $plate]]
        set exact [lsearch -inline -nocase -exact $pieces $plate]
        dict set result $side [dict create held [lindex $ports $index] \
            plate [expr {$exact ne "" ? $exact : [lindex $pieces 0]}] \
            wire [wire_fF $elements $held]]
    }
    return [list $subcircuit $result]
}

# Extraction capacitance from a net to every other net, in fF
proc heldcaps::wire_fF {elements held} {
    set total 0.0
    foreach element $elements {
        if {[dict get $element kind] ne "c"} {
            continue
        }
        set nets [lmap node [dict get $element nodes] {net $node}]
        if {($held in $nets) && [lindex $nets 0] ne [lindex $nets 1]} {
            set total [expr {$total + [farads [dict get $element value]] * 1e15}]
        }
    }
    return $total
}

# SPICE value with its scale suffix, in F
proc heldcaps::farads {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        fail "capacitance '$text' cannot be parsed"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach {prefix factor} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {$mantissa * $scale}]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# DC level of a port in hold
proc heldcaps::port_level {port} {
    variable vcm
    set name [string toupper $port]
    switch -regexp -- $name {
        {^VDD$}            { return "{vdd}" }
        {^(VSS|CLK)$}      { return 0 }
        {^(INP|INN|VCM)$}  { return $vcm }
        {^TRIM[PN][0-9]$}  { return 0 }
    }
    fail "port $port has no level in hold"
}

# The netlist's logical lines with the top plates added to the cell's ports
proc heldcaps::netlist_copy {text subcircuit plates} {
    set line [dict get $subcircuit line]
    set ports [dict get $subcircuit ports]
    set added {}
    foreach plate $plates {
        if {[lsearch -nocase -exact $ports $plate] < 0} {
            lappend added $plate
        }
    }
    set lines {}
    foreach entry [logical_lines $text] {
        lassign $entry number content
        if {$number == $line} {
            set content [join [list .subckt [dict get $subcircuit name] {*}$ports {*}$added] " "]
        }
        lappend lines $content
    }
    return [list "[join $lines \n]\n" [concat $ports $added]]
}

# Each side's held node driven in turn with every other node at AC ground;
# the current of the held node's source gives its whole capacitance, and
# that of the top plate's source the capacitance between the plates
proc heldcaps::deck {header netlist subcircuit held ports} {
    variable cell
    variable vcm
    variable frequency
    set lines [list "held_caps : capacitance of the held nodes of $cell in hold" \
        ".include $header" ".include $netlist" ""]
    set drive [dict create]
    foreach side [dict keys $held] {
        dict set drive [string toupper [dict get $held $side held]] $side
        dict set drive [string toupper [dict get $held $side plate]] $side
    }
    foreach port [dict get $subcircuit ports] {
        if {![dict exists $drive [string toupper $port]]} {
            lappend lines "VPORT_$port $port 0 dc [port_level $port]"
        }
    }
    set first 1
    foreach side [dict keys $held] {
        lappend lines "VHELD_$side [dict get $held $side held] 0 dc $vcm ac $first" \
            "VPLATE_$side [dict get $held $side plate] 0 dc $vcm ac 0"
        set first 0
    }
    lappend lines "xdut [join $ports " "] $cell" "" ".control"
    set omega [format %.10g [expr {2 * acos(-1) * $frequency}]]
    set previous ""
    foreach side [dict keys $held] {
        if {$previous ne ""} {
            lappend lines "alter @vheld_$previous\[acmag\] = 0" "alter @vheld_$side\[acmag\] = 1"
        }
        lappend lines "ac lin 1 $frequency $frequency" \
            "let total_$side = -imag(i(vheld_$side)) / $omega * 1e15" \
            "let plates_$side = imag(i(vplate_$side)) / $omega * 1e15" \
            "print total_$side plates_$side"
        set previous $side
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc heldcaps::simulate {deck dir} {
    variable spiceinit
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not installed"
    }
    set path [file join $dir held_caps.sp]
    write_file $path $deck
    write_file [file join $dir .spiceinit] "[join $spiceinit \n]\n"
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b held_caps.sp 2>@1} output]
    cd $here
    write_file [file join $dir held_caps.log] $output
    if {$code} {
        set first ""
        regexp -nocase {(?n)^.*\merror\M.*$} $output first
        fail "ngspice failed, see [file join $dir held_caps.log]: [string trim $first]"
    }
    if {[regexp -nocase {(?n)^.*\m(error|aborted|singular|too small)\M.*$} $output line]} {
        fail "ngspice reported: [string trim $line]"
    }
    return $output
}

# Last 'name = value' of the simulator's output, as a plain number
proc heldcaps::figure {output name} {
    set found [regexp -all -inline "(?n)^\\s*$name\\s*=\\s*(\\S+)\\s*$" $output]
    if {![llength $found]} {
        fail "ngspice printed no '$name = value'"
    }
    set value [lindex $found end]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$name '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Figures of both sides: held node less the hold capacitor, and the
# mismatch of the two over their mean
proc heldcaps::figures {output held} {
    set lines {}
    set extra [dict create]
    foreach side [dict keys $held] {
        set total [figure $output total_$side]
        set plates [figure $output plates_$side]
        set node [dict get $held $side held]
        if {$plates <= 0} {
            fail [format "the hold capacitor of %s measures %.4g fF, not positive" $node $plates]
        }
        set value [expr {$total - $plates}]
        if {$value <= 0} {
            fail [format "held node %s measures %.4f fF in all and %.4f fF between the plates,\
                so no parasitic is left" $node $total $plates]
        }
        dict set extra $side $value
        lappend lines [format "plates_%s = %.4f" $side $plates] \
            [format "wire_%s = %.4f" $side [dict get $held $side wire]] \
            [format "held_%s = %.4f" $side $value]
    }
    set values [dict values $extra]
    set mean [expr {([lindex $values 0] + [lindex $values 1]) / 2.0}]
    set difference [expr {[lindex $values 0] - [lindex $values 1]}]
    set larger [lindex [dict keys $extra] [expr {$difference >= 0 ? 0 : 1}]]
    lappend lines [format "held_mismatch = %.4f" [expr {100.0 * abs($difference) / $mean}]]
    if {[format %.4f [expr {abs($difference)}]] == 0} {
        lappend lines "held_caps: both held nodes carry the same capacitance"
    } else {
        lappend lines [format "held_caps: %s carries %.4f fF more than the other side" \
            [dict get $held $larger held] [expr {abs($difference)}]]
    }
    return $lines
}

proc heldcaps::bench {options} {
    variable sides
    set dir [file normalize [dict get $options dir]]
    file mkdir $dir
    set header [file normalize [dict get $options header]]
    read_file header $header
    set text [read_file netlist [dict get $options netlist]]
    lassign [held_nodes [parse_netlist $text]] subcircuit held
    set plates [lmap side [dict keys $held] {dict get $held $side plate}]
    lassign [netlist_copy $text $subcircuit $plates] copy ports
    set netlist [file join $dir held_netlist.spice]
    write_file $netlist $copy
    set output [simulate [deck $header $netlist $subcircuit $held $ports] $dir]
    return [figures $output $held]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc heldcaps::options {arguments} {
    global env
    set options [dict create]
    foreach {key name} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER dir SIGNOFF_DIR} {
        if {[info exists env($name)]} {
            dict set options $key $env($name)
        }
    }
    if {[llength $arguments] % 2} {
        fail "arguments come in pairs of flag and value"
    }
    foreach {flag value} $arguments {
        if {$flag ni {-netlist -header -dir}} {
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

# tclsh benches/held_caps.tcl ?-netlist F -header F -dir D?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {heldcaps::bench [heldcaps::options $argv]} result]} {
        puts stderr $result
        exit 1
    }
    puts [join $result \n]
}

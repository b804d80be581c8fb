# ============================================================================
# sim.tcl : ngspice runs and figures for the hand checks
# ============================================================================

namespace eval handsim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Last "name = value" line of a simulator output
proc handsim::figure {who text name} {
    set pattern "(?n)^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$"
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] == 0} {
        error "$who: no '$name = value' line in the output"
    }
    set value [lindex $found end]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$who: $name '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Kit root, PDK_ROOT or the default install
proc handsim::pdk {} {
    global env
    return [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
}

proc handsim::models {who} {
    set lib [file join [pdk] sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} {
        error "$who: model library $lib not found"
    }
    return $lib
}

# Models, schematics, supply and temperature of a deck; cell may name
# several schematics
proc handsim::header {who cell corner temp} {
    variable root
    set lines [list ".lib [models $who] $corner"]
    foreach name $cell {
        lappend lines ".include [file join $root cells $name.spice]"
    }
    lappend lines ".param vdd = 1.8" ".temp $temp"
    return [join $lines \n]
}

# Text of a file, what naming it in the error
proc handsim::read_text {who what path} {
    if {![file exists $path]} {
        error "$who: $what $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Value of 'name = value' in a kit file's text; a braced value
# {base+corner_factor*delta} is taken at the corner factor of 1
proc handsim::kit_value_of {who text name {source "the kit file"}} {
    set pattern "(?:^|\[\\s+\])[string map {. \\.} $name]\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)"
    if {![regexp $pattern $text -> value]} {
        error "$who: no parameter $name in $source"
    }
    if {[regexp {^\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}$} $value -> base delta]} {
        set value [expr {$base + $delta}]
    }
    if {![string is double -strict $value]} {
        error "$who: parameter $name in $source is '$value', not a number"
    }
    return [expr {double($value)}]
}

proc handsim::kit_value {who path name} {
    return [kit_value_of $who [read_text $who "kit file" $path] $name $path]
}

# W, L (um) and multiplier of one instance line of a committed schematic
proc handsim::device {who cell instance} {
    variable root
    set text [read_text $who schematic [file join $root cells $cell.spice]]
    return [device_of $who $text $cell $instance]
}

proc handsim::device_of {who text cell instance} {
    if {![regexp -nocase -line "^[string map {. \\.} $instance]\\s.*$" $text line]} {
        error "$who: no instance $instance in the schematic of $cell"
    }
    set sizes [dict create m 1]
    foreach key {w l m} {
        if {[regexp -nocase "\\m$key=(\\S+)" $line -> value]} {
            if {![string is double -strict $value]} {
                error "$who: $instance of $cell has $key='$value', not a number"
            }
            dict set sizes $key $value
        }
    }
    if {![dict exists $sizes w] || ![dict exists $sizes l]} {
        error "$who: $instance of $cell has no W and L"
    }
    return $sizes
}

proc handsim::read_bench {who bench} {
    variable root
    return [read_text $who bench [file join $root benches $bench.sp]]
}

# A bench deck as committed, or the given text, with the header added
proc handsim::bench_deck {who bench cell corner temp {text ""}} {
    if {$text eq ""} {
        set text [read_bench $who $bench]
    }
    set lines [split $text \n]
    return [join [linsert $lines 1 [header $who $cell $corner $temp]] \n]
}

# Extracted netlist of a built cell, written by signoff into dir
proc handsim::extract {who cell dir {config primitives}} {
    variable root
    if {[auto_execok signoff] eq ""} {
        error "$who: signoff is not installed"
    }
    if {![file exists [file join $root build gds $cell.gds]]} {
        error "$who: build/gds/$cell.gds not found (run make)"
    }
    file mkdir $dir
    if {[catch {exec signoff extract [file join $root signoff $config.toml] $cell \
            --out [file join $dir log] --to $dir 2>@1} output]} {
        error "$who: extraction of $cell failed\n$output"
    }
    return [file join $dir $cell.spice]
}

# A bench deck's text on an extracted netlist, at a section of the kit's
# model library
proc handsim::extracted_deck {who text netlist section temp} {
    if {![file exists $netlist]} {
        error "$who: extracted netlist $netlist not found"
    }
    set lines [split $text \n]
    return [join [linsert $lines 1 ".lib [models $who] $section" ".include $netlist" \
        ".param vdd = 1.8" ".temp $temp"] \n]
}

# Control lines that print a value as 'name = value'
proc handsim::show {name value} {
    return [list "let $name = $value" "echo \"$name = \$&$name\""]
}

# Deck of a title, the header, netlist lines and a control block
proc handsim::deck {who title cell corner temp netlist control} {
    return [join [list $title [header $who $cell $corner $temp] {*}$netlist \
        .control {*}$control .endc .end] \n]
}

# ngspice runs two OpenMP threads unless told, so each folder of a run
# gets an init file that sets one
proc handsim::single_thread {dir} {
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
}

proc handsim::simulate {who deck dir name} {
    if {[auto_execok ngspice] eq ""} {
        error "$who: ngspice is not installed"
    }
    file mkdir $dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    single_thread $dir
    # ngspice writes its model checks to the working folder
    set path [file normalize $path]
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    if {$code} {
        error "$who: ngspice failed on $path\n$output"
    }
    if {[regexp -nocase {(?n)^.*\merror\M.*$} $output line]} {
        error "$who: ngspice reported an error on $path: $line"
    }
    return $output
}

# Outputs of an operating-point deck and of a committed bench
proc handsim::outputs {who cell bench op corner temp dir {text ""}} {
    set op_output [simulate $who $op $dir op]
    set deck [bench_deck $who $bench $cell $corner $temp $text]
    return [list $op_output [simulate $who $deck $dir $bench]]
}

# Relative difference of a hand figure from its bench figure
proc handsim::agree {who what unit hand bench tolerance} {
    if {$bench == 0} {
        error "$who: bench $what is zero, no comparison"
    }
    set error [expr {($hand - $bench) / $bench}]
    if {abs($error) > $tolerance} {
        set unit [expr {$unit eq "" ? "" : " $unit"}]
        error [format "%s: hand %s %.4g%s and bench %s %.4g%s differ by %+.1f %%" \
            $who $what $hand $unit $what $bench $unit [expr {100 * $error}]]
    }
    return $error
}

# Command-line run of a hand check when tclsh runs the given file: the
# body's result, or its error
proc handsim::main {file body} {
    global argv0
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $file]} {
        return
    }
    if {[catch {uplevel #0 $body} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}

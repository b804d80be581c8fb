# ============================================================================
# pedestal_check.tcl : hand pedestal and trim unit against the bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] analysis.tcl]

namespace eval pedhand {
    variable cell      sampler
    variable bench     pedestal
    variable limits    signoff/sampler.limits.toml
    variable tolerance 0.25
    variable parallel  2

    # One thread a run, and the compatibility mode of signoff's runs
    variable spiceinit {{set num_threads=1} {set ngbehavior=hsa} {set ng_nomodcheck}}
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Kit model files of one corner, as signoff reads them for a run, with
# mismatch drawn from the seed when asked
proc pedhand::header {corner {mismatch 0} {seed 1}} {
    set kit [file join [handsim::pdk] sky130A libs.tech combined]
    if {![file exists [file join $kit sky130.lib.spice]]} {
        error "pedestal_check: model library [file join $kit sky130.lib.spice] not found"
    }
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    set rescap res_${res}__cap_$cap
    set lines {}
    foreach {name value} [list MC_MM_SWITCH $mismatch MC_PR_SWITCH 0 corner_factor 1 \
            process_mc_factor 1 mismatch_factor 1] {
        lappend lines ".param $name=$value"
    }
    foreach file [list parameters_fet_$process \
            parameters_res_[dict get {typical nom high high low low} $res] \
            parameters_cap_[dict get {typical nom high high low low} $cap] \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $file.spice]"
    }
    lappend lines ".include [file join $kit corners $process.spice]" \
        ".include [file join $kit corners $process specialized_cells.spice]" \
        ".include [file join $kit rescap $rescap.spice]" \
        ".include [file join $kit rescap ${rescap}__lin.spice]" \
        ".option seed=$seed" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[expr {[dict exists $corner vdd] ? [dict get $corner vdd] : 1.8}]"
    return $lines
}

# The committed bench, or the given text, at one corner with the schematics
# included; the sampler's text may be given in place of its file
proc pedhand::deck {corner dir {cell_text ""} {bench_text ""} {mismatch 0} {seed 1}} {
    variable cell
    variable bench
    set cells [list [file join $handsim::root cells bootswitch.spice] \
        [file join $handsim::root cells vcmboost.spice]]
    if {$cell_text eq ""} {
        lappend cells [file join $handsim::root cells $cell.spice]
    } else {
        file mkdir $dir
        set path [file join $dir $cell.spice]
        set handle [open $path w]
        puts $handle $cell_text
        close $handle
        lappend cells $path
    }
    if {$bench_text eq ""} {
        set bench_text [handsim::read_bench pedestal_check $bench]
    }
    set lines [split $bench_text \n]
    set added [header $corner $mismatch $seed]
    foreach path $cells {
        lappend added ".include $path"
    }
    return [join [linsert $lines 1 {*}$added] \n]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Runs the bench in each folder of a dict folder -> deck, two at a time,
# then its post script; returns folder -> figures
proc pedhand::run_decks {decks} {
    variable parallel
    variable spiceinit
    if {[auto_execok ngspice] eq ""} {
        error "pedestal_check: ngspice is not installed"
    }
    set folders [dict keys $decks]
    set result [dict create]
    for {set first 0} {$first < [llength $folders]} {incr first $parallel} {
        set channels [dict create]
        foreach dir [lrange $folders $first [expr {$first + $parallel - 1}]] {
            file mkdir $dir
            set handle [open [file join $dir run.sp] w]
            puts $handle [dict get $decks $dir]
            close $handle
            set handle [open [file join $dir .spiceinit] w]
            puts $handle [join $spiceinit \n]
            close $handle
            set here [pwd]
            cd $dir
            dict set channels $dir [open "|ngspice -b run.sp 2>@1"]
            cd $here
        }
        dict for {dir channel} $channels {
            set output [read $channel]
            if {[catch {close $channel} message]} {
                error "pedestal_check: ngspice failed in $dir\n$message"
            }
            if {[regexp -nocase {(?n)^.*\merror\M.*$} $output line]} {
                error "pedestal_check: ngspice reported an error in $dir: $line"
            }
            dict set result $dir [figures $dir $output]
        }
    }
    return $result
}

# Figures of the deck's output and of the post script on its files
proc pedhand::figures {dir output} {
    if {[catch {exec tclsh [file join $handsim::root benches pedestal.tcl] \
            [file join $dir pedestal_levels.txt] [file join $dir pedestal_chosen.txt]} post]} {
        error "pedestal_check: post script failed in $dir\n$post"
    }
    set text "$output\n$post"
    set result [dict create]
    foreach name {trimmed untrimmed residue_span trim_range unit pedestal_positive
                  pedestal_negative code} {
        dict set result $name [handsim::figure pedestal_check $text $name]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Hand figures of the schematic
# ----------------------------------------------------------------------------

# Hold capacitor, bottom-plate fingers and dummy width as the schematic
# draws them
proc pedhand::drawn {} {
    variable cell
    set cap [handsim::device pedestal_check $cell XCHP]
    if {[dict get $cap w] != [dict get $cap l]} {
        error "pedestal_check: hold capacitor unit of $cell is not square"
    }
    return [dict create side [dict get $cap w] units [dict get $cap m] \
        bottom_fingers [dict get [hand::drawn_switches] bottom] trim_width [hand::schematic_trim]]
}

# Pedestal of one side at code zero and trim unit (V) at one corner. The
# held node of the schematic carries the load, the bottom-plate switch and
# the dummies, but no plate or routing capacitance. The bottom-plate
# switch's gate drive takes the corner's own Cgg and capacitor corner.
proc pedhand::hand_figures {corner dir} {
    set pair [list [dict get $corner process] [dict get $corner temp]]
    set vdd [expr {[dict exists $corner vdd] ? [dict get $corner vdd] : 1.8}]
    set vcm [expr {$vdd / 2.0}]
    set op [dict get [hand::operating_points [list $pair] $vdd $dir] $pair]
    set sizes [drawn]
    dict with sizes {}
    set mim [hand::mim [hand::cap_corner $corner]]
    set c [expr {$units * [hand::mim_unit $side $mim]}]
    set parts [hand::held_extra $side {area 0 perimeter 0} $op $bottom_fingers $trim_width]
    set extra [expr {[dict get $parts total] - [dict get $parts routing]}]
    set node [expr {$c + $extra}]
    set vgs [dict get [hand::vcm_drive [hand::vcm_boot_cap $mim] [dict get $op main_cgg] \
        [expr {2 * $bottom_fingers}] $vdd $vcm] vgs]
    set charge [expr {$bottom_fingers * [hand::charge_at $op $vgs]}]
    set dummy [hand::trim_device $op $trim_width]
    return [dict create \
        pedestal [hand::pedestal $charge [expr {$bottom_fingers * [dict get $op iso_cgso]}] \
            [expr {$vcm + $vgs}] $node] \
        unit [hand::trim_unit [dict get $dummy charge] [dict get $dummy cgso] $vdd $node]]
}

proc pedhand::agree {name hand bench} {
    variable tolerance
    if {$hand <= 0 || $bench <= 0} {
        error [format "pedestal_check: %s must be positive (hand %.4g, bench %.4g)" $name $hand $bench]
    }
    return [handsim::agree pedestal_check $name mV $hand $bench $tolerance]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Sign-off corners of the sampler
proc pedhand::corners {} {
    variable limits
    return [dict get [hand::read_limits [file join $handsim::root $limits]] corners]
}

# Decks of the committed bench at each corner, as folder -> deck
proc pedhand::corner_decks {dir corners} {
    set decks [dict create]
    foreach corner $corners {
        dict set decks [file join $dir [dict get $corner name]] [deck $corner $dir]
    }
    return $decks
}

# Hand and bench at each corner, as a dict corner -> figures, from the
# bench figures of corner_decks. The bench's positive side falls by its
# pedestal, so its drop is compared.
proc pedhand::compare_benches {dir corners benches} {
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set bench [dict get $benches [file join $dir $name]]
        set hand [hand_figures $corner [file join $dir $name op]]
        set hand_pedestal [expr {1e3 * [dict get $hand pedestal]}]
        set hand_unit [expr {1e3 * [dict get $hand unit]}]
        set drop [expr {-[dict get $bench pedestal_positive]}]
        set unit [dict get $bench unit]
        dict set result $name [dict create \
            hand_pedestal $hand_pedestal bench_pedestal $drop \
            hand_unit $hand_unit bench_unit $unit \
            error_pedestal [agree pedestal $hand_pedestal $drop] \
            error_unit [agree "trim unit" $hand_unit $unit] \
            bench $bench]
    }
    return $result
}

proc pedhand::compare {dir {corners ""}} {
    if {$corners eq ""} {
        set corners [corners]
    }
    set dir [file normalize $dir]
    return [compare_benches $dir $corners [run_decks [corner_decks $dir $corners]]]
}

proc pedhand::summary {result} {
    set lines {}
    dict for {name row} $result {
        dict with row {}
        lappend lines [format "%s: pedestal hand %.3f mV, bench %.3f mV (%+.1f %%);\
            trim unit hand %.4f mV, bench %.4f mV (%+.1f %%)" $name \
            $hand_pedestal $bench_pedestal [expr {100 * $error_pedestal}] \
            $hand_unit $bench_unit [expr {100 * $error_unit}]]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Simulator tolerance
# ----------------------------------------------------------------------------

# The bench's .options line with reltol and vntol divided by ten
proc pedhand::tighter {text} {
    set line {.options reltol=1e-5 vntol=1e-7}
    if {[string first $line $text] < 0} {
        error "pedestal_check: the bench has no line '$line'"
    }
    return [string map [list $line {.options reltol=1e-6 vntol=1e-8}] $text]
}

# trimmed (mV) of the run at the bench's tolerances and ten times tighter
# may move by less than the limit
proc pedhand::tolerance_moved {base tight {limit 0.05}} {
    foreach value [list $base $tight] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "pedestal_check: trimmed '$value' is not a number"
        }
    }
    set moved [expr {abs($tight - $base)}]
    if {$moved >= $limit} {
        error [format "pedestal_check: trimmed moves by %.4f mV with tolerances ten times tighter\
            (%.4f mV against %.4f mV), not less than %.3g mV" $moved $tight $base $limit]
    }
    return $moved
}

# One mismatch sample at the typical corner, run both ways side by side
proc pedhand::tolerance {dir {seed 8}} {
    set dir [file normalize $dir]
    set corner ""
    foreach candidate [corners] {
        if {[dict get $candidate name] eq "tt_27"} {
            set corner $candidate
        }
    }
    if {$corner eq ""} {
        error "pedestal_check: the sign-off corners hold no tt_27"
    }
    set text [handsim::read_bench pedestal_check pedestal]
    set decks [dict create \
        [file join $dir base] [deck $corner [file join $dir base] "" $text 1 $seed] \
        [file join $dir tight] [deck $corner [file join $dir tight] "" [tighter $text] 1 $seed]]
    set benches [run_decks $decks]
    set base [dict get $benches [file join $dir base] trimmed]
    set tight [dict get $benches [file join $dir tight] trimmed]
    return [dict create corner [dict get $corner name] seed $seed base $base tight $tight \
        moved [tolerance_moved $base $tight]]
}

handsim::main [info script] {
    if {$argv eq "tolerance"} {
        set result [pedhand::tolerance [file join $handsim::root build hand tolerance]]
        format "%s, seed %d: trimmed %.4f mV at reltol 1e-5, %.4f mV at reltol 1e-6, moved %.4f mV" \
            [dict get $result corner] [dict get $result seed] [dict get $result base] \
            [dict get $result tight] [dict get $result moved]
    } elseif {$argv eq ""} {
        pedhand::summary [pedhand::compare [file join $handsim::root build hand pedestal]]
    } else {
        error "usage: tclsh hand/pedestal_check.tcl ?tolerance?"
    }
}

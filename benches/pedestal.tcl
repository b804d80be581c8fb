# ============================================================================
# pedestal.tcl : trim figures from the levels of the code walk
# ============================================================================

# Usage: tclsh benches/pedestal.tcl ?LEVELS CHOSEN?
# The files default to pedestal_levels.txt and pedestal_chosen.txt in
# $SIGNOFF_DIR, as benches/pedestal.sp writes them. Levels are in mV.

set columns {code differential positive negative}
set top     15

proc fail {message} {
    puts stderr "pedestal.tcl: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] table.tcl]

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if {[llength $argv] == 2} {
    lassign $argv levels_path chosen_path
} elseif {[llength $argv] == 0} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no files given and SIGNOFF_DIR is not set"
    }
    set levels_path [file join $env(SIGNOFF_DIR) pedestal_levels.txt]
    set chosen_path [file join $env(SIGNOFF_DIR) pedestal_chosen.txt]
} else {
    fail "usage: tclsh benches/pedestal.tcl ?LEVELS CHOSEN?"
}

# ----------------------------------------------------------------------------
# Levels of every signed code
# ----------------------------------------------------------------------------

foreach fields [read_table $levels_path $columns] {
    set code [lindex $fields 0]
    if {![string is integer -strict $code] || abs($code) > $top} {
        fail "$levels_path: '$code' is not a code from -$top to $top"
    }
    if {[info exists level($code)]} {
        fail "$levels_path: code $code appears twice"
    }
    foreach name {level positive negative} value [lrange $fields 1 end] {
        set ${name}($code) [expr {double($value)}]
    }
}
for {set code -$top} {$code <= $top} {incr code} {
    if {![info exists level($code)]} {
        fail "$levels_path: no level of code $code"
    }
}

# ----------------------------------------------------------------------------
# Code chosen by the deck
# ----------------------------------------------------------------------------

if {[catch {open $chosen_path r} channel]} {
    fail "cannot read $chosen_path"
}
set text [string trim [read $channel]]
close $channel
if {![string is integer -strict $text] || abs($text) > $top} {
    fail "$chosen_path: '$text' is not a code from -$top to $top"
}
set chosen [expr {int($text)}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Nearest zero, the lowest code of equals, as the deck picks it
set best -$top
for {set code [expr {-$top + 1}]} {$code <= $top} {incr code} {
    if {abs($level($code)) < abs($level($best))} {
        set best $code
    }
}
if {$best != $chosen} {
    fail [format "the deck ran code %d, but code %d lies nearest zero (%.4f mV against %.4f mV)" \
        $chosen $best $level($best) $level($chosen)]
}

# Largest gap between levels next to each other in value
set sorted [lsort -real [lmap code [lsort -integer [array names level]] {set level($code)}]]
set gap 0.0
foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
    set gap [expr {max($gap, $high - $low)}]
}

# Positive codes must raise the differential level, negative codes lower it
set up   [expr {$level($top) - $level(0)}]
set down [expr {$level(0) - $level(-$top)}]

puts [format "untrimmed = %.4f" [expr {abs($level(0))}]]
puts [format "residue_span = %.4f" [expr {$gap / 2.0}]]
puts [format "trim_range = %.4f" [expr {min($up, $down)}]]
puts [format "trim_up = %.4f" $up]
puts [format "trim_down = %.4f" $down]
puts [format "unit = %.4f" [expr {($up + $down) / (2.0 * $top)}]]
puts [format "pedestal_positive = %.4f" $positive(0)]
puts [format "pedestal_negative = %.4f" $negative(0)]
puts [format "code = %d" $best]
puts [format "level_at_code = %.5f" [expr {abs($level($best))}]]

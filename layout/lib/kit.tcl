# ============================================================================
# kit.tcl : load the rule table of one process kit
# ============================================================================

namespace eval kit {
    variable rules
    variable here [file dirname [file normalize [info script]]]
}

proc kit::load {name} {
    variable rules
    variable here
    set table [file join $here rules_$name.tcl]
    if {![file exists $table]} {
        error "kit: no rule table for kit '$name' (expected $table)"
    }
    set kit_rules {}
    source $table
    array unset rules
    array set rules $kit_rules
    return $name
}

proc kit::rule {key} {
    variable rules
    if {![info exists rules($key)]} {
        error "kit: rule '$key' is not in the loaded table"
    }
    return $rules($key)
}

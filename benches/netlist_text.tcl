# ============================================================================
# netlist_text.tcl : file and SPICE line helpers for the command benches
# ============================================================================

# Sourced inside a bench's namespace, so that the procedures land there and
# call that namespace's own fail.

proc read_file {what path} {
    if {![file isfile $path]} {
        fail "$what $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc spice_number {value} {
    return [regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?[a-z]*$} $value]
}

# Lines with their first line numbers, continuations joined
proc logical_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $lines]} {
                fail "line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend lines [list $number $trimmed]
    }
    return $lines
}

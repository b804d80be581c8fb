# ============================================================================
# table.tcl : reader of ngspice wrdata tables for the post scripts
# ============================================================================

# Plain decimal number, as ngspice writes it
proc is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Rows of a table whose header names exactly the given columns; blank lines
# are skipped, and every other line must hold one number a column. Errors go
# to the script's own fail.
proc read_table {path columns} {
    return [read_table_any $path [list $columns]]
}

# The same, for a table whose header is any one of the given column lists
proc read_table_any {path headers} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set header [string tolower [string trim [gets $channel]]]
    set columns [regexp -all -inline {\S+} $header]
    if {$columns ni $headers} {
        close $channel
        fail "$path: header '$header' is not '[join $headers {' or '}]'"
    }
    set width [llength $columns]
    set rows {}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            close $channel
            fail "$path line $number: [llength $fields] fields, $width expected"
        }
        foreach value $fields {
            if {![is_number $value]} {
                close $channel
                fail "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $fields
    }
    close $channel
    return $rows
}

# ============================================================================
# build.tcl : run one cell generator in Magic and write GDS
# ============================================================================

set here [file dirname [file normalize [info script]]]
foreach name {CELL KIT OUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "build: environment variable $name is not set"
        flush stderr
        exit 1
    }
}

if {[catch {
    source [file join $here lib kit.tcl]
    kit::load $env(KIT)
    tech load [file join $env(PDK_ROOT) [kit::rule tech] libs.tech magic [kit::rule tech].tech]
    scalegrid 1 2
    units internal
    snap internal
    drc euclidean on
    foreach file [lsort [glob [file join $here lib *.tcl]]] {
        if {[file tail $file] ne "kit.tcl" && ![string match rules_* [file tail $file]]} {
            source $file
        }
    }
    set cell_dir [file join $here cells]
    if {[info exists env(CELL_DIR)] && $env(CELL_DIR) ne ""} {
        set cell_dir $env(CELL_DIR)
    }
    source [file join $cell_dir $env(CELL).tcl]
    paint::new_cell $env(CELL)
    build_cell
    select top cell
    drc catchup
    drc check
    set errors [drc list count total]
    paint::write_gds $env(CELL) $env(OUT)
    puts "build: $env(CELL) written, Magic DRC errors: $errors"
} message]} {
    puts stderr "build: $env(CELL): $message\n$::errorInfo"
    flush stderr
    exit 1
}
quit -noprompt

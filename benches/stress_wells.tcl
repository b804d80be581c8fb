# ============================================================================
# stress_wells.tcl : well junctions of a layout, read in Magic
# ============================================================================

# Run as: GDS=file CELL=name OUT=folder magic -dnull -noconsole -rcfile
# /dev/null benches/stress_wells.tcl. Writes OUT/flat.spice, Magic's own
# extraction of the flattened cell, and OUT/wells.txt, one line
# "junction ANODE CATHODE KIND" per junction, nets named as in flat.spice
# and 0 for a substrate that no tap ties. A getnode name of an unlabelled
# net differs from the extraction's, so each is matched through a device.

namespace eval wells {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable kinds {pwell dnwell nwell}
}

proc wells::say {message} {
    puts "stress_wells: $message"
    flush stdout
}

# Rectangles of each well type in a saved flat cell, in internal units
proc wells::read_rects {path} {
    variable kinds
    lassign [tech lambda] lambda_a lambda_b
    set factor [expr {double($lambda_b) / $lambda_a}]
    set rects [dict create]
    set section ""
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        switch -- [lindex $words 0] {
            magscale {
                set factor [expr {double([lindex $words 1]) * $lambda_b
                                  / ([lindex $words 2] * $lambda_a)}]
            }
            rect {
                if {$section in $kinds} {
                    dict lappend rects $section [lmap value [lrange $words 1 4] {
                        expr {int(round($value * $factor))}
                    }]
                }
            }
            use {
                close $handle
                error "$path still holds a cell instance after flattening"
            }
        }
    }
    close $handle
    return $rects
}

# Device records of Magic's extraction: position and body net
proc wells::read_devices {path} {
    set devices {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^device \S+ \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ [^"]*"([^"]+)"} $line \
                -> x y body]} {
            lappend devices [list $x $y $body]
        }
    }
    close $handle
    return $devices
}

# Name that getnode gives the paint of one type at a point, or nothing
proc wells::node_at {x y type} {
    select clear
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select area $type
    if {[catch {getnode} name] || [llength [what -list]] == 0 || [lindex [what -list] 0] eq ""} {
        return ""
    }
    return $name
}

proc wells::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 <= $x1 || $y2 <= $y1} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

proc wells::run {} {
    global env
    foreach name {GDS CELL OUT PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "environment variable $name is not set"
        }
    }
    set out $env(OUT)
    file mkdir $out
    source [file join $wells::root layout lib kit.tcl]
    kit::load [expr {[info exists env(KIT)] && $env(KIT) ne "" ? $env(KIT) : "sky130"}]
    set tech [kit::rule tech]
    cd $out
    crashbackups stop
    drc off
    tech load [file join $env(PDK_ROOT) $tech libs.tech magic $tech.tech]
    gds read $env(GDS)
    if {[cellname list exists $env(CELL)] eq "0"} {
        error "cell $env(CELL) is not in $env(GDS)"
    }
    load $env(CELL) -silent
    select top cell
    flatten flat
    load flat -silent
    units internal
    snap internal
    file delete flat.mag flat.ext flat.spice
    save flat

    # Extraction as the sign-off's, so that its devices come in the same order
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o flat.spice
    if {![file isfile flat.spice] || ![file isfile flat.ext]} {
        error "Magic's extraction left no netlist"
    }

    # Names of getnode against those of the extraction, from the well under
    # each device and its body net; a labelled net keeps its label in both
    set names [dict create]
    foreach device [read_devices flat.ext] {
        lassign $device x y body
        foreach kind {pwell nwell} {
            set found [node_at $x $y $kind]
            if {$found ne ""} {
                dict set names $found $body
            }
        }
    }
    set extracted [list apply {{names found where} {
        if {[dict exists $names $found]} {
            return [dict get $names $found]
        }
        if {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $found] && ![regexp {^[a-z]_n?\d+_n?\d+$} $found]} {
            return $found
        }
        error "well net $found $where has no label and holds no device"
    }} $names]

    set rects [read_rects flat.mag]
    foreach kind {pwell dnwell nwell} {
        set $kind [expr {[dict exists $rects $kind] ? [dict get $rects $kind] : {}}]
    }

    # Substrate: a p-well tile clear of every deep n-well, on the net of its
    # taps, or ground through the sign-off's tie where no tap reaches it
    set substrate 0
    foreach rect $pwell {
        set inside 0
        foreach deep $dnwell {
            if {[llength [overlap $rect $deep]]} { set inside 1 }
        }
        if {$inside} { continue }
        lassign $rect x y
        if {![catch {{*}$extracted [node_at $x $y pwell] ""} found]} {
            set substrate $found
            break
        }
    }

    set junctions {}
    foreach rect $pwell {
        foreach deep $dnwell {
            set common [overlap $rect $deep]
            if {![llength $common]} { continue }
            lassign $common x y
            set anode   [{*}$extracted [node_at $x $y pwell] "of the p-well at $x $y"]
            set cathode [{*}$extracted [node_at $x $y dnwell] "of the deep n-well at $x $y"]
            lappend junctions [list $anode $cathode "p-well to deep n-well"]
        }
    }
    foreach kind {dnwell nwell} words {"deep n-well to substrate" "n-well to substrate"} {
        foreach rect [set $kind] {
            lassign $rect x y
            set cathode [{*}$extracted [node_at $x $y $kind] "of the $kind at $x $y"]
            lappend junctions [list $substrate $cathode $words]
        }
    }

    set handle [open wells.txt w]
    foreach junction [lsort -unique $junctions] {
        puts $handle "junction [join $junction " "]"
    }
    close $handle
    say "[llength [lsort -unique $junctions]] junctions, substrate $substrate"
}

if {[catch {wells::run} message]} {
    wells::say "error: $message"
    quit -noprompt
}
wells::say done
quit -noprompt

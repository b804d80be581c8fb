# ============================================================================
# build.tcl : failed builds and the files they leave
# ============================================================================

set build_cases [file join $root tests cases]
set build_out   [file join $test::scratch gds]

# Stale products of an earlier build beside a cell, and nothing else of it
proc build_plant {cell} {
    file mkdir $::build_out
    foreach path [glob -nocomplain -directory $::build_out $cell.*] {
        file delete -force $path
    }
    foreach kind {gds rings map} {
        set handle [open [file join $::build_out $cell.$kind] w]
        puts $handle stale
        close $handle
    }
}

# Nothing of the cell may be left: no product and no staging folder
proc build_nothing_left {cell} {
    set left [glob -nocomplain -tails -directory $::build_out $cell.*]
    if {[llength $left]} {
        error "the failed build left [join [lsort $left] {, }]"
    }
}

# Build of a case that raises the build output when it fails
proc build_run {cell} {
    lassign [magic_build $cell $::build_cases] code output
    if {$code != 0} {
        error $output
    }
    return $output
}

# A case must fail with a message matching pattern and leave nothing
proc build_refused {cell pattern} {
    build_plant $cell
    must_fail [list build_run $cell] $pattern
    build_nothing_left $cell
}

# ----------------------------------------------------------------------------
# Technology
# ----------------------------------------------------------------------------

# Magic only warns when the technology file is missing
case build_kit_missing {
    file mkdir [file join $test::scratch no_pdk]
    build_plant build_ring
    without_kit {build_run build_ring} [join {
        {build: build_ring: technology sky130A could not be loaded from }
        {\S*/no_pdk/sky130A/libs\.tech/magic/sky130A\.tech \(Magic has 'minimum'\)}
    } ""]
    build_nothing_left build_ring
}

# A technology file of another name in the kit's place
case build_kit_wrong {
    set kit_root [file join $test::scratch wrong_pdk]
    set folder [file join $kit_root sky130A libs.tech magic]
    file mkdir $folder
    set handle [open [file join $folder sky130A.tech] w]
    puts $handle "tech\n    format 28\n    nokit\nend"
    foreach section {planes types contact styles compose connect cifoutput
                     cifinput drc extract} {
        puts $handle "\n$section"
        if {$section eq "styles"} {
            puts $handle "    styletype mos"
        }
        puts $handle "end"
    }
    close $handle

    build_plant build_ring
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) $kit_root
    set code [catch {build_run build_ring} message]
    unset env(PDK_ROOT)
    array set env $saved
    if {$code == 0} {
        error "the build accepted the technology nokit"
    }
    if {![regexp {technology sky130A could not be loaded from \S*/wrong_pdk/\S+ \(Magic has 'nokit'\)} \
            $message]} {
        error "message does not name the technology: $message"
    }
    build_nothing_left build_ring
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

foreach {cell pattern} {
    build_empty       {build: build_empty: the cell is empty, build_cell painted nothing}
    build_label_only  {build: build_label_only: the cell is empty}
    build_ring_error  {build: build_ring_error: stopped after the ring}
    build_side_file   {build: build_side_file: the generator wrote build_side_file\.notes, which is not a known product}
    build_magic_error {build: build_magic_error: Magic reported an error while building the cell: Unrecognized layer: nolayer}
    build_gds_folder  {build: build_gds_folder: Magic reported an error while writing GDS: Cannot open \S+/build_gds_folder\.gds}
    build_stream_lost {build: build_stream_lost: gds write left no complete GDS stream}
} {
    case $cell [list build_refused $cell $pattern]
}

# A clean build leaves the GDS and its ring list, and drops a stale map
case build_products {
    build_plant build_ring
    set output [build_run build_ring]
    if {![regexp {build: build_ring written, Magic DRC errors: 0\M} $output]} {
        error "no clean build line: [lindex [split $output \n] end]"
    }
    expect_equal [lsort [glob -nocomplain -tails -directory $build_out build_ring.*]] \
        {build_ring.gds build_ring.rings}
    set handle [open [file join $build_out build_ring.rings]]
    set text [read $handle]
    close $handle
    if {![regexp {\nring PTAP ptap } $text]} {
        error "the ring list is the stale one: $text"
    }
}

# A mirrored placement flips the generator about its own x = 0 before the
# shift, nested placements compose, and the ring list holds the boxes
# where they were drawn
case build_mirrored_rings {
    build_plant build_mirror
    set output [build_run build_mirror]
    if {![regexp {build: build_mirror written, Magic DRC errors: 0\M} $output]} {
        error "no clean build line: [lindex [split $output \n] end]"
    }
    set handle [open [file join $build_out build_mirror.rings]]
    set rings [lmap line [split [read $handle] \n] {
        if {![string match ring* $line]} continue
        lrange $line 1 end
    }]
    close $handle
    expect_equal $rings [list \
        {SHIFTED ptap 5.0000 1.0000 7.0000 3.0000 4.7500 0.7500 7.2500 3.2500} \
        {MIRRORED ptap -7.0000 1.0000 -5.0000 3.0000 -7.2500 0.7500 -4.7500 3.2500} \
        {INSIDE ptap 10.0000 6.0000 12.0000 8.0000 9.7500 5.7500 12.2500 8.2500} \
        {TWICE ptap -3.0000 12.0000 -1.0000 14.0000 -3.2500 11.7500 -0.7500 14.2500}]
}

# ----------------------------------------------------------------------------
# Makefile
# ----------------------------------------------------------------------------

# Makefile, generators and sign-off configurations copied into a scratch
# tree, so that make never writes the real build folder
proc build_tree {} {
    set tree [file join $test::scratch make]
    file delete -force $tree
    file mkdir [file join $tree signoff]
    file copy [file join $::root Makefile] [file join $::root layout] $tree
    foreach path [glob [file join $::root signoff *.toml]] {
        file copy $path [file join $tree signoff]
    }
    return $tree
}

# Make in the scratch tree, clear of the flags of a make that runs the tests
proc build_make {tree args} {
    set code [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make --no-print-directory -C $tree {*}$args 2>@1} output]
    return [list $code $output]
}

# A build without the kit leaves no target, not even an old one
case make_kit_missing {
    set tree [build_tree]
    set gds_dir [file join $tree build gds]
    lassign [build_make $tree build/gds/ring_test.gds] code output
    if {$code != 0} {
        error "the build with the kit failed: $output"
    }
    set source [file join $tree layout cells ring_test.tcl]
    file mtime [file join $gds_dir ring_test.gds] [expr {[file mtime $source] - 60}]

    set no_pdk [file join $test::scratch no_pdk]
    file mkdir $no_pdk
    lassign [build_make $tree -k gds PDK_ROOT=$no_pdk] code output
    if {$code == 0} {
        error "make passed without the kit"
    }
    if {![regexp {build: ring_test: technology sky130A could not be loaded} $output]} {
        error "make did not say that the technology is missing: $output"
    }
    if {[regexp {written, Magic DRC errors} $output]} {
        error "make reported a cell as written without the kit"
    }
    set left [glob -nocomplain -tails -directory $gds_dir *]
    if {[llength $left]} {
        error "the failed make left [join [lsort $left] {, }]"
    }
}

case make_runs_unknown {
    set tree [build_tree]
    foreach target {gds signoff} {
        lassign [build_make $tree -n $target RUNS=nosuch] code output
        if {$code == 0} {
            error "make $target accepted RUNS=nosuch"
        }
        if {![regexp {unknown sign-off run nosuch in RUNS, no signoff/nosuch\.toml} $output]} {
            error "make $target did not name the run: $output"
        }
    }
    lassign [build_make $tree -n gds "RUNS=primitives nosuch"] code output
    if {$code == 0 || ![regexp {unknown sign-off run nosuch in RUNS} $output]} {
        error "make accepted a list holding nosuch: $output"
    }
}

case make_runs_known {
    lassign [build_make [build_tree] -n gds RUNS=primitives] code output
    if {$code != 0} {
        error "make refused the run primitives: $output"
    }
}

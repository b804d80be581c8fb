# ============================================================================
# run.tcl : run the own tests and count the results
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

namespace eval test {
    variable passed  0
    variable failed  0
    variable missed  0
    variable names   {}
    variable misses  [dict create]
    variable scratch [file join $::root build tests]
}

# ----------------------------------------------------------------------------
# Misses list
# ----------------------------------------------------------------------------

proc test::read_misses {path} {
    variable misses
    if {![file exists $path]} {
        error "run: misses list $path not found"
    }
    set handle [open $path]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $handle
            error "run: $path line $number has a name but no reason"
        }
        dict set misses $name $reason
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Case helpers
# ----------------------------------------------------------------------------

proc case {name script} {
    if {$name in $test::names} {
        error "run: case $name is defined twice"
    }
    lappend test::names $name
    set code [catch {uplevel #0 $script} message]
    set listed [dict exists $test::misses $name]
    if {$code == 0 || $code == 2} {
        incr test::passed
        if {$listed} {
            puts "pass  $name (listed as a miss, now passes)"
        } else {
            puts "pass  $name"
        }
    } elseif {$listed} {
        incr test::missed
        puts "miss  $name: $message"
        puts "      listed: [dict get $test::misses $name]"
    } else {
        incr test::failed
        puts "FAIL  $name: $message"
    }
}

# Script must raise an error whose message matches pattern
proc must_fail {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected a failure matching '$pattern', got none"
    }
    if {![regexp -- $pattern $message]} {
        error "failed with '[string range $message 0 300]', expected '$pattern'"
    }
    return $message
}

proc expect_equal {actual expected} {
    if {$actual ne $expected} {
        error "got '$actual', expected '$expected'"
    }
}

# Script run with PDK_ROOT at an empty folder must fail matching pattern
proc without_kit {script pattern} {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $test::scratch no_pdk]
    set code [catch {uplevel 1 $script} message]
    unset ::env(PDK_ROOT)
    array set ::env $saved
    if {$code == 0 || ![regexp -- $pattern $message]} {
        error "a missing kit file was not reported: $message"
    }
}

# Committed bench with one string replaced, which must be there
proc bench_changed {bench from to} {
    set handle [open [file join $::root benches $bench.sp]]
    set text [read $handle]
    close $handle
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the bench has no '$from' to change"
    }
    return $changed
}

# Cases of a check with a 25 % agreement limit, run as command hand bench:
# just inside in both senses, and just past it above and below
proc agree_limits {name command bench} {
    case ${name}_agree_inside [list apply {{command bench} {
        {*}$command [expr {1.249 * $bench}] $bench
        {*}$command [expr {0.751 * $bench}] $bench
    }} $command $bench]
    case ${name}_agree_past_high [list must_fail \
        [list {*}$command [expr {1.252 * $bench}] $bench] {differ by \+25\.2 %}]
    case ${name}_agree_past_low [list must_fail \
        [list {*}$command [expr {0.748 * $bench}] $bench] {differ by -25\.2 %}]
}

# Magic build of one generator; returns exit status and output
proc magic_build {cell {cell_dir ""} {kit sky130}} {
    set out [file join $test::scratch gds]
    file mkdir $out
    set env_list [list CELL=$cell KIT=$kit OUT=$out]
    if {$cell_dir ne ""} {
        lappend env_list CELL_DIR=[file normalize $cell_dir]
    }
    set code [catch {exec env {*}$env_list magic -dnull -noconsole -rcfile /dev/null \
        [file join $::root layout build.tcl] 2>@1} output]
    return [list $code $output]
}

# Generator case under tests/cases that must stop naming its parameter
proc build_fails {cell pattern} {
    lassign [magic_build $cell [file join $::root tests cases]] code output
    if {$code == 0} {
        error "the generator accepted the bad parameter"
    }
    if {![regexp -- $pattern $output]} {
        error "message does not name the parameter: [lindex [split $output \n] end]"
    }
}

# Generator case under tests/cases that must build with no Magic DRC error
proc build_clean {cell} {
    lassign [magic_build $cell [file join $::root tests cases]] code output
    if {$code != 0} {
        error "build failed: $output"
    }
    if {![regexp {Magic DRC errors: 0\M} $output]} {
        error "Magic DRC is not clean: [lindex [split $output \n] end]"
    }
}

# ----------------------------------------------------------------------------
# Suites
# ----------------------------------------------------------------------------

set chosen $argv
test::read_misses [file join $root tests misses]
foreach suite [lsort [glob [file join $root tests suites *.tcl]]] {
    set name [file rootname [file tail $suite]]
    if {[llength $chosen] && $name ni $chosen} {
        continue
    }
    puts "== $name"
    if {[catch {source $suite} message]} {
        incr test::failed
        puts "FAIL  suite $name did not run: $message"
    }
}

# Every listed miss must name a case that ran
if {![llength $chosen]} {
    foreach name [dict keys $test::misses] {
        if {$name ni $test::names} {
            incr test::failed
            puts "FAIL  misses list names $name, which is no case"
        }
    }
}

if {$test::missed} {
    puts "$test::missed listed misses"
}
puts "$test::passed passed, $test::failed failed"
exit [expr {$test::failed > 0}]

# ----------------------------------------------------------------------------
# run.tcl  Runs every tests/test_*.tcl
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5

namespace import ::tcltest::*

set tests   [file dirname [file normalize [info script]]]
set project [file dirname $tests]
set cases   [file join $tests cases]
set unloaded 0

if {[catch {source [file join $project scripts lib measure.tcl]} message]} {
    puts "LOAD ERROR measure.tcl: $message"
    incr unloaded
}

# Expected result {value tolerance}, absolute difference
proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# Lists compared element by element, each {value tolerance}
proc near_list {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        if {![near $pair $value]} {
            return 0
        }
    }
    return 1
}
customMatch near_list near_list

# Files in build/ and build/extracted/ with their times, to see that a
# refused make target built nothing
proc build_state {} {
    set paths {}
    foreach folder [list [file join $::project build] [file join $::project build extracted]] {
        foreach path [lsort [glob -nocomplain -directory $folder *]] {
            lappend paths [list $path [file mtime $path]]
        }
    }
    return $paths
}

set files [lsort [glob -nocomplain -directory $tests test_*.tcl]]

# Test files share one interpreter and one set of counts.
foreach path $files {
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "LOAD ERROR [file tail $path]: $message"
        incr unloaded
    }
}
if {[llength $files] == 0} {
    puts "LOAD ERROR no test files in $tests"
    incr unloaded
}

set passed [expr {$::tcltest::numTests(Passed)}]
set failed [expr {$::tcltest::numTests(Failed) + $unloaded}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $unloaded > 0}]

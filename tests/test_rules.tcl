# ----------------------------------------------------------------------------
# test_rules.tcl  Tests of scripts/layout_rules.py
# ----------------------------------------------------------------------------

set rules_script [file join $project scripts layout_rules.py]
set rules_cases  [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                      fennel_rules_[pid]]
set rules_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]

# Cases are drawn at test time; no GDS is kept in the tree.
testConstraint klayout [expr {$rules_python ne "" && ![catch {
    exec $rules_python [file join $tests rule_cases.py] $rules_cases
}]}]

# Exit status, violation total and LU.b worst distance of one case
proc rules {name} {
    set path [file join $::rules_cases $name.gds]
    set status [catch {exec $::rules_python $::rules_script $path} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    set total ""
    set worst ""
    regexp {violations = (\d+)} $output -> total
    regexp {worst ([0-9.]+|inf) um} $output -> worst
    return [list $code $total $worst]
}

test rules-no-python {the checks need PYTHON_EXE with klayout} -body {
    testConstraint klayout
} -result 1

# LU.b
test rules-lub-near {N+ 12 um from a tie passes} -constraints klayout -body {
    rules lub_near
} -match near_list -result {{0 0} {0 0} {12.0 0.05}}

test rules-lub-far {N+ 25 um from a tie fails} -constraints klayout -body {
    rules lub_far
} -match near_list -result {{1 0} {1 0} {25.0 0.05}}

test rules-lub-part {an area that reaches past 20 um fails, though it starts near} -constraints klayout -body {
    rules lub_part
} -match near_list -result {{1 0} {1 0} {30.0 0.05}}

test rules-lub-open {a p+ area without contact is no tie} -constraints klayout -body {
    lrange [rules lub_open] 0 1
} -result {1 1}

test rules-lub-well {N+ inside NWell is exempt} -constraints klayout -body {
    lrange [rules lub_well] 0 1
} -result {0 0}

test rules-lub-far-first {worst of two areas, far one drawn first} -constraints klayout -body {
    rules lub_order_far_first
} -match near_list -result {{0 0} {0 0} {14.0 0.05}}

test rules-lub-near-first {worst of two areas, near one drawn first} -constraints klayout -body {
    rules lub_order_near_first
} -match near_list -result {{0 0} {0 0} {14.0 0.05}}

# Wide-line space
test rules-m1-clear {Metal1 0.5 um wide at 0.25 um passes} -constraints klayout -body {
    lrange [rules m1_wide_clear] 0 1
} -result {0 0}

test rules-m1-close {Metal1 0.5 um wide at 0.20 um fails} -constraints klayout -body {
    lrange [rules m1_wide_close] 0 1
} -result {1 1}

test rules-m1-narrow {Metal1 0.3 um wide at 0.20 um is not a wide line} -constraints klayout -body {
    lrange [rules m1_narrow] 0 1
} -result {0 0}

test rules-m1-short {a run of 0.8 um is not checked} -constraints klayout -body {
    lrange [rules m1_short_run] 0 1
} -result {0 0}

test rules-m3-clear {Metal3 0.5 um wide at 0.25 um passes} -constraints klayout -body {
    lrange [rules m3_wide_clear] 0 1
} -result {0 0}

test rules-m3-close {Metal3 0.5 um wide at 0.23 um fails} -constraints klayout -body {
    lrange [rules m3_wide_close] 0 1
} -result {1 1}

test rules-m2-huge-clear {Metal2 12 um wide and long at 0.6 um passes} -constraints klayout -body {
    lrange [rules m2_huge_clear] 0 1
} -result {0 0}

test rules-m2-huge-close {Metal2 12 um wide and long at 0.5 um fails} -constraints klayout -body {
    lrange [rules m2_huge_close] 0 1
} -result {1 1}

test rules-tm2-clear {TopMetal2 6 um wide, 60 um run at 5 um passes} -constraints klayout -body {
    lrange [rules tm2_wide_clear] 0 1
} -result {0 0}

test rules-tm2-close {TopMetal2 6 um wide, 60 um run at 4.5 um fails} -constraints klayout -body {
    lrange [rules tm2_wide_close] 0 1
} -result {1 1}

# Bad input
test rules-missing {a missing file fails} -constraints klayout -body {
    lrange [rules no_such_case] 0 1
} -result {2 {}}

test rules-garbled {a file that is no layout fails} -constraints klayout -body {
    lrange [rules garbled] 0 1
} -result {2 {}}

file delete -force $rules_cases

# ----------------------------------------------------------------------------
# test_mc.tcl  Tests of make mc's arguments and spread
# ----------------------------------------------------------------------------

source [file join $project scripts mc.tcl]

# Spread of a known set: mean 2, sample sigma 1
test mc-spread {mean, sigma, minimum and maximum of 1 2 3} -body {
    mc::spread {3 1 2}
} -match near_list -result {{2 1e-12} {1 1e-12} {1 0} {3 0}}

test mc-spread-order {the extremes do not depend on the order} -body {
    list [lrange [mc::spread {1.21 1.19 1.2}] 2 3] [lrange [mc::spread {1.19 1.21 1.2}] 2 3]
} -result {{1.19 1.21} {1.19 1.21}}

# Refused arguments
test mc-bad-corner {an unknown corner is refused} -body {
    mc::check sf 3.3 7 sch 40 8
} -returnCodes error -result {unknown corner 'sf' (tt, ss or ff)}

test mc-bad-vdd {a supply outside 2.5 to 3.6 V is refused} -body {
    mc::check ss 2.4 7 sch 40 8
} -returnCodes error -result {VDD '2.4' is not a supply from 2.5 to 3.6 V}

test mc-bad-seed {a seed that is not a whole number is refused} -body {
    mc::check ss 2.5 7.5 sch 40 8
} -returnCodes error -result {SEED '7.5' is not a whole number of at least 1}

test mc-bad-view {an unknown view is refused} -body {
    mc::check tt 3.3 7 layout 40 8
} -returnCodes error -result {unknown view 'layout' (sch or ext)}

test mc-make-refuses {make mc with a bad corner fails and writes nothing} -body {
    set before [glob -nocomplain -directory [file join $project build mc] *]
    set status [catch {exec make -s -C $project mc CORNER=tx 2>@1} output]
    list $status [string match "*unknown corner 'tx'*" $output] \
        [expr {[glob -nocomplain -directory [file join $project build mc] *] eq $before}]
} -result {1 1 1}

test mc-make-refuses-ext {make mc VIEW=ext with a bad seed fails before drawing or extracting} -body {
    set before [build_state]
    set status [catch {exec make -s -C $project mc SEED=0 VIEW=ext 2>@1} output]
    list $status [string match "*SEED '0'*" $output] [string match "*drawing*" $output] [expr {[build_state] eq $before}]
} -result {1 1 0 1}

# ----------------------------------------------------------------------------
# test_flow_figures.tcl  Tests of the flow script's report readers
# ----------------------------------------------------------------------------

source [file join $project flow run_flow.tcl]

# ----------------------------------------------------------------------------
# Corner slacks
# ----------------------------------------------------------------------------
test flow-slacks-read {every check at every corner, in ns} -body {
    set slacks [flow::corner_slacks [file join $cases corner_slack.txt] {slow fast}]
    list [dict get $slacks {setup slow}] [dict get $slacks {hold fast}]
} -result {59.5269 0.1865}

test flow-slacks-short {a corner without its hold slack fails} -body {
    flow::corner_slacks [file join $cases corner_slack_short.txt] {slow fast}
} -returnCodes error -match glob -result {*no hold slack for corner fast}

test flow-slacks-garbled {a slack that is not a number fails} -body {
    flow::corner_slacks [file join $cases corner_slack_garbled.txt] {slow fast}
} -returnCodes error -match glob -result {*hold slack of corner slow*}

test flow-slacks-unconstrained {an unconstrained slack fails} -body {
    flow::corner_slacks [file join $cases corner_slack_unconstrained.txt] {slow fast}
} -returnCodes error -match glob -result {*setup slack of corner slow*}

test flow-slacks-missing {a missing report fails} -body {
    flow::corner_slacks [file join $cases no_such_report.txt] {slow fast}
} -returnCodes error -match glob -result {no report *}

# ----------------------------------------------------------------------------
# Worst over the corners, both orders
# ----------------------------------------------------------------------------
test flow-worst-slow {slow corner worst} -body {
    flow::worst {{setup slow} 0.25 {setup fast} 1.5} setup {slow fast}
} -result 0.25

test flow-worst-fast {fast corner worst} -body {
    flow::worst {{hold slow} 0.4536 {hold fast} 0.1865} hold {slow fast}
} -result 0.1865

test flow-worst-negative {a negative slack keeps its sign} -body {
    flow::worst {{hold slow} 0.2 {hold fast} -0.05} hold {slow fast}
} -result -0.05

# ----------------------------------------------------------------------------
# Route metrics
# ----------------------------------------------------------------------------
test flow-metric-read {count from the route log} -body {
    list [flow::metric [file join $cases route_metrics.json] detailedroute__route__drc_errors] \
        [flow::metric [file join $cases route_metrics.json] detailedroute__antenna__violating__nets]
} -result {3 1}

test flow-metric-absent {a log without the count fails} -body {
    flow::metric [file join $cases route_metrics_short.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*has no detailedroute__route__drc_errors}

test flow-metric-garbled {a log that is not JSON fails} -body {
    flow::metric [file join $cases garbled.txt] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*is not JSON}

# ----------------------------------------------------------------------------
# Figures from a whole run folder
# ----------------------------------------------------------------------------
proc flow_test_folder {slack route} {
    global cases
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        flow_figures_[pid]]
    file delete -force $work
    set logs    [file join $work logs ihp-sg13g2 fennel_trimreg base]
    set reports [file join $work reports ihp-sg13g2 fennel_trimreg base]
    file mkdir $logs $reports
    file copy [file join $cases $slack] [file join $reports 6_corner_slack.txt]
    if {$route ne ""} {
        file copy [file join $cases $route] [file join $logs 5_2_route.json]
    }
    return $work
}

test flow-figures-run {violations add DRC and antennas, worst over corners} -setup {
    set work [flow_test_folder corner_slack.txt route_metrics.json]
} -body {
    flow::figures $work
} -cleanup {
    file delete -force $work
} -result {{drc_errors = 3} {antenna_nets = 1} {violations = 4} {setup_slack_ns_slow = 59.5269} {setup_slack_ns_fast = 59.8187} {setup_slack_ns = 59.5269} {hold_slack_ns_slow = 0.4536} {hold_slack_ns_fast = 0.1865} {hold_slack_ns = 0.1865}}

test flow-figures-no-route {a run without its route log fails} -setup {
    set work [flow_test_folder corner_slack.txt ""]
} -body {
    flow::figures $work
} -cleanup {
    file delete -force $work
} -returnCodes error -match glob -result {no report *5_2_route.json}

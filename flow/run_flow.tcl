# ----------------------------------------------------------------------------
# run_flow.tcl  Stock OpenROAD flow on fennel_trimreg, with its figures
# ----------------------------------------------------------------------------
# The flow's own output goes to build/flow/flow.log, because signoff takes
# every "name = number" line on stdout for a figure.

package require Tcl 8.6
package require json

namespace eval flow {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable corners {slow fast}
}

source [file join $flow::root scripts lib measure.tcl]

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

# Integer metric of one of the flow's JSON logs
proc flow::metric {path key} {
    set text [read_text $path]
    if {![regexp {^\s*\{.*\}\s*$} $text]
            || [catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "$path is not JSON"
    }
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "$key in $path is '$value', not a count"
    }
    return $value
}

# Slack of each corner from corner_slack.tcl's report, as a dict of
# {check corner} to ns. Every check must be there for every corner.
# OpenSTA reports about 1e30 where no path is constrained, which is refused.
proc flow::corner_slacks {path corners} {
    set slacks {}
    foreach {line check corner value} [regexp -all -line -inline \
            {^\s*(setup|hold)_slack_ns_(\w+)\s*=\s*(\S+)\s*$} [read_text $path]] {
        if {![measure::finite $value] || abs($value) >= 1e20} {
            error "$check slack of corner $corner in $path is '$value'"
        }
        dict set slacks [list $check $corner] $value
    }
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $slacks [list $check $corner]]} {
                error "$path has no $check slack for corner $corner"
            }
        }
    }
    return $slacks
}

# Smallest slack of one check over the corners
proc flow::worst {slacks check corners} {
    set values {}
    foreach corner $corners {
        lappend values [dict get $slacks [list $check $corner]]
    }
    lindex [measure::worst $values min] 0
}

# Figure lines from the reports of one flow run
proc flow::figures {work} {
    variable corners
    set logs    [file join $work logs ihp-sg13g2 fennel_trimreg base]
    set reports [file join $work reports ihp-sg13g2 fennel_trimreg base]

    set route [file join $logs 5_2_route.json]
    set drc      [metric $route detailedroute__route__drc_errors]
    set antennas [metric $route detailedroute__antenna__violating__nets]
    set slacks   [corner_slacks [file join $reports 6_corner_slack.txt] $corners]

    set lines {}
    lappend lines "drc_errors = $drc"
    lappend lines "antenna_nets = $antennas"
    lappend lines "violations = [expr {$drc + $antennas}]"
    foreach check {setup hold} {
        foreach corner $corners {
            lappend lines [format "%s_slack_ns_%s = %.4f" $check $corner \
                [dict get $slacks [list $check $corner]]]
        }
        lappend lines [format "%s_slack_ns = %.4f" $check [worst $slacks $check $corners]]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

proc flow::run {} {
    variable here
    variable root
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the OpenROAD flow"
    }

    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set cores [exec nproc]

    # Yosys's abc hangs with a long TMPDIR when TERM is unset, as under CI.
    set ::env(TMPDIR) /tmp

    set start [clock milliseconds]
    set previous [pwd]
    cd $work
    try {
        set status [catch {exec make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $here config.mk] NUM_CORES=$cores \
            > $log 2>@1}]
    } finally {
        cd $previous
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status != 0} {
        error "the flow failed after [format %.0f $seconds] s (see $log)"
    }

    foreach line [figures $work] {
        puts $line
    }
    puts [format "wall_s = %.0f" $seconds]
    puts [format "cores = %d" $cores]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::run} message]} {
        puts stderr "run_flow error: $message"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# mc.tcl  Fixed-seed mismatch set, trimmed and swept (make mc)
# ----------------------------------------------------------------------------
# usage: tclsh scripts/mc.tcl [check] CORNER VDD SEED [VIEW] [COUNT] [WORKERS]
#
# Sample i draws its mismatch from seed SEED+i at the corner's process and
# passives, reads VREF at code 16 and 25 C, trims with the procedure of
# make trim, and sweeps -40 to 125 C at the trimmed code.

source [file join [file dirname [file normalize [info script]]] lib sample.tcl]

namespace eval mc {
    variable root $sample::root
}

proc mc::check {corner vdd seed view count workers} {
    if {$corner ni {tt ss ff}} {
        error "unknown corner '$corner' (tt, ss or ff)"
    }
    if {![measure::finite $vdd] || $vdd < 2.5 || $vdd > 3.6} {
        error "VDD '$vdd' is not a supply from 2.5 to 3.6 V"
    }
    foreach {name value low} [list SEED $seed 1 COUNT $count 2 WORKERS $workers 1] {
        if {![string is integer -strict $value] || $value < $low} {
            error "$name '$value' is not a whole number of at least $low"
        }
    }
    if {$view ni {sch ext}} {
        error "unknown view '$view' (sch or ext)"
    }
}

# Mean, sigma, minimum and maximum of a list.
proc mc::spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc mc::run {corner vdd seed view count workers} {
    variable root
    set base [file join $root build mc ${corner}_${vdd}_${seed}_$view]
    if {$view eq "ext"} {
        deck::extracted $root
    }
    file delete -force $base
    set cells [sample::cells $view $base]
    set worker [file join $root scripts lib sample.tcl]
    set jobs {}
    for {set i 0} {$i < $count} {incr i} {
        set sample [expr {$seed + $i}]
        set folder [sample::folder [file join $base seed_$sample]]
        set head "[sample::header $corner $vdd $sample]\n$cells"
        bench::write_file [file join $folder job.tcl] [dict create kind trim_sweep head $head vdd $vdd]
        lappend jobs [list seed_$sample [list [info nameofexecutable] $worker $folder]]
    }

    puts "fennel_ref mc: $corner, VDD $vdd V, view $view, seeds $seed to [expr {$seed + $count - 1}], $workers at a time"
    set started [clock seconds]
    set outcomes [sample::pool $jobs $workers]

    # One line a sample
    set lines [list "" [format "%6s  %9s  %4s  %9s  %8s  %8s  %s" seed "V16 (V)" code "VREF (V)" "err (%)" "box TC" note]]
    set v16s {}; set vtrims {}; set errors {}; set boxes {}
    set outside 0; set failed 0; set dead 0
    for {set i 0} {$i < $count} {incr i} {
        set sample [expr {$seed + $i}]
        lassign [dict get $outcomes seed_$sample] status output
        set path [file join $base seed_$sample result.tcl]
        if {$status != 0 || ![file isfile $path]} {
            incr failed
            lappend lines [format "%6d  %s" $sample "FAIL [string trim [lindex [split [string trim $output] \n] end]]"]
            continue
        }
        set result [bench::read_file $path]
        if {[dict get $result v16] < 1.0} {
            incr dead
            lappend lines [format "%6d  %9.5f  %4s  %9s  %8s  %8s  %s" $sample [dict get $result v16] - - - - "no start-up"]
            continue
        }
        lappend v16s [dict get $result v16]
        if {[dict get $result refused]} {
            incr outside
            lappend lines [format "%6d  %9.5f  %4s  %9s  %8s  %8s  %s" $sample [dict get $result v16] - - - - "outside the trim range"]
            continue
        }
        set error [expr {([dict get $result vtrim] / $trim::target - 1) * 100}]
        lappend vtrims [dict get $result vtrim]
        lappend errors $error
        lappend boxes [dict get $result box_ppm]
        lappend lines [format "%6d  %9.5f  %4d  %9.5f  %8.3f  %8.2f" $sample [dict get $result v16] \
            [dict get $result code] [dict get $result vtrim] $error [dict get $result box_ppm]]
    }

    # Spread before and after trim
    lappend lines "" [format "%-26s  %9s  %9s  %9s  %9s" "" mean sigma minimum maximum]
    if {[llength $v16s] > 1} {
        lassign [spread $v16s] mean sigma low high
        lappend lines [format "%-26s  %9.5f  %9.5f  %9.5f  %9.5f" "VREF at code 16 (V)" $mean $sigma $low $high]
        lappend lines [format "%-26s  %9.3f  %9.3f  %9.3f  %9.3f" "  from the target (%)" \
            [expr {($mean / $trim::target - 1) * 100}] [expr {$sigma / $trim::target * 100}] \
            [expr {($low / $trim::target - 1) * 100}] [expr {($high / $trim::target - 1) * 100}]]
    }
    if {[llength $vtrims] > 1} {
        lassign [spread $vtrims] mean sigma low high
        lappend lines [format "%-26s  %9.5f  %9.5f  %9.5f  %9.5f" "VREF after trim (V)" $mean $sigma $low $high]
        lassign [spread $errors] mean sigma low high
        lappend lines [format "%-26s  %9.3f  %9.3f  %9.3f  %9.3f" "  error after trim (%)" $mean $sigma $low $high]
        lassign [spread $boxes] mean sigma low high
        lappend lines [format "%-26s  %9.2f  %9.2f  %9.2f  %9.2f" "box TC after trim (ppm/C)" $mean $sigma $low $high]
    }
    lappend lines "" \
        "trim target          = [format %.6f $trim::target] V" \
        "samples              = $count" \
        "outside_trim_range   = $outside" \
        "no_start_up          = $dead" \
        "failed_runs          = $failed" \
        "worst_error_pct      = [expr {[llength $errors] ? [format %.3f [tcl::mathfunc::max {*}[lmap e $errors {expr {abs($e)}}]]] : "-"}]" \
        "worst_box_tc_ppm     = [expr {[llength $boxes] ? [format %.2f [tcl::mathfunc::max {*}$boxes]] : "-"}]" \
        "wall_time_s          = [expr {[clock seconds] - $started}]"
    puts [join $lines \n]
    bench::write_file [file join $base summary.txt] [join $lines \n]
    return [expr {$failed == 0 && $dead == 0}]
}

proc mc::main {arguments} {
    # arguments alone, before make builds the extracted netlists
    set only_check [expr {[lindex $arguments 0] eq "check"}]
    if {$only_check} {
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] < 3 || [llength $arguments] > 6} {
        puts stderr "usage: make mc CORNER=tt VDD=3.3 SEED=7 \[VIEW=sch\] \[COUNT=40\] \[WORKERS=8\]"
        return 2
    }
    lassign $arguments corner vdd seed view count workers
    foreach {name default} {view sch count 40 workers 8} {
        if {[set $name] eq ""} {
            set $name $default
        }
    }
    if {[catch {check $corner $vdd $seed $view $count $workers} message]} {
        puts stderr "make mc: $message"
        return 2
    }
    if {$only_check} {
        return 0
    }
    if {[catch {run $corner $vdd $seed $view $count $workers} ok]} {
        puts stderr "make mc: $ok"
        return 1
    }
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [mc::main $argv]
}

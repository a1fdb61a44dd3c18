# ----------------------------------------------------------------------------
# model_check.tcl  Verilog-A model against the transistors (make model-check)
# ----------------------------------------------------------------------------
# usage: tclsh scripts/model_check.tcl [check] CORNER [VIEW]
#
# The same procedure as the model bench (scripts/lib/model.tcl), outside
# signoff: the corner's libraries and supply as the sign-off corners have
# them (tt 3.3 V, ss 2.5 V with wcs passives, ff 3.6 V with bcs passives).

source [file join [file dirname [file normalize [info script]]] lib model.tcl]

namespace eval model_check {
    variable root $model::root
    variable supplies {tt 3.3 ss 2.5 ff 3.6}
    variable limit 1e-3
}

proc model_check::check {corner view} {
    variable supplies
    if {![dict exists $supplies $corner]} {
        error "unknown corner '$corner' (tt, ss or ff)"
    }
    if {$view ni {sch ext}} {
        error "unknown view '$view' (sch or ext)"
    }
}

# The leaf cells in one file, for view ext the drawn blocks extracted
# without their shorted dummies.
proc model_check::cells {view folder} {
    variable root
    set texts {}
    foreach line [split [sample::cells $view $folder] \n] {
        lappend texts [bench::read_file [lindex $line 1]]
    }
    set path [file join $folder cells.spice]
    bench::write_file $path [bench::without_shorted [join $texts \n]]
    return $path
}

proc model_check::run {corner view} {
    variable root
    variable supplies
    variable limit
    set vdd [dict get $supplies $corner]
    set vddd [deck::corner $corner vddd]
    if {$view eq "ext"} {
        deck::extracted $root
    }
    set folder [sample::folder [file join $root build model ${corner}_$view]]
    set head [sample::header $corner $vdd 0]
    set cells [cells $view $folder]

    puts "fennel_ref model-check: $corner, VDD $vdd V, view $view, in [file join build model ${corner}_$view]"
    set started [clock seconds]
    set result [model::check $folder $head $cells $vdd $vddd]

    set lines [list "" "Parameters, from the block runs" {*}[model::parameter_lines [dict get $result params]]]
    lappend lines "" "Fit residuals"
    dict for {name value} [dict get $result fits] {
        lappend lines [format "  %-20s %10.3g" $name $value]
    }

    lappend lines "" "VREF (V) of the transistors and the model, and their difference (mV)"
    set title [format "%7s" "T (C)"]
    foreach code $model::codes {
        append title [format "  %10s %10s %7s" "macro c$code" "model c$code" "diff"]
    }
    lappend lines $title
    set index 0
    foreach temp [dict get $result temps] {
        set line [format "%7.1f" $temp]
        foreach code $model::codes {
            set macro [lindex [dict get $result macro_$code] $index]
            set model [lindex [dict get $result model_$code] $index]
            append line [format "  %10.6f %10.6f %7.3f" $macro $model [expr {($model - $macro) * 1e3}]]
        }
        lappend lines $line
        incr index
    }

    lappend lines ""
    foreach code $model::codes {
        lappend lines [format "%-11s = %.4f" err_c${code}_mv [expr {[dict get $result err_$code] * 1e3}]]
    }
    lappend lines [format "err_mv      = %.4f   (model_match: at most %.0f mV)" \
        [expr {[dict get $result err] * 1e3}] [expr {$limit * 1e3}]] \
        "wall_time_s = [expr {[clock seconds] - $started}]"
    puts [join $lines \n]
    bench::write_file [file join $folder summary.txt] [join $lines \n]
    expr {[dict get $result err] <= $limit}
}

proc model_check::main {arguments} {
    # arguments alone, before make builds the extracted netlists
    set only_check [expr {[lindex $arguments 0] eq "check"}]
    if {$only_check} {
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: make model-check CORNER=tt \[VIEW=sch\]"
        return 2
    }
    lassign $arguments corner view
    if {$view eq ""} {
        set view sch
    }
    if {[catch {check $corner $view} message]} {
        puts stderr "make model-check: $message"
        return 2
    }
    if {$only_check} {
        return 0
    }
    if {[catch {run $corner $view} ok]} {
        puts stderr "make model-check: $ok"
        return 1
    }
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [model_check::main $argv]
}

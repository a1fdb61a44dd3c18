# ----------------------------------------------------------------------------
# corners.tcl  Temperature sweep of VREF, box TC and IDD
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval corners {
    variable self    [file normalize [info script]]
    variable scripts [file dirname $self]
    variable root    [file dirname $scripts]
    # signoff's configuration, whose [spice] options the decks share
    variable config  [file join $root signoff fennel_ref.toml]
    variable temps   {-40 -25 -10 5 25 40 55 70 85 100 115 125}

    # Bench timing (s); 200 ns steps read VREF as 50 ns did, to 1 uV
    variable ramp   10e-6
    variable stop   200e-6
    variable step   200e-9
    variable window {180e-6 200e-6}
    variable code   16
    variable workers 8

    # Start-up check and settling band
    variable vref_low    1.0
    variable vref_high   1.4
    variable settle_tol  1e-3
}

source [file join $corners::scripts lib sample.tcl]

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc corners::check {corner vdd view} {
    if {$corner ni {tt ss ff}} {
        error "unknown corner '$corner' (tt, ss or ff)"
    }
    if {![measure::finite $vdd]} {
        error "VDD '$vdd' is not a number"
    }
    if {$vdd < 2.5 || $vdd > 3.6} {
        error "VDD $vdd V is outside 2.5 to 3.6 V"
    }
    if {$view ni {sch ext}} {
        error "unknown view '$view' (sch or ext)"
    }
    return [list $corner [format %g $vdd] $view]
}

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

proc corners::code_sources {code vddd} {
    variable ramp
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "PWL(0 0 $ramp $vddd)" : "0"}]
        lappend lines [format "%-7s %-13s %-6s %s" Vcode$bit code${bit}_source 0 $level]
        lappend lines [format "%-7s %-13s %-6s %s" Rcode$bit code${bit}_source code$bit 10k]
    }
    join $lines \n
}

# Include lines of every block, the drawn ones extracted for view ext.
proc corners::includes {view} {
    variable root
    set extracted [expr {$view eq "ext" ? [deck::extracted $root] : {}}]
    set lines {}
    foreach path [deck::netlists $root] {
        set block [file rootname [file tail $path]]
        if {[dict exists $extracted $block]} {
            set path [dict get $extracted $block]
        }
        lappend lines ".include $path"
    }
    join $lines \n
}

proc corners::bench {corner vdd temp wave {view sch}} {
    variable root
    variable code
    variable config
    variable ramp
    variable stop
    variable step
    set vddd [deck::corner $corner vddd]

    return [subst {* fennel_ref temperature point, $corner, VDD $vdd V, $temp C

[deck::models $corner]

[includes $view]

.temp $temp
.option method=gear [deck::spice_options $config]

* Supplies from zero
Vvdd    vdd_source    0      PWL(0 0 $ramp $vdd)
Rvdd    vdd_source    vdd    1
Vvddd   vddd_source   0      PWL(0 0 $ramp $vddd)
Rvddd   vddd_source   vddd   1

* Trim code $code
* A set bit follows VDDD up, as the output of the reset register does.
[code_sources $code $vddd]

* Load, 10 pF and the next stage gate
XCload  vref 0 cap_cmim w=81.6u l=81.6u
XMload  0 vref 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

Xref    vdd 0 vddd vref code0 code1 code2 code3 code4 fennel_ref

.control
save v(vref) vvdd#branch
tran $step $stop
wrdata $wave v(vref) i(vvdd)
.endc

.end}]
}

# ----------------------------------------------------------------------------
# One temperature point
# ----------------------------------------------------------------------------

proc corners::point {folder corner vdd temp {view sch}} {
    variable stop
    variable window
    variable vref_low
    variable vref_high
    variable settle_tol

    set name  temp_$temp
    set wave  $name.txt
    deck::write [file join $folder $name.sp] [bench $corner $vdd $temp $wave $view]
    set status [deck::run $folder $name.sp $name.log]
    set result [dict create temp $temp ok 0]

    # Run and record
    if {$status != 0} {
        return [dict set result error "ngspice failed, see $name.log"]
    }
    if {[catch {measure::read_table [file join $folder $wave]} rows]} {
        return [dict set result error "no waveform: $rows"]
    }
    if {[llength [lindex $rows 0]] != 4} {
        return [dict set result error "$wave does not hold VREF and the supply current"]
    }
    set times  [lmap row $rows {lindex $row 0}]
    set vref   [lmap row $rows {lindex $row 1}]
    set supply [lmap row $rows {expr {-[lindex $row 3]}}]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        return [dict set result error "transient stopped at [lindex $times end] s, see $name.log"]
    }

    # Averages over the window
    set level [measure::average $times $vref {*}$window]
    set idd   [measure::average $times $supply {*}$window]
    dict set result vref $level
    dict set result idd  $idd
    if {$level < $vref_low || $level > $vref_high} {
        return [dict set result error [format "no start-up, VREF %.4f V" $level]]
    }

    # Settling from the start of the ramp
    if {![catch {measure::settle_time $times $vref $level $settle_tol 0} settle]} {
        dict set result settle $settle
    }
    return [dict set result ok 1]
}

# ----------------------------------------------------------------------------
# Sweep and report
# ----------------------------------------------------------------------------

proc corners::summary {results} {
    set temps  [lmap r $results {dict get $r temp}]
    set vref   [lmap r $results {dict get $r vref}]
    set idd    [lmap r $results {expr {[dict get $r idd] * 1e6}}]

    lassign [measure::worst $idd max] idd_max index
    set at25 [lsearch -exact $temps 25]
    return [list \
        box_tc_ppm         [format %.2f [measure::box_tc $temps $vref]] \
        vref_25c_v         [format %.5f [lindex $vref $at25]] \
        slope_25c_uv_per_c [format %.2f [expr {[measure::slope_at $temps $vref 25] * 1e6}]] \
        idd_25c_ua         [format %.2f [lindex $idd $at25]] \
        idd_max_ua         [format %.2f $idd_max] \
        idd_max_temp_c     [lindex $temps $index]]
}

proc corners::cell {result key pattern scale} {
    if {![dict exists $result $key]} {
        return -
    }
    format $pattern [expr {[dict get $result $key] * $scale}]
}

# Each temperature point runs as its own process (corners.tcl point ...),
# at most workers at a time, one folder for all with a deck a point.
proc corners::sweep {corner vdd view} {
    variable root
    variable temps
    variable workers
    variable self

    # Run folder, emptied first
    set folder [file join $root build corners ${corner}_${vdd}_$view]
    set spiceinit [deck::spiceinit]
    includes $view
    file delete -force $folder
    file mkdir $folder
    deck::write [file join $folder .spiceinit] $spiceinit

    puts "fennel_ref corners: $corner, VDD $vdd V, view $view, $workers points at a time"
    set jobs {}
    foreach temp $temps {
        lappend jobs [list "$temp C" [list [info nameofexecutable] $self \
            point $folder $corner $vdd $temp $view]]
    }
    set started [clock seconds]
    sample::pool $jobs $workers

    set lines [list "fennel_ref corners: $corner, VDD $vdd V, view $view" ""]
    lappend lines [format "%6s  %9s  %9s  %11s" "T (C)" "VREF (V)" "IDD (uA)" "settle (us)"]
    set results {}
    set failed 0
    foreach temp $temps {
        set path [file join $folder temp_$temp.result]
        if {[file isfile $path]} {
            set result [bench::read_file $path]
        } else {
            set result [dict create temp $temp ok 0 error "the point wrote no result, see temp_$temp.log"]
        }
        set note [expr {[dict get $result ok] ? "" : "FAIL [dict get $result error]"}]
        set line [format "%6s  %9s  %9s  %11s  %s" $temp \
            [cell $result vref %.5f 1] [cell $result idd %.2f 1e6] \
            [cell $result settle %.1f 1e6] $note]
        lappend lines [string trimright $line]
        if {[dict get $result ok]} {
            lappend results $result
        } else {
            incr failed
        }
    }

    # Figures only from a complete sweep
    set figures [list ""]
    if {$failed == 0} {
        foreach {key value} [summary $results] {
            lappend figures [format "%-19s = %s" $key $value]
        }
    } else {
        lappend figures "$failed of [llength $temps] points failed, no sweep figures"
    }
    lappend figures [format "%-19s = %d" wall_time_s [expr {[clock seconds] - $started}]]
    puts [join [concat $lines $figures] \n]
    deck::write [file join $folder results.txt] [join [concat $lines $figures] \n]
    return [expr {$failed == 0}]
}

proc corners::main {arguments} {
    # one temperature point, run by the sweep
    if {[lindex $arguments 0] eq "point" && [llength $arguments] == 6} {
        lassign $arguments - folder corner vdd temp view
        set result [point $folder $corner $vdd $temp $view]
        deck::write [file join $folder temp_$temp.result] $result
        return [expr {[dict get $result ok] ? 0 : 1}]
    }

    # arguments alone, before make builds the extracted netlists
    set only_check [expr {[lindex $arguments 0] eq "check"}]
    if {$only_check} {
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh corners.tcl \[check\] CORNER VDD VIEW"
        return 2
    }
    if {[catch {corners::check {*}$arguments} checked]} {
        puts stderr "corners: $checked"
        return 1
    }
    if {$only_check} {
        return 0
    }
    if {[catch {corners::sweep {*}$checked} ok]} {
        puts stderr "corners: $ok"
        return 1
    }
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [corners::main $argv]
}

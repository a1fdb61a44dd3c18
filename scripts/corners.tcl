# ----------------------------------------------------------------------------
# corners.tcl  Temperature sweep of VREF, box TC and IDD
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval corners {
    variable scripts [file dirname [file normalize [info script]]]
    variable root    [file dirname $scripts]
    # signoff's configuration, whose [spice] options the decks share
    variable config  [file join $root signoff fennel_ref.toml]
    variable temps   {-40 -25 -10 5 25 40 55 70 85 100 115 125}

    # Bench timing (s)
    variable ramp   10e-6
    variable stop   300e-6
    variable step   50e-9
    variable window {280e-6 300e-6}
    variable code   16

    # Start-up check and settling band
    variable vref_low    1.0
    variable vref_high   1.4
    variable settle_tol  1e-3
}

source [file join $corners::scripts lib measure.tcl]
source [file join $corners::scripts lib deck.tcl]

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
    if {$view eq "ext"} {
        error "the extracted view is not built yet (no build/extracted netlist of the core)"
    }
    if {$view ne "sch"} {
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

# The transient options of signoff's benches, from the [spice] table of
# signoff/fennel_ref.toml, so make corners runs with the same ones.
proc corners::spice_options {} {
    variable config
    set channel [open $config r]
    set text [read $channel]
    close $channel
    if {![regexp {(?n)^\[spice\]\n(?:[^\[\n][^\n]*\n)*?options\s*=\s*"([^"]*)"} $text -> options]} {
        error "no \[spice\] options in $config"
    }
    return $options
}

proc corners::bench {corner vdd temp wave} {
    variable root
    variable code
    variable ramp
    variable stop
    variable step
    set vddd [deck::corner $corner vddd]

    return [subst {* fennel_ref temperature point, $corner, VDD $vdd V, $temp C

[deck::models $corner]

[deck::includes $root]

.temp $temp
.option method=gear [spice_options]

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

proc corners::point {folder corner vdd temp} {
    variable stop
    variable window
    variable vref_low
    variable vref_high
    variable settle_tol

    set name  temp_$temp
    set wave  $name.txt
    deck::write [file join $folder $name.sp] [bench $corner $vdd $temp $wave]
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

proc corners::sweep {corner vdd view} {
    variable root
    variable temps

    # Run folder, emptied first
    set folder [file join $root build corners ${corner}_${vdd}_$view]
    set spiceinit [deck::spiceinit]
    deck::netlists $root
    file delete -force $folder
    file mkdir $folder
    deck::write [file join $folder .spiceinit] $spiceinit

    set lines [list "fennel_ref corners: $corner, VDD $vdd V, view $view" ""]
    lappend lines [format "%6s  %9s  %9s  %11s" "T (C)" "VREF (V)" "IDD (uA)" "settle (us)"]
    puts [join $lines \n]
    set results {}
    set failed 0

    foreach temp $temps {
        set result [point $folder $corner $vdd $temp]
        set note [expr {[dict get $result ok] ? "" : "FAIL [dict get $result error]"}]
        set line [format "%6s  %9s  %9s  %11s  %s" $temp \
            [cell $result vref %.5f 1] [cell $result idd %.2f 1e6] \
            [cell $result settle %.1f 1e6] $note]
        puts [string trimright $line]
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
    puts [join $figures \n]
    deck::write [file join $folder results.txt] [join [concat $lines $figures] \n]
    return [expr {$failed == 0}]
}

proc corners::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh corners.tcl CORNER VDD VIEW"
        return 2
    }
    if {[catch {corners::check {*}$arguments} checked]} {
        puts stderr "corners: $checked"
        return 1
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

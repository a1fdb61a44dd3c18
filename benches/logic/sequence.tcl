# ----------------------------------------------------------------------------
# sequence.tcl  Trim register test sequence and its checks
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. .. scripts lib measure.tcl]

namespace eval trimreg {
    variable period     100e-9
    variable data_delay 25e-9
    variable release    50e-6
    variable first      100e-6
    variable step       20e-6
    variable window     2e-6
    variable reset_code 16

    # Codes closer than this in the table can't be told apart by the checks
    variable min_separation 0.1e-3
}

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

# Codes 0 to 31 in an order shuffled from a fixed seed (Fisher-Yates).
proc trimreg::order {seed} {
    expr {srand($seed)}
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
    for {set i 31} {$i > 0} {incr i -1} {
        set j [expr {int(rand() * ($i + 1))}]
        set swap [lindex $codes $i]
        lset codes $i [lindex $codes $j]
        lset codes $j $swap
    }
    return $codes
}

# Steps as dicts {kind trim expect}. The power-up reset comes first and each
# code is loaded once. A load attempt with LD low follows the eighth load,
# and a reset follows the first load from the sixteenth on that left a code
# other than the reset code, so that the reset is seen to act.
proc trimreg::steps {order} {
    variable reset_code
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
    if {[lsort -integer $order] ne $codes} {
        error "the order is not the 32 codes once each"
    }

    set steps [list [dict create kind power_up trim 0 expect $reset_code]]
    set code $reset_code
    set reset_done 0
    set index 0
    foreach load $order {
        incr index
        lappend steps [dict create kind load trim $load expect $load]
        set code $load
        if {$index == 8} {
            lappend steps [dict create kind hold trim [expr {$code ^ 0x15}] expect $code]
        }
        if {!$reset_done && $index >= 16 && $code != $reset_code} {
            lappend steps [dict create kind reset trim [expr {$reset_code ^ 0x1f}] expect $reset_code]
            set code $reset_code
            set reset_done 1
        }
    }
    return $steps
}

# End of step k, where its check window closes
proc trimreg::step_end {k} {
    variable first
    variable step
    expr {$first + $k * $step}
}

proc trimreg::stop_time {steps} {
    step_end [expr {[llength $steps] - 1}]
}

# ----------------------------------------------------------------------------
# Tester vectors
# ----------------------------------------------------------------------------

# Input changes as {time rst_n ld trim}, each 25 ns after a rising edge of
# CLK. A load holds LD for exactly one rising edge and then leaves the
# complement on TRIM, so a register that ignores LD shows it at the next
# edge. A reset holds LD high with a new code on TRIM for its first five
# cycles, and releases RST_N five cycles after LD falls.
proc trimreg::events {steps} {
    variable period
    variable data_delay
    variable release

    set events [list [list 0 0 0 0]]
    set rst_n 0
    set ld 0
    set trim 0
    set k 0
    foreach item $steps {
        set start [expr {$k == 0 ? 0 : [step_end [expr {$k - 1}]]}]
        set at [expr {$start + $data_delay}]
        set trim [dict get $item trim]
        switch [dict get $item kind] {
            power_up {
                lappend events [list [expr {$release + $data_delay}] 1 0 $trim]
            }
            load {
                lappend events [list $at 1 1 $trim]
                lappend events [list [expr {$at + $period}] 1 0 [expr {$trim ^ 0x1f}]]
            }
            hold {
                lappend events [list $at 1 0 $trim]
            }
            reset {
                lappend events [list $at 0 1 $trim]
                lappend events [list [expr {$at + 5 * $period}] 0 0 $trim]
                lappend events [list [expr {$at + 10 * $period}] 1 0 $trim]
            }
            default {
                error "unknown step kind [dict get $item kind]"
            }
        }
        incr k
    }
    return $events
}

# d_source vectors for [rst_n ld trim4 trim3 trim2 trim1 trim0]
proc trimreg::stimulus {steps} {
    set lines {}
    foreach event [events $steps] {
        lassign $event time rst_n ld trim
        set states [list ${rst_n}s ${ld}s]
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            lappend states [expr {($trim >> $bit) & 1}]s
        }
        lappend lines [format "%.9e  %s" $time [join $states " "]]
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

# Parameters, run length, the table instances and the measures
proc trimreg::sequence_deck {steps vdd vddd temp} {
    variable window
    set stop [stop_time $steps]
    set lines [list \
        "* sequence of [llength $steps] steps, written by logic_bench.tcl" \
        ".param vdd  = $vdd" \
        ".param vddd = $vddd" \
        ".temp $temp" \
        [format ".csparam tstop = %.9e" $stop] \
        "" \
        "* code table, one model instance at each static code"]
    for {set code 0} {$code < 32} {incr code} {
        set pins {}
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend pins [expr {($code >> $bit) & 1 ? "VDDD" : "0"}]
        }
        lappend lines "NTAB$code VDD 0 VDDD vref_t$code [join $pins " "] fennel_ref_model"
    }
    lappend lines ""
    for {set code 0} {$code < 32} {incr code} {
        lappend lines [format ".meas tran table_%d avg v(vref_t%d) from=%.9e to=%.9e" \
            $code $code [expr {$stop - $window}] $stop]
    }
    lappend lines "" "* VREF at the end of each step"
    for {set k 0} {$k < [llength $steps]} {incr k} {
        set end [step_end $k]
        lappend lines [format ".meas tran check_%d avg v(VREF) from=%.9e to=%.9e" \
            $k [expr {$end - $window}] $end]
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# Code whose table entry lies nearest to a reading
proc trimreg::nearest {table value} {
    set best -1
    set distance 0
    for {set code 0} {$code < [llength $table]} {incr code} {
        set here [expr {abs($value - [lindex $table $code])}]
        if {$best < 0 || $here < $distance} {
            set best $code
            set distance $here
        }
    }
    return $best
}

# Table of 32 readings in V, checked for numbers that separate every code
proc trimreg::check_table {table} {
    variable min_separation
    if {[llength $table] != 32} {
        error "the code table has [llength $table] entries, not 32"
    }
    foreach value $table {
        if {![measure::finite $value]} {
            error "the code table holds '$value', not a voltage"
        }
    }
    set sorted [lsort -real $table]
    for {set i 1} {$i < 32} {incr i} {
        set gap [expr {[lindex $sorted $i] - [lindex $sorted [expr {$i - 1}]]}]
        if {$gap < $min_separation} {
            error [format "two codes of the table lie %.3f mV apart, too close to tell apart" \
                [expr {$gap * 1e3}]]
        }
    }
}

# Failed checks as a list of {step kind expected decoded reading}. Each
# reading is decoded to the nearest code of the table and must give the
# expected code.
proc trimreg::failures {table steps readings} {
    check_table $table
    if {[llength $readings] != [llength $steps]} {
        error "[llength $readings] readings for [llength $steps] steps"
    }
    set failed {}
    set k 0
    foreach item $steps reading $readings {
        if {![measure::finite $reading]} {
            error "the reading of step $k is '$reading', not a voltage"
        }
        set decoded [nearest $table $reading]
        set expect [dict get $item expect]
        if {$decoded != $expect} {
            lappend failed [list $k [dict get $item kind] $expect $decoded $reading]
        }
        incr k
    }
    return $failed
}

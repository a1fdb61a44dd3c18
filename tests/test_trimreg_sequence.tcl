# ----------------------------------------------------------------------------
# test_trimreg_sequence.tcl  Tests of the trim register sequence and checks
# ----------------------------------------------------------------------------

source [file join $project benches logic sequence.tcl]

# Linear table of the model's nominal step, 2.4 mV a code around 1.2 V
proc linear_table {} {
    set table {}
    for {set code 0} {$code < 32} {incr code} {
        lappend table [expr {1.2 * (1 + 0.002 * ($code - 16))}]
    }
    return $table
}

proc expected_readings {table steps} {
    set readings {}
    foreach item $steps {
        lappend readings [lindex $table [dict get $item expect]]
    }
    return $readings
}

# ----------------------------------------------------------------------------
# Order and steps
# ----------------------------------------------------------------------------
test trimreg-order-codes {every code once} -body {
    lsort -integer [trimreg::order 11]
} -result [lsort -integer [trimreg::order 3]]

test trimreg-order-fixed {the same seed gives the same order} -body {
    expr {[trimreg::order 11] eq [trimreg::order 11]}
} -result 1

test trimreg-order-shuffled {another seed gives another order} -body {
    expr {[trimreg::order 11] ne [trimreg::order 12]}
} -result 1

test trimreg-steps-kinds {power-up, 32 loads, one hold, one reset} -body {
    set kinds {}
    foreach item [trimreg::steps [trimreg::order 11]] {
        dict incr kinds [dict get $item kind]
    }
    lsort -stride 2 $kinds
} -result {hold 1 load 32 power_up 1 reset 1}

test trimreg-steps-hold {the hold keeps the code and offers another} -body {
    set steps [trimreg::steps [trimreg::order 11]]
    set before [lindex $steps 8]
    set hold [lindex $steps 9]
    list [dict get $hold kind] [expr {[dict get $hold expect] == [dict get $before expect]}] \
        [expr {[dict get $hold trim] != [dict get $hold expect]}]
} -result {hold 1 1}

test trimreg-steps-reset {the reset follows a code other than 16} -body {
    set steps [trimreg::steps {16 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31}]
    set index [lsearch -index 1 $steps reset]
    list [expr {[dict get [lindex $steps [expr {$index - 1}]] expect] != 16}] \
        [dict get [lindex $steps $index] expect]
} -result {1 16}

test trimreg-steps-repeat {an order with a repeated code fails} -body {
    trimreg::steps [lreplace [trimreg::order 11] 0 0 [lindex [trimreg::order 11] 1]]
} -returnCodes error -result {the order is not the 32 codes once each}

# ----------------------------------------------------------------------------
# Tester vectors
# ----------------------------------------------------------------------------
test trimreg-events-load {LD is high across exactly one rising edge} -body {
    set events [trimreg::events [list \
        [dict create kind power_up trim 0 expect 16] \
        [dict create kind load trim 5 expect 5]]]
    lassign [lindex $events 2] rise_time - ld_high trim_high
    lassign [lindex $events 3] fall_time - ld_low trim_low
    list [format %.1f [expr {$rise_time * 1e9}]] $ld_high $trim_high \
        [format %.1f [expr {($fall_time - $rise_time) * 1e9}]] $ld_low $trim_low
} -result {100025.0 1 5 100.0 0 26}

test trimreg-stimulus-bits {vectors give TRIM MSB first after RST_N and LD} -body {
    set lines [split [trimreg::stimulus [list \
        [dict create kind power_up trim 0 expect 16] \
        [dict create kind load trim 6 expect 6]]] \n]
    lrange [lindex $lines 2] 1 end
} -result {1s 1s 0s 0s 1s 1s 0s}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test trimreg-fails-none {readings at their codes pass} -body {
    set steps [trimreg::steps [trimreg::order 11]]
    trimreg::failures [linear_table] $steps [expected_readings [linear_table] $steps]
} -result {}

test trimreg-fails-one-step {one reading one code low fails once} -body {
    set table [linear_table]
    set steps [trimreg::steps [trimreg::order 11]]
    set readings [expected_readings $table $steps]
    lset readings 0 [lindex $table 15]
    set failed [trimreg::failures $table $steps $readings]
    list [llength $failed] [lrange [lindex $failed 0] 0 3]
} -result {1 {0 power_up 16 15}}

test trimreg-fails-margin {0.4 of a step passes, 0.6 of a step fails} -body {
    set table [linear_table]
    set steps [trimreg::steps [trimreg::order 11]]
    set readings [expected_readings $table $steps]
    set near $readings
    set far $readings
    lset near 3 [expr {[lindex $readings 3] + 0.4 * 2.4e-3}]
    lset far 3 [expr {[lindex $readings 3] - 0.6 * 2.4e-3}]
    list [llength [trimreg::failures $table $steps $near]] \
        [llength [trimreg::failures $table $steps $far]]
} -result {0 1}

test trimreg-fails-short {a missing reading fails} -body {
    set steps [trimreg::steps [trimreg::order 11]]
    trimreg::failures [linear_table] $steps [lrange [expected_readings [linear_table] $steps] 1 end]
} -returnCodes error -result {34 readings for 35 steps}

test trimreg-fails-garbled {a reading that is not a number fails} -body {
    set steps [trimreg::steps [trimreg::order 11]]
    set readings [expected_readings [linear_table] $steps]
    lset readings 5 1.2O
    trimreg::failures [linear_table] $steps $readings
} -returnCodes error -result {the reading of step 5 is '1.2O', not a voltage}

test trimreg-table-flat {a table that does not move with the code fails} -body {
    set steps [trimreg::steps [trimreg::order 11]]
    trimreg::failures [lrepeat 32 1.2] $steps [lrepeat 35 1.2]
} -returnCodes error -match glob -result {two codes of the table lie 0.000 mV apart*}

test trimreg-table-short {a table without all 32 codes fails} -body {
    trimreg::check_table [lrange [linear_table] 1 end]
} -returnCodes error -result {the code table has 31 entries, not 32}

# ----------------------------------------------------------------------------
# startup_post.tcl  Settling time of the start-up testbench
# ----------------------------------------------------------------------------
# Reads startup.txt (time, VREF) that benches/startup.sp writes in the run
# folder and prints t_settle_us, counted from the start of the supply ramp.

source [file join [file dirname [info script]] .. scripts lib measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set rows [measure::read_table [file join $folder startup.txt]]

set times  {}
set values {}
foreach row $rows {
    lassign $row time value
    lappend times $time
    lappend values $value
}

# final value over the last 20 us of the record
set end [lindex $times end]
set final [measure::average $times $values [expr {$end - 20e-6}] $end]

# a reference stuck low or high never settles to a good value
if {$final < 1.14 || $final > 1.26} {
    puts stderr "VREF ends at [format %.4f $final] V, outside 1.14 to 1.26 V: no start-up"
    exit 1
}

set settle [measure::settle_time $times $values $final 1e-3 0.0]
puts [format "vref_final_v = %.6f" $final]
puts [format "t_settle_us = %.3f" [expr {$settle * 1e6}]]

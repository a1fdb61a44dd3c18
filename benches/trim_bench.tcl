# ----------------------------------------------------------------------------
# trim_bench.tcl  VREF error after a one-point trim
# ----------------------------------------------------------------------------
# Reading at code 16, code search and reading at the chosen code all happen
# in one ngspice run, so every step sees the same mismatch sample.

source [file join [file dirname [info script]] .. scripts lib bench.tcl]
source [file join [file dirname [info script]] .. scripts lib trim.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set cells [bench::setting SIGNOFF_NETLIST]

set deck [join [list [bench::preamble "one-point trim" $cells 16] \
    [bench::ramped_supplies $vdd] \
    ".option method=gear" \
    ".control" \
    "tran 200n 150u" \
    "meas tran v16 avg v(VREF) from=130u to=150u" \
    [trim::search_lines] \
    "alterparam code = \$&trim_code" \
    "reset" \
    "tran 200n 150u" \
    "meas tran vtrim avg v(VREF) from=130u to=150u" \
    ".endc" \
    ".end"] \n]

set values [bench::values [bench::run trim_search $deck]]
set vtrim [bench::value $values vtrim]
if {$vtrim < 1.14 || $vtrim > 1.26} {
    error "VREF [format %.4f $vtrim] V after trim: no start-up"
}

puts [format "v16_v = %.6f" [bench::value $values v16]]
puts [format "trim_code = %d" [expr {int([bench::value $values trim_code])}]]
puts [format "vtrim_v = %.6f" $vtrim]
puts [format "err_pct = %.4f" [expr {($vtrim / $trim::target - 1) * 100}]]

# ----------------------------------------------------------------------------
# trim_bench.tcl  VREF error after a one-point trim
# ----------------------------------------------------------------------------
# The part starts at code 16 and is read from 80 to 100 us, once settled
# (the start settles within 50 us, row startup). The transient then stops,
# the search picks the code, the code is written into the code sources, as
# a tester writes the register of a running part, and the run resumes to
# read VREF at that code from 130 to 150 us. Reading, search and reading at
# the chosen code happen in one run, so every step sees the same mismatch
# sample, and the part starts once.
#
# The code sources jump at the resume, and 10 pF at each code pin makes
# that jump a 100 ns edge through the 10 kOhm of the input. Without the
# caps, the resumed run stopped with "timestep too small": in 19 of 40
# samples with an edge of the altered PWL still to come, and in the
# nominal sample with the jump itself, because an altered source sets no
# breakpoint (doc/failures.rst, section 32).
#
# KLU takes about a third less CPU than Sparse on the extracted macro and
# gave the same readings to 1 uV on sample 1 at typ.

source [file join [file dirname [info script]] .. scripts lib bench.tcl]
source [file join [file dirname [info script]] .. scripts lib trim.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set cells [bench::setting SIGNOFF_NETLIST]

# ----------------------------------------------------------------------------
# Code written into the stopped run
# ----------------------------------------------------------------------------
# Bit b of trim_code, at the VDDD level read off the code-16 source
proc code_bit_lines {bit} {
    set low [expr {1 << $bit}]
    set high [expr {2 << $bit}]
    return [list \
        "let bit_level = (floor(trim_code/$low) - 2*floor(trim_code/$high))*vddd_level" \
        "alter @VCODE$bit\[pwl\] = \[ 0 0 10u \$&bit_level \]"]
}

set code_lines {}
set code_caps {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend code_lines {*}[code_bit_lines $bit]
    lappend code_caps "CCODE$bit  CODE$bit  0  10p"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set deck [join [list [bench::preamble "one-point trim" $cells 16] \
    [bench::ramped_supplies $vdd] \
    {*}$code_caps \
    ".option method=gear klu" \
    ".control" \
    "stop when time = 100u" \
    "tran 200n 150u" \
    "meas tran v16 avg v(VREF) from=80u to=100u" \
    "meas tran vddd_level find v(code4_s) at=90u" \
    [trim::search_lines] \
    {*}$code_lines \
    "resume" \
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

# ----------------------------------------------------------------------------
# trim.tcl  One-point trim from a reading at code 16
# ----------------------------------------------------------------------------
# A sample's VREF at code c is predicted from its reading at code 16 as
#
#   V(c) = V16 + k (T(c) - T(16)),   k = a + b (V16/T(16) - 1)
#
# where T is the typical code table and k scales the steps with the
# sample's own PTAT part. The codes below 16 and those above take their
# own a and b, fitted from mismatch runs at the three corners
# (scripts/fit_trim.tcl), because the two halves of the segment scale
# differently with the sample. The code is the one whose V(c) lies
# nearest the target. A reading whose best code still misses the target by
# more than 0.55 of a mean step is outside the trim range. The margin over
# half a step covers the uneven steps, which reach 1.05 of the mean.
#
# The search runs as ngspice control lines, so a bench reads, trims and
# reads again in one run and one mismatch sample. make trim runs the same
# lines on a typed reading. ("gt" stands for ">", which a let line would
# take as a redirection.)

source [file join [file dirname [info script]] trim_table.tcl]

namespace eval trim {}

# ngspice control lines that turn the vector v16 (V) into trim_code and
# trim_vpred (V). Out of range they echo an ERROR line and set trim_refused.
# The table goes in as its positive voltages: compose reads "-0.1 -0.2" as
# one subtraction, so a list of negative offsets would lose its length.
proc trim::search_lines {} {
    variable target
    variable table
    variable scale_low
    variable scale_high
    set volts [lmap value $table {format %.7g $value}]
    set middle [format %.7g [lindex $table 16]]
    set span [expr {[lindex $table 31] - [lindex $table 0]}]
    lassign $scale_low low_a low_b
    lassign $scale_high high_a high_b
    return [join [list \
        "compose trim_table values $volts" \
        "let trim_low = $low_a + $low_b*(v16/$middle - 1)" \
        "let trim_high = $high_a + $high_b*(v16/$middle - 1)" \
        "let trim_scale = trim_low*(trim_table lt $middle) + trim_high*(trim_table ge $middle)" \
        "let trim_pred = v16 + trim_scale*(trim_table - $middle)" \
        "let trim_error = abs(trim_pred - $target)" \
        "let trim_code = 0" \
        "let trim_index = 1" \
        "while trim_index < 32" \
        "  if trim_error\[trim_index\] < trim_error\[trim_code\]" \
        "    let trim_code = trim_index" \
        "  end" \
        "  let trim_index = trim_index + 1" \
        "end" \
        "let trim_vpred = trim_pred\[trim_code\]" \
        "let trim_limit = 0.55*abs(trim_scale\[trim_code\]*[format %.7g $span])/31" \
        "let trim_refused = trim_error\[trim_code\] gt trim_limit" \
        "if trim_refused" \
        "  echo \"ERROR: reading \$&v16 V at code 16 is outside the trim range\"" \
        "end" \
        "print trim_code trim_vpred trim_refused"] \n]
}

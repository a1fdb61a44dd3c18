# ----------------------------------------------------------------------------
# trim.tcl  One-point trim from a reading at code 16
# ----------------------------------------------------------------------------
# The code is the one whose predicted VREF lies nearest the trim target. The
# prediction is the reading at code 16 plus the typical code table's offset
# from code 16, so the uneven steps of the tap string are taken as simulated.

source [file join [file dirname [info script]] trim_table.tcl]

namespace eval trim {}

# ngspice control lines that turn the vector v16 (V) into trim_code. A
# prediction more than one step outside the table ends the run with an error.
# The table goes in as its positive voltages: compose reads "-0.1 -0.2" as
# one subtraction, so a list of negative offsets would lose its length.
proc trim::search_lines {} {
    variable target
    variable table
    set volts {}
    foreach value $table {
        lappend volts [format %.7g $value]
    }
    set middle [format %.7g [lindex $table 16]]
    set step [expr {([lindex $table 31] - [lindex $table 0]) / 31.0}]
    return [join [list \
        "compose trim_table values $volts" \
        "let trim_error = abs(v16 - $middle + trim_table - $target)" \
        "let trim_code = 0" \
        "let trim_index = 1" \
        "while trim_index < 32" \
        "  if trim_error\[trim_index\] < trim_error\[trim_code\]" \
        "    let trim_code = trim_index" \
        "  end" \
        "  let trim_index = trim_index + 1" \
        "end" \
        "let trim_miss = trim_error\[trim_code\]" \
        "if trim_miss > [format %.6g [expr {abs($step)}]]" \
        "  echo \"ERROR: reading \$&v16 V at code 16 is outside the trim range\"" \
        "end" \
        "print trim_code"] \n]
}

# ----------------------------------------------------------------------------
# trim.tcl  Trim code from one tester reading at 25 C (make trim)
# ----------------------------------------------------------------------------
# usage: tclsh scripts/trim.tcl VREF25 [OUTPUT]
#
# The code comes from trim::search_lines, the procedure that the trim and
# tc benches and make mc run inside ngspice, here run on the typed reading.
# A refused reading writes nothing.

source [file join [file dirname [file normalize [info script]]] lib trim.tcl]
source [file join [file dirname [file normalize [info script]]] lib deck.tcl]

namespace eval trimcmd {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A plain decimal reading in volts, as a tester prints it.
proc trimcmd::parse {text} {
    if {![regexp {^\s*([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $text]} {
        error "VREF25 '$text' is not a plain number in volts (for example 1.2134)"
    }
    set volts [expr {double([string trim $text])}]
    if {$volts <= 0 || $volts >= 10} {
        error "VREF25 $volts V is not a reading of a 1.2 V reference"
    }
    return $volts
}

# Code and expected trimmed VREF for a reading, from ngspice.
# The deck is a temporary file, so a refused reading leaves nothing behind.
# Batch mode fails a deck with no analysis unless the control block quits.
proc trimcmd::code_for {volts} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }
    set channel [file tempfile path fennel_trim.sp]
    puts $channel [join [list "* make trim search" ".control" \
        "let v16 = [format %.7g $volts]" [trim::search_lines] "quit 0" ".endc" ".end"] \n]
    close $channel
    set status [catch {exec {*}$ngspice -b $path 2>@1} log]
    file delete $path
    if {$status} {
        error "ngspice failed on the search: $log"
    }
    set found {}
    foreach name {trim_code trim_vpred trim_refused} {
        if {![regexp -line "^$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "the search printed no $name"
        }
        dict set found $name $value
    }
    if {[dict get $found trim_refused] != 0} {
        error [format "VREF25 %.5f V is outside the trim range: no code brings it within half a step of the target %.5f V" \
            $volts $trim::target]
    }
    return [list [expr {int([dict get $found trim_code])}] [dict get $found trim_vpred]]
}

proc trimcmd::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: make trim VREF25=READING (volts at 25 C, code 16)"
        return 2
    }
    lassign $arguments text output
    if {$output eq ""} {
        set output [file join $root build trim result.txt]
    }
    if {[catch {
        set volts [parse $text]
        lassign [code_for $volts] code expected
    } message]} {
        puts stderr "make trim: $message; nothing written"
        return 1
    }
    set lines [list \
        [format "reading_v   = %.5f" $volts] \
        [format "trim_code   = %d" $code] \
        [format "expected_v  = %.5f" $expected] \
        [format "target_v    = %.5f" $trim::target] \
        [format "error_pct   = %.3f" [expr {($expected / $trim::target - 1) * 100}]]]
    file mkdir [file dirname $output]
    deck::write $output [join $lines \n]
    puts [join $lines \n]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [trimcmd::main $argv]
}

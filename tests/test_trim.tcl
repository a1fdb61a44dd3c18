# ----------------------------------------------------------------------------
# test_trim.tcl  Tests of make trim and the trim search
# ----------------------------------------------------------------------------

source [file join $project scripts lib trim.tcl]

set trim_script [file join $project scripts trim.tcl]
set trim_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fennel_trim_[pid]]

# Runs trim.tcl on a reading with a scratch output; returns {status code-or-message file-written}
proc run_trim {reading} {
    file delete -force $::trim_scratch
    set output [file join $::trim_scratch result.txt]
    set status [catch {exec tclsh $::trim_script $reading $output 2>@1} text]
    set written [file exists $output]
    if {!$status && [regexp -line {^trim_code\s*=\s*(\d+)} $text -> code]} {
        set text $code
    }
    list [expr {$status ? 1 : 0}] $text $written
}

# Reading whose predicted VREF at code lies offset (in mean steps) from the
# target, from the table and fit as the procedure defines them.
proc reading_for {code offset} {
    set middle [lindex $trim::table 16]
    set delta [expr {[lindex $trim::table $code] - $middle}]
    set step [expr {([lindex $trim::table 31] - [lindex $trim::table 0]) / 31.0}]
    # r + (a + b (r/T16 - 1)) delta = target + offset k step, solved for r
    lassign [expr {$code < 16 ? $trim::scale_low : $trim::scale_high}] a b
    set goal [expr {$trim::target + $offset * $a * $step}]
    expr {($goal - ($a - $b) * $delta) / (1 + $b * $delta / $middle)}
}

# Known codes at both ends and in the middle
test trim-low-end {a reading that code 0 brings onto the target gives code 0} -body {
    lrange [run_trim [format %.6f [reading_for 0 0]]] 0 1
} -result {0 0}

test trim-high-end {a reading that code 31 brings onto the target gives code 31} -body {
    lrange [run_trim [format %.6f [reading_for 31 0]]] 0 1
} -result {0 31}

test trim-middle {a reading on the target's own code gives it} -body {
    lrange [run_trim [format %.6f [reading_for 12 0.1]]] 0 1
} -result {0 12}

test trim-nearest-below {a reading 0.4 step above code 20 picks 20, not 21} -body {
    lrange [run_trim [format %.6f [reading_for 20 0.4]]] 0 1
} -result {0 20}

test trim-nearest-above {a reading 0.4 step below code 21 picks 21, not 20} -body {
    lrange [run_trim [format %.6f [reading_for 21 -0.4]]] 0 1
} -result {0 21}

# Just beyond the range
test trim-beyond-low {a reading that code 0 leaves 0.8 step high is refused} -body {
    set result [run_trim [format %.6f [reading_for 0 0.8]]]
    list [lindex $result 0] [string match "*outside the trim range*" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

test trim-beyond-high {a reading that code 31 leaves 0.8 step low is refused} -body {
    set result [run_trim [format %.6f [reading_for 31 -0.8]]]
    list [lindex $result 0] [string match "*outside the trim range*" [lindex $result 1]] [lindex $result 2]
} -result {1 1 0}

# Garbled readings from tests/cases
set channel [open [file join $cases trim_garbled.txt]]
set garbled_text [read $channel]
close $channel
set garbled {}
foreach line [split [string trim $garbled_text] \n] {
    if {[string match "#*" $line]} continue
    if {$line eq "<empty>"} {
        set line ""
    }
    lappend garbled $line
}
set index 0
foreach reading $garbled {
    test trim-garbled-[incr index] "reading '$reading' is refused and writes nothing" -body {
        set result [run_trim $reading]
        list [lindex $result 0] [string match "*not a plain number*" [lindex $result 1]] [lindex $result 2]
    } -result {1 1 0}
}

test trim-no-reading {make trim without VREF25 fails} -body {
    set status [catch {exec make -s -C $project trim 2>@1} output]
    list $status [string match "*not a plain number*" $output]
} -result {1 1}

# Search lines
test trim-lines-gt {the refusal compares with gt, since > redirects a let line} -body {
    list [regexp {trim_refused = \S+ gt } [trim::search_lines]] [regexp {let [^\n]*>} [trim::search_lines]]
} -result {1 0}

file delete -force $trim_scratch

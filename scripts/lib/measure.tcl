# ----------------------------------------------------------------------------
# measure.tcl  Waveform and sweep measurements
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    namespace export read_table box_tc bow_tc settle_time worst slope_at average
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc measure::finite {value} {
    expr {[string is double -strict $value] &&
          ![catch {expr {abs($value) < Inf}} inside] && $inside}
}

proc measure::numbers {what values} {
    foreach value $values {
        if {![finite $value]} {
            error "$what: '$value' is not a finite number"
        }
    }
}

proc measure::pair {what xs ys minimum} {
    numbers $what $xs
    numbers $what $ys
    if {[llength $xs] != [llength $ys]} {
        error "$what: [llength $xs] x values but [llength $ys] y values"
    }
    if {[llength $xs] < $minimum} {
        error "$what: needs at least $minimum points, got [llength $xs]"
    }
}

proc measure::increasing {what xs} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs $i-1]} {
            error "$what: x values not increasing at index $i"
        }
    }
}

# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "read_table: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set width 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![finite $field]} {
                error "read_table: $path:$number: '$field' is not a finite number"
            }
            lappend row [expr {double($field)}]
        }
        if {$width == 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            error "read_table: $path:$number: [llength $row] columns, expected $width"
        }
        lappend rows $row
    }

    if {[llength $rows] == 0} {
        error "read_table: $path holds no data"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Sweep figures
# ----------------------------------------------------------------------------

proc measure::box_tc {temps values} {
    pair box_tc $temps $values 2

    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    if {$span == 0} {
        error "box_tc: temperature span is zero"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0} {
        error "box_tc: mean value is zero"
    }

    set range [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$range / (abs($mean) * $span) * 1e6}]
}

# Box TC of what is left after the least-squares straight line is taken out:
# the curvature that no change of PTAT gain (no trim) can remove. Ranged
# over the same mean and span as box_tc.
proc measure::bow_tc {temps values} {
    pair bow_tc $temps $values 3

    set n [llength $temps]
    set tmean [expr {[tcl::mathop::+ {*}$temps] / double($n)}]
    set vmean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set stt 0.0
    set stv 0.0
    foreach t $temps v $values {
        set stt [expr {$stt + ($t - $tmean) ** 2}]
        set stv [expr {$stv + ($t - $tmean) * ($v - $vmean)}]
    }
    if {$stt == 0} {
        error "bow_tc: temperature span is zero"
    }
    if {$vmean == 0} {
        error "bow_tc: mean value is zero"
    }
    set slope [expr {$stv / $stt}]

    # the line's slope taken out leaves the mean, so box_tc ranges the
    # residuals over the same mean and span
    box_tc $temps [lmap t $temps v $values {expr {$v - $slope * ($t - $tmean)}}]
}

proc measure::worst {values sense} {
    if {$sense ni {max min}} {
        error "worst: sense must be max or min, got '$sense'"
    }
    if {[llength $values] == 0} {
        error "worst: empty set"
    }
    numbers worst $values

    set index 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        set best [lindex $values $index]
        if {($sense eq "max" && $value > $best) || ($sense eq "min" && $value < $best)} {
            set index $i
        }
    }
    return [list [expr {double([lindex $values $index])}] $index]
}

# An interior grid point takes the chord between its two neighbours. Any other
# point takes the chord of its own interval, so the ends are one-sided.
proc measure::slope_at {temps values t0} {
    pair slope_at $temps $values 2
    numbers slope_at [list $t0]
    increasing slope_at $temps

    set last [expr {[llength $temps] - 1}]
    if {$t0 < [lindex $temps 0] || $t0 > [lindex $temps $last]} {
        error "slope_at: $t0 is outside [lindex $temps 0] to [lindex $temps $last]"
    }

    set i 0
    while {$i < $last - 1 && [lindex $temps $i+1] < $t0} {incr i}
    set lower $i
    set upper [expr {$i + 1}]
    if {[lindex $temps $upper] == $t0 && $upper < $last} {
        incr upper
    }

    expr {([lindex $values $upper] - [lindex $values $lower]) /
          double([lindex $temps $upper] - [lindex $temps $lower])}
}

# ----------------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------------

proc measure::settle_time {times values final tol start} {
    pair settle_time $times $values 2
    numbers settle_time [list $final $tol $start]
    increasing settle_time $times
    if {$tol <= 0 || $final == 0} {
        error "settle_time: band of zero width (final $final, tol $tol)"
    }

    # Band limits
    set low  [expr {$final - abs($final) * $tol}]
    set high [expr {$final + abs($final) * $tol}]

    # Last sample outside the band
    set last [expr {[llength $values] - 1}]
    set out -1
    for {set i $last} {$i >= 0} {incr i -1} {
        set value [lindex $values $i]
        if {$value < $low || $value > $high} {
            set out $i
            break
        }
    }
    if {$out == $last} {
        error "settle_time: waveform is outside the band at the end of the record"
    }

    # Band crossing after it
    if {$out < 0} {
        set entry [lindex $times 0]
    } else {
        set t1 [lindex $times $out]
        set t2 [lindex $times $out+1]
        set v1 [lindex $values $out]
        set v2 [lindex $values $out+1]
        set edge [expr {$v1 > $high ? $high : $low}]
        set entry [expr {$t1 + ($edge - $v1) / ($v2 - $v1) * ($t2 - $t1)}]
    }

    # Entry before the start counts as zero
    return [expr {max(0.0, $entry - $start)}]
}

# Time-weighted mean over t1..t2, trapezoidal, with the ends interpolated.
proc measure::average {times values t1 t2} {
    pair average $times $values 2
    numbers average [list $t1 $t2]
    increasing average $times
    set last [expr {[llength $times] - 1}]
    if {$t2 <= $t1} {
        error "average: window $t1 to $t2 is empty"
    }
    if {$t1 < [lindex $times 0] || $t2 > [lindex $times $last]} {
        error "average: window $t1 to $t2 is outside the record"
    }

    set area 0.0
    for {set i 0} {$i < $last} {incr i} {
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        if {$tb <= $t1 || $ta >= $t2} continue
        set va [lindex $values $i]
        set vb [lindex $values $i+1]
        set left  [expr {max($ta, $t1)}]
        set right [expr {min($tb, $t2)}]
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set vl [expr {$va + $slope * ($left - $ta)}]
        set vr [expr {$va + $slope * ($right - $ta)}]
        set area [expr {$area + 0.5 * ($vl + $vr) * ($right - $left)}]
    }
    return [expr {$area / ($t2 - $t1)}]
}

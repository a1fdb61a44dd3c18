# ----------------------------------------------------------------------------
# fit_trim.tcl  Code table, trim target and step-scale fit
# ----------------------------------------------------------------------------
# usage: tclsh scripts/fit_trim.tcl [WORKERS] [refit]
#
# Writes scripts/lib/trim_table.tcl. The runs go to build/trim-fit/, one
# folder a job, at most WORKERS (default 8) ngspice runs at a time. With
# refit, the fit is made again from the runs already in build/trim-fit/.

source [file join [file dirname [file normalize [info script]]] lib sample.tcl]

# Fit seeds lie far above the sign-off's (1 to 40) and make mc's defaults.
set fit_seeds   {1001 1002 1003 1004 1005 1006 1007 1008 1009 1010 1011 1012 1013 1014 1015 1016}
set fit_corners {tt 3.3 ss 2.5 ff 3.6}
set slope_codes {12 14 16 18 20}

set workers [expr {$argc > 0 ? [lindex $argv 0] : 8}]
set refit [expr {[lindex $argv 1] eq "refit"}]
if {![string is integer -strict $workers] || $workers < 1} {
    puts stderr "fit_trim: WORKERS '$workers' is not a positive whole number"
    exit 2
}
set root $sample::root
set base [file join $root build trim-fit]
set worker_script [file join $root scripts lib sample.tcl]

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------
set jobs {}
proc job {name spec} {
    global base jobs worker_script refit
    if {$refit} {
        lappend jobs [list $name {}]
        return
    }
    set folder [sample::folder [file join $base $name]]
    bench::write_file [file join $folder job.tcl] $spec
    lappend jobs [list $name [list [info nameofexecutable] $worker_script $folder]]
}

# typical table at 25 C, four codes a run
set cells [sample::cells ext $base]
set typical "[sample::header tt 3.3 0]\n$cells"
for {set first 0} {$first < 32} {incr first 4} {
    job table_$first [dict create kind codes head $typical vdd 3.3 \
        codes [list $first [expr {$first + 1}] [expr {$first + 2}] [expr {$first + 3}]]]
}

# end-point difference of the typical sweep near the middle code
foreach code $slope_codes {
    job slope_$code [dict create kind settle_sweep head $typical vdd 3.3 code $code]
}

# mismatch samples at the three corners, codes 16, 0 and 31
foreach {corner vdd} $fit_corners {
    foreach seed $fit_seeds {
        set head "[sample::header $corner $vdd $seed]\n$cells"
        job mc_${corner}_$seed [dict create kind codes head $head vdd $vdd codes {16 0 31}]
    }
}

set started [clock seconds]
if {$refit} {
    set results [dict create {*}[concat {*}[lmap job $jobs {list [lindex $job 0] {0 {}}}]]]
} else {
    puts "fit_trim: [llength $jobs] runs, $workers at a time, in $base"
    set results [sample::pool $jobs $workers]
}
set failed {}
dict for {name outcome} $results {
    if {[lindex $outcome 0] != 0} {
        lappend failed $name
        puts stderr "fit_trim: $name failed: [string trim [lindex $outcome 1]]"
    }
}
if {[llength $failed]} {
    puts stderr "fit_trim: [llength $failed] runs failed, nothing written"
    exit 1
}
proc result {name} {
    global base
    bench::read_file [file join $base $name result.tcl]
}

# ----------------------------------------------------------------------------
# Table and target
# ----------------------------------------------------------------------------
set table {}
for {set first 0} {$first < 32} {incr first 4} {
    set values [result table_$first]
    for {set code $first} {$code < $first + 4} {incr code} {
        lappend table [dict get $values vref_c$code]
    }
}
for {set code 1} {$code < 32} {incr code} {
    if {[lindex $table $code] <= [lindex $table $code-1]} {
        puts stderr "fit_trim: the typical table falls from code [expr {$code - 1}] to $code"
        exit 1
    }
}

# zero of V(125 C) - V(-40 C) between two neighbouring slope codes
set ends {}
foreach code $slope_codes {
    set vrefs [dict get [result slope_$code] vrefs]
    lappend ends [expr {[lindex $vrefs end] - [lindex $vrefs 0]}]
}
set zero ""
for {set i 1} {$i < [llength $slope_codes]} {incr i} {
    set low [lindex $ends $i-1]
    set high [lindex $ends $i]
    if {$low <= 0 && $high >= 0 || $low >= 0 && $high <= 0} {
        set code_low [lindex $slope_codes $i-1]
        set code_high [lindex $slope_codes $i]
        set zero [expr {$code_low + ($code_high - $code_low) * $low / ($low - $high)}]
        break
    }
}
if {$zero eq ""} {
    puts stderr "fit_trim: V(125 C) - V(-40 C) keeps its sign over codes $slope_codes: [lmap e $ends {format %.3f [expr {$e * 1e3}]}] mV"
    exit 1
}
set below [expr {int(floor($zero))}]
set fraction [expr {$zero - $below}]
set target [expr {[lindex $table $below] + $fraction * ([lindex $table [expr {min($below + 1, 31)}]] - [lindex $table $below])}]

# ----------------------------------------------------------------------------
# Step scales against the reading
# ----------------------------------------------------------------------------
# Each half of the code range scales on its own: k = (V0 - V16)/(T0 - T16)
# below code 16 and (V31 - V16)/(T31 - T16) above, each fitted as
# a + b (V16/T16 - 1) by least squares.
proc line_fit {points} {
    set count [llength $points]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set b [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    list [expr {($sy - $b * $sx) / $count}] $b
}

set middle [lindex $table 16]
set samples {}
foreach {corner vdd} $fit_corners {
    foreach seed $fit_seeds {
        set values [result mc_${corner}_$seed]
        lappend samples [list [dict get $values vref_c16] [dict get $values vref_c0] [dict get $values vref_c31]]
    }
}
set count [llength $samples]
foreach {half code column} {low 0 1 high 31 2} {
    set points [lmap sample $samples {
        set v16 [lindex $sample 0]
        list [expr {$v16 / $middle - 1}] \
            [expr {([lindex $sample $column] - $v16) / ([lindex $table $code] - $middle)}]
    }]
    set scale_$half [line_fit $points]
}

# prediction error at the end codes, in % of the reading there
set worst 0.0
foreach sample $samples {
    lassign $sample v16 v0 v31
    foreach code {0 31} measured [list $v0 $v31] half {low high} {
        lassign [set scale_$half] a b
        set k [expr {$a + $b * ($v16 / $middle - 1)}]
        set predicted [expr {$v16 + $k * ([lindex $table $code] - $middle)}]
        set worst [expr {max($worst, abs($predicted / $measured - 1) * 100)}]
    }
}

# ----------------------------------------------------------------------------
# Generated file
# ----------------------------------------------------------------------------
set lines [list \
    "# [string repeat - 76]" \
    "# trim_table.tcl  Code table, trim target and step-scale fit" \
    "# [string repeat - 76]" \
    "# Generated by scripts/fit_trim.tcl (make trim-fit); do not edit." \
    "# Table: typical corner, nominal sample, 3.3 V, 25 C. Target: the table at" \
    "# code [format %.2f $zero], where V(125 C) - V(-40 C) crosses zero between codes" \
    "# [lmap c $slope_codes {set c}] ([join [lmap e $ends {format %.3f [expr {$e * 1e3}]}] {, }] mV)." \
    "# Step scales: $count samples (seeds [lindex $fit_seeds 0] to [lindex $fit_seeds end] at tt 3.3 V, ss 2.5 V" \
    "# and ff 3.6 V); worst prediction error at codes 0 and 31 [format %.3f $worst] %." \
    "" \
    "namespace eval trim {" \
    "    variable target  [format %.6f $target]" \
    "    variable scale_low  {[format "%.5f %.5f" {*}$scale_low]}" \
    "    variable scale_high {[format "%.5f %.5f" {*}$scale_high]}" \
    "    variable table {"]
for {set code 0} {$code < 32} {incr code 8} {
    lappend lines "        [lmap v [lrange $table $code [expr {$code + 7}]] {format %.6f $v}]"
}
lappend lines "    }" "}"
deck::write [file join $root scripts lib trim_table.tcl] [join $lines \n]

puts [format "trim target %.6f V at code %.2f; step scales %.4f + %.4f and %.4f + %.4f (V16/T16 - 1); worst end-code error %.3f %%; %d s" \
    $target $zero {*}$scale_low {*}$scale_high $worst [expr {[clock seconds] - $started}]]

# ----------------------------------------------------------------------------
# curves.tcl  Curve tables of the datasheet (make curves)
# ----------------------------------------------------------------------------
# usage: tclsh scripts/curves.tcl [check] [WORKERS]

source [file join [file dirname [file normalize [info script]]] lib curve.tcl]

namespace eval curves {
    variable self    [file normalize [info script]]
    variable root    $curve::root
    variable base    [file join $root build curves]
    variable tables  [file join $root runs curves]
    variable view    [deck::ext_view]
    variable command "make curves"

    # Codes are loaded in four runs, each from code 16 on the ramp, so a
    # start at code 0 is never needed
    variable code_runs {
        {16 0 1 2 3 4 5 6 7}
        {16 8 9 10 11 12 13 14 15}
        {16 17 18 19 20 21 22 23}
        {16 24 25 26 27 28 29 30 31}
    }

    # Start-up ramps: label, ramp, transient step, stop and table grid (s)
    variable ramps {
        1us  {{1 us}  1e-6  20e-9   80e-6   0.5e-6}
        10us {{10 us} 10e-6 20e-9   80e-6   0.5e-6}
        1ms  {{1 ms}  1e-3  100e-9  1.5e-3  10e-6}
    }
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc curves::check {workers} {
    if {![string is integer -strict $workers] || $workers < 1 || $workers > 64} {
        error "WORKERS '$workers' is not a whole number from 1 to 64"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set corners [curve::corners]
    foreach name {typ slow fast} {
        if {![dict exists $corners $name]} {
            error "the limits file has no corner $name"
        }
    }
    return $corners
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

# Jobs as {name job}, the longest first.
proc curves::jobs {corners} {
    variable code_runs
    set typ [dict get $corners typ]

    set jobs {}
    foreach name {typ slow fast} {
        lappend jobs startup-$name-1ms [startup_job [dict get $corners $name] 1ms]
    }
    set index 0
    foreach codes $code_runs {
        lappend jobs codes-[incr index] [dict create kind codes corner $typ codes $codes]
    }
    foreach name {typ slow fast} {
        lappend jobs vref_temp-$name [dict create kind trim_sweep corner [dict get $corners $name]]
    }
    foreach temp {-40 125} {
        lappend jobs loop-[tag $temp] [dict create kind loop corner $typ temp $temp]
    }
    foreach name {typ slow fast} {
        set corner [dict get $corners $name]
        lappend jobs psrr-$name [dict create kind psrr corner $corner temp [dict get $corner temp]]
    }
    foreach name {typ slow fast} {
        set corner [dict get $corners $name]
        lappend jobs startup-$name-1us [startup_job $corner 1us] \
            startup-$name-10us [startup_job $corner 10us]
    }
    return $jobs
}

proc curves::startup_job {corner name} {
    variable ramps
    lassign [dict get $ramps $name] - ramp step stop grid
    dict create kind startup corner $corner temp [dict get $corner temp] \
        ramp $ramp step $step stop $stop grid $grid
}

# A temperature as it stands in a file name: -40 becomes m40.
proc curves::tag {temp} {
    string map {- m} $temp
}

# Folder and job file of each job. The trim and code jobs carry the header
# and cell lines that sample.tcl expects.
proc curves::lay_out {jobs} {
    variable base
    variable self
    set commands {}
    foreach {name job} $jobs {
        set folder [sample::folder [file join $base $name]]
        if {[dict get $job kind] in {trim_sweep codes}} {
            set corner [dict get $job corner]
            set head [sample::header [dict get $corner process] [dict get $corner vdd] 0]
            dict set job head "$head\n[sample::cells ext $folder]"
            dict set job vdd [dict get $corner vdd]
        }
        bench::write_file [file join $folder job.tcl] $job
        lappend commands [list $name [list [info nameofexecutable] $self job $folder]]
    }
    return $commands
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc curves::result {name} {
    variable base
    set path [file join $base $name result.tcl]
    if {![file isfile $path]} {
        error "job $name wrote no result (see build/curves/$name)"
    }
    bench::read_file $path
}

# Header, then one formatted line a row.
proc curves::write_table {name corner_line about figures columns pattern rows} {
    variable tables
    variable command
    variable view
    set lines [list "# $command, corner $corner_line, $view" "# $about" "# $figures" "# $columns"]
    foreach row $rows {
        lappend lines [format $pattern {*}$row]
    }
    set path [file join $tables $name.txt]
    bench::write_file $path.new [join $lines \n]
    file rename -force $path.new $path
    return [llength $rows]
}

proc curves::temp_table {name corner} {
    set result [result vref_temp-$name]
    if {[dict get $result refused]} {
        error [format "the reading %.5f V at code 16 is outside the trim range" [dict get $result v16]]
    }
    set rows [lmap temp [dict get $result temps] vref [dict get $result vrefs] {list $temp $vref}]
    write_table vref_temp-$name [curve::describe $name $corner] \
        "VREF against temperature after a one-point trim at 25 C, DC sweep from the settled state" \
        [format "trim code %d, VREF %.5f V at 25 C, box TC %.2f ppm/C" [dict get $result code] \
            [dict get $result vtrim] [dict get $result box_ppm]] \
        "temp_c  vref_v" "%6.1f  %.6f" $rows
}

proc curves::code_table {corner} {
    variable code_runs
    set vrefs {}
    set index 0
    foreach codes $code_runs {
        set result [result codes-[incr index]]
        foreach code $codes {
            dict set vrefs $code [dict get $result vref_c$code]
        }
    }
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code [dict get $vrefs $code]]
    }
    set middle [dict get $vrefs 16]
    set span [expr {[dict get $vrefs 31] - [dict get $vrefs 0]}]
    write_table vref_code-typ [curve::describe typ $corner] \
        "VREF against trim code at 25 C, each code loaded into the running part 150 us after the last" \
        [format "mean step %.3f mV, code 0 %+.2f %%, code 31 %+.2f %% from code 16 (%.5f V)" \
            [expr {$span / 31 * 1e3}] [expr {([dict get $vrefs 0] / $middle - 1) * 100}] \
            [expr {([dict get $vrefs 31] / $middle - 1) * 100}] $middle] \
        "code  vref_v" "%4d  %.6f" $rows
}

proc curves::psrr_table {name corner} {
    set result [result psrr-$name]
    set figures [dict get $result figures]
    write_table psrr-$name [curve::describe $name $corner] \
        "PSRR against frequency at code 16 and [dict get $corner temp] C, VDD through 10 Ohm, 10 pF load" \
        [format "PSRR %.1f dB at 1 kHz, %.1f dB at 100 kHz" \
            [dict get $figures psrr_1k_db] [dict get $figures psrr_100k_db]] \
        "freq_hz  psrr_db" "%.5e  %8.3f" [dict get $result rows]
}

proc curves::loop_table {temp corner} {
    set result [result loop-[tag $temp]]
    set figures [dict get $result figures]
    write_table loop-typ-[tag $temp] [curve::describe typ $corner] \
        "main loop gain and phase against frequency at code 16 and $temp C, Tian probe at VREF" \
        [format "DC gain %.1f dB, crossover %.1f kHz, phase margin %.1f deg" \
            [dict get $figures dc_gain_db] [dict get $figures crossover_khz] [dict get $figures margin_deg]] \
        "freq_hz  gain_db  phase_deg" "%.5e  %8.3f  %8.2f" [dict get $result rows]
}

proc curves::startup_table {corner_name name corner} {
    variable ramps
    lassign [dict get $ramps $name] label - - - grid
    set result [result startup-$corner_name-$name]
    set figures [dict get $result figures]
    set rows [lmap row [dict get $result rows] {
        lassign $row time supply vref
        list [expr {$time * 1e6}] $supply $vref
    }]
    write_table startup-$corner_name-$name [curve::describe $corner_name $corner] \
        "VDD and VREF from a $label supply ramp at code 16 and [dict get $corner temp] C, on a [format %g [expr {$grid * 1e6}]] us grid" \
        [format "settles to 0.1 %% of %.5f V in %.1f us from the start of the ramp, peak %.4f V" \
            [dict get $figures final_v] [dict get $figures settle_us] [dict get $figures peak_v]] \
        "time_us  vdd_v  vref_v" "%8.2f  %.5f  %.6f" $rows
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc curves::run {corners workers} {
    variable root
    variable base
    variable tables
    variable ramps
    set jobs [jobs $corners]
    deck::extracted $root
    file delete -force $base
    set commands [lay_out $jobs]

    puts "fennel_ref curves: [llength $commands] runs, $workers at a time, view ext"
    set started [clock seconds]
    sample::pool $commands $workers
    set wall [expr {[clock seconds] - $started}]

    # Tables, each written only from a complete set of runs
    file mkdir $tables
    set steps {}
    foreach name {typ slow fast} {
        lappend steps vref_temp-$name [list temp_table $name [dict get $corners $name]]
    }
    lappend steps vref_code-typ [list code_table [dict get $corners typ]]
    foreach name {typ slow fast} {
        lappend steps psrr-$name [list psrr_table $name [dict get $corners $name]]
    }
    foreach temp {-40 125} {
        lappend steps loop-typ-[tag $temp] [list loop_table $temp [dict get $corners typ]]
    }
    foreach corner_name {typ slow fast} {
        foreach name [dict keys $ramps] {
            lappend steps startup-$corner_name-$name \
                [list startup_table $corner_name $name [dict get $corners $corner_name]]
        }
    }

    set lines {}
    set failed 0
    foreach {table step} $steps {
        if {[catch {{*}$step} count]} {
            incr failed
            lappend lines [format "%-22s  NOT WRITTEN: %s" $table $count]
        } else {
            lappend lines [format "%-22s  %4d rows" $table $count]
        }
    }

    # Run times, from each job's own clock
    lappend lines ""
    foreach {name job} $jobs {
        set path [file join $base $name seconds.txt]
        set seconds [expr {[file isfile $path] ? [string trim [bench::read_file $path]] : "-"}]
        lappend lines [format "%-22s  %6s s" $name $seconds]
    }
    lappend lines "" "workers     = $workers" "wall_time_s = $wall"
    puts [join $lines \n]
    bench::write_file [file join $tables summary.txt] \
        [join [concat [list "# make curves WORKERS=$workers, [llength $commands] runs on [cores] cores" ""] $lines] \n]
    return [expr {$failed == 0}]
}

proc curves::cores {} {
    if {[catch {exec nproc} count]} {
        return "?"
    }
    return $count
}

proc curves::main {arguments} {
    # one job, run by the pool
    if {[lindex $arguments 0] eq "job" && [llength $arguments] == 2} {
        set folder [lindex $arguments 1]
        set started [clock milliseconds]
        if {[catch {curve::work $folder} message]} {
            puts stderr "curves: $message"
            return 1
        }
        bench::write_file [file join $folder seconds.txt] \
            [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
        return 0
    }

    # arguments alone, before make builds the extracted netlists
    set only_check [expr {[lindex $arguments 0] eq "check"}]
    if {$only_check} {
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] > 1} {
        puts stderr "usage: make curves \[WORKERS=8\]"
        return 2
    }
    set workers [expr {[llength $arguments] ? [lindex $arguments 0] : 8}]
    if {[catch {check $workers} corners]} {
        puts stderr "make curves: $corners"
        return 2
    }
    if {$only_check} {
        return 0
    }
    if {[catch {run $corners $workers} ok]} {
        puts stderr "make curves: $ok"
        return 1
    }
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [curves::main $argv]
}

# ----------------------------------------------------------------------------
# sample.tcl  Trim, temperature sweep and parallel runs of a sample
# ----------------------------------------------------------------------------
# A sample is one mismatch draw of the macro (or the nominal circuit). Its
# first ngspice run reads VREF at code 16 and 25 C, picks the code with
# trim::search_lines and settles at that code. The second run takes its
# operating point from the settled state and sweeps temperature in DC, from
# 25 C down to -40 C and up to 125 C, each point starting from the last.
# Both runs include the same netlist in the same order, so they draw the
# same sample; the operating point is checked against the settled state.
# The transients step at most 200 ns: at 50 ns the reading was the same to
# 1 uV and the run took 1.6 times as long.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval sample {
    variable root $bench::root

    # I_Z master of the V-to-I, saved in the sweep
    variable iz_probe {@n.xdut.xea.xmz.nsg13_hv_pmos[ids]}

    # R_nl units: the sweep copies the voltage across R_nl onto a chain of
    # the same units to read its current
    variable rnl_units 35
    variable rnl_unit  "rppd w=1u l=80u"
}

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

# Model, option and temperature lines of the project's own decks: the
# corner's libraries (statistical ones for a seed above 0) and signoff's
# transient options.
proc sample::header {corner vdd seed} {
    variable root
    set lines [list [deck::models $corner [expr {$seed > 0}]] \
        ".option seed=[expr {max($seed, 1)}] [deck::spice_options [file join $root signoff fennel_ref.toml]]" \
        ".temp 25" \
        ".param vdd=$vdd" \
        ".param vddd=[deck::corner $corner vddd]"]
    join $lines \n
}

# Include lines of the leaf cells, schematics or, for view ext, the drawn
# blocks extracted. Each extracted netlist goes in without its shorted
# dummies (bench::without_shorted), as a copy in folder.
proc sample::cells {view {folder ""}} {
    variable root
    set extracted [expr {$view eq "ext" ? [deck::extracted $root] : {}}]
    set lines {}
    foreach block {fennel_core fennel_trim fennel_ls fennel_ea fennel_startup} {
        set path [file join $root sch $block.sp]
        if {[dict exists $extracted $block]} {
            file mkdir $folder
            set path [file join $folder ${block}_without_dummies.spice]
            bench::write_file $path [bench::without_shorted [bench::read_file [dict get $extracted $block]]]
        }
        if {![file isfile $path]} {
            error "missing netlist $path"
        }
        lappend lines ".include $path"
    }
    join $lines \n
}

proc sample::macro {title head code} {
    variable root
    join [list "* $title" $head \
        ".param code = $code" \
        ".param tramp = 10u" \
        ".include [file join $root benches dut.sp]"] \n
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Reading at code 16, trim, and the settled trimmed state in trimmed.raw.
# "option temp" follows each reset, which would bring back the header's.
proc sample::trim_deck {head vdd} {
    join [list [macro "one-point trim and settle" $head 16] \
        [bench::ramped_supplies $vdd] \
        ".option method=gear" \
        ".control" \
        "option temp = 25" \
        "tran 200n 150u" \
        "meas tran v16 avg v(VREF) from=130u to=150u" \
        [trim::search_lines] \
        "if trim_refused = 0" \
        "  alterparam code = \$&trim_code" \
        "  reset" \
        "  option temp = 25" \
        "  tran 200n 150u 145u" \
        "  meas tran vtrim avg v(VREF) from=145u to=150u" \
        "  set filetype=ascii" \
        "  write trimmed.raw" \
        "end" \
        ".endc" ".end"] \n
}

# Settled state at a fixed code, 25 C, in trimmed.raw.
proc sample::settle_deck {head vdd code} {
    join [list [macro "settle at code $code" $head $code] \
        [bench::ramped_supplies $vdd] \
        ".option method=gear" \
        ".control" \
        "option temp = 25" \
        "tran 200n 150u 145u" \
        "meas tran vtrim avg v(VREF) from=145u to=150u" \
        "set filetype=ascii" \
        "write trimmed.raw" \
        ".endc" ".end"] \n
}

# VREF at each of a list of codes, 25 C, in one transient: the first code
# from the supply ramp, each further one loaded 150 us after the last
# through the register's 10 kOhm, as a tester loads a code into a running
# part. A restart at each code was avoided because a start from the ramp
# at code 0 fell to the zero state in one sample at ff (doc/failures.rst,
# section 25).
proc sample::codes_deck {head vdd codes} {
    variable root
    set span 150e-6
    set lines [list "* VREF at codes $codes" $head \
        ".include [file join $root benches macro.sp]" \
        [bench::ramped_supplies $vdd]]
    for {set bit 0} {$bit < 5} {incr bit} {
        set points ""
        set time 0.0
        set level 0
        foreach code $codes {
            set next [expr {($code >> $bit) & 1 ? "{vddd}" : "0"}]
            if {$time == 0.0} {
                append points "0 0 10u $next"
            } else {
                append points [format " %g %s %g %s" $time $level [expr {$time + 1e-9}] $next]
            }
            set level $next
            set time [expr {$time + $span}]
        }
        lappend lines "VCODE$bit code${bit}_s 0 PWL($points)" "RCODE$bit code${bit}_s CODE$bit 10k"
    }
    lappend lines ".option method=gear" ".control" "option temp = 25" \
        "tran 200n [format %g [expr {$span * [llength $codes]}]]"
    set time $span
    foreach code $codes {
        lappend lines [format "meas tran vref_c%d avg v(VREF) from=%g to=%g" $code [expr {$time - 20e-6}] $time]
        set time [expr {$time + $span}]
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# DC temperature sweep from the settled state at a code.
proc sample::sweep_deck {head vdd code settled} {
    variable iz_probe
    variable rnl_units
    variable rnl_unit
    set lines [list [macro "temperature sweep at code $code" $head $code] \
        "VSUP   VDD   0  DC $vdd" \
        "VSUPD  VDDD  0  DC {vddd}" \
        "" \
        "* R_nl current: the voltage across R_nl copied onto a chain of its units" \
        "ERNL   rnl_0  0  xdut.IQ3 xdut.STOP 1"]
    for {set i 1} {$i <= $rnl_units} {incr i} {
        set to [expr {$i == $rnl_units ? "rnl_end" : "rnl_$i"}]
        lappend lines "XRNLP_$i rnl_[expr {$i - 1}] $to 0 $rnl_unit"
    }
    lappend lines "VRNL   rnl_end  0  0" \
        ".save v(VREF) v(xdut.IQ3) v(xdut.STOP) i(VRNL) $iz_probe" \
        ".option gmin=1e-12" \
        [bench::nodesets $settled] \
        ".control" \
        "option temp = 25" \
        "op" \
        "let vref_op = v(VREF)" \
        "print vref_op" \
        "dc temp 25 -40 -5" \
        "wrdata cold.txt v(VREF) $iz_probe i(VRNL)" \
        "dc temp 25 125 5" \
        "wrdata hot.txt v(VREF) $iz_probe i(VRNL)" \
        ".endc" ".end"
    join $lines \n
}

# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------

# Runs a deck in folder (which holds its .spiceinit) and returns its log.
proc sample::run {folder name text} {
    deck::write [file join $folder $name.sp] $text
    set status [deck::run $folder $name.sp $name.log]
    set log [bench::read_file [file join $folder $name.log]]
    # a refused trim is a result here, not a fault (trim_refused says so)
    set fault [bench::fault [regsub -all -line {^ERROR: reading .* is outside the trim range$} $log {}]]
    if {$status != 0 || $fault ne ""} {
        error "ngspice run $name failed: $fault (see [file join $folder $name.log])"
    }
    return $log
}

# Rows {temp vref iz irnl} of the two DC sweeps, from -40 to 125 C.
proc sample::sweep_rows {folder} {
    set rows {}
    foreach {file order} {cold decreasing hot increasing} {
        set table [measure::read_table [file join $folder $file.txt]]
        # wrdata gives a scale column before each vector
        if {[llength [lindex $table 0]] != 6} {
            error "$file.txt does not hold VREF, I_Z and the R_nl current"
        }
        set part [lmap row $table {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5]}]
        if {$order eq "decreasing"} {
            set part [lreverse $part]
        } else {
            set part [lrange $part 1 end]
        }
        lappend rows {*}$part
    }
    return $rows
}

# Trim and sweep of one sample in folder; head holds the header and cell
# include lines. Returns a dict of figures, with refused 1 and no sweep for
# a reading outside the trim range.
proc sample::trim_and_sweep {folder head vdd} {
    set log [run $folder trim [trim_deck $head $vdd]]
    set values [bench::values $log]
    set result [dict create v16 [bench::value $values v16] \
        refused [expr {int([bench::value $values trim_refused])}]]
    if {[dict get $result refused]} {
        return $result
    }
    set code [expr {int([bench::value $values trim_code])}]
    dict set result code $code
    dict set result vpred [bench::value $values trim_vpred]
    dict set result vtrim [bench::value $values vtrim]
    return [dict merge $result [sweep $folder $head $vdd $code $result]]
}

# The DC sweep from trimmed.raw at code, checked against the reading vtrim
# of result. Returns the sweep's figures.
proc sample::sweep {folder head vdd code result} {
    set settled [bench::last_point [file join $folder trimmed.raw]]
    set values [bench::values [run $folder sweep [sweep_deck $head $vdd $code $settled]]]
    bench::same_state $values $settled
    # a second draw would move VREF by millivolts, not microvolts
    set moved [expr {abs([bench::value $values vref_op] - [dict get $result vtrim])}]
    if {$moved > 3e-4} {
        error "operating point VREF moved [format %.3f [expr {$moved * 1e3}]] mV from the trimmed reading: not the same sample"
    }

    set rows [sweep_rows $folder]
    set temps [lmap row $rows {lindex $row 0}]
    set vrefs [lmap row $rows {lindex $row 1}]
    foreach vref $vrefs temp $temps {
        if {$vref < 1.0 || $vref > 1.4} {
            error "VREF [format %.4f $vref] V at $temp C in the sweep: not the running state"
        }
    }
    set cold [lindex $rows 0]
    set hot [lindex $rows end]
    dict set result temps $temps
    dict set result vrefs $vrefs
    dict set result box_ppm [measure::box_tc $temps $vrefs]
    dict set result bow_ppm [measure::bow_tc $temps $vrefs]
    dict set result slope_uv [expr {[measure::slope_at $temps $vrefs 25] * 1e6}]
    dict set result iz_cold [expr {abs([lindex $cold 2])}]
    dict set result iz_hot [expr {abs([lindex $hot 2])}]
    dict set result rnl_cold [expr {[lindex $cold 3] / abs([lindex $cold 2])}]
    dict set result rnl_hot [expr {[lindex $hot 3] / abs([lindex $hot 2])}]
    return $result
}

# ----------------------------------------------------------------------------
# Parallel runs
# ----------------------------------------------------------------------------

# Runs jobs, each {name command-list}, at most workers at a time, and
# prints a line as each ends. Returns a dict from name to {status output}.
proc sample::pool {jobs workers} {
    variable pool_done
    variable pool_results
    set pool_results {}
    set pool_done 0
    set total [llength $jobs]
    set running 0
    set queue $jobs
    set started [clock milliseconds]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $workers} {
            set queue [lassign $queue job]
            lassign $job name command
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list sample::pool_read $channel $name]
            dict set pool_results $name [list running ""]
            incr running
        }
        vwait sample::pool_done
        incr running -1
        set name [lindex $pool_done 1]
        lassign [dict get $pool_results $name] status output
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set done [llength [lsearch -all -not -index 0 [dict values $pool_results] running]]
        puts [format "  \[%2d/%d\] %-24s %s  %6.1f s" $done $total $name \
            [expr {$status == 0 ? "done" : "FAILED"}] $seconds]
        flush stdout
    }
    return $pool_results
}

proc sample::pool_read {channel name} {
    variable pool_results
    variable pool_done
    append text [read $channel]
    lassign [dict get $pool_results $name] status output
    dict set pool_results $name [list running "$output$text"]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message]
        lassign [dict get $pool_results $name] - output
        if {$status} {
            append output "\n$message"
        }
        dict set pool_results $name [list $status $output]
        set pool_done [list [clock milliseconds] $name]
    }
}

# A folder for one run, emptied, with the kit's .spiceinit.
proc sample::folder {path} {
    file delete -force $path
    file mkdir $path
    deck::write [file join $path .spiceinit] [deck::spiceinit]
    return $path
}

# ----------------------------------------------------------------------------
# Worker
# ----------------------------------------------------------------------------

# tclsh sample.tcl FOLDER runs the job in FOLDER/job.tcl (a dict with kind,
# head, vdd and for kind codes a list of codes) and writes result.tcl.
proc sample::work {folder} {
    set job [bench::read_file [file join $folder job.tcl]]
    set head [dict get $job head]
    set vdd [dict get $job vdd]
    switch -- [dict get $job kind] {
        trim_sweep {
            set result [trim_and_sweep $folder $head $vdd]
        }
        settle_sweep {
            set code [dict get $job code]
            set values [bench::values [run $folder settle [settle_deck $head $vdd $code]]]
            set result [dict create code $code vtrim [bench::value $values vtrim]]
            set result [dict merge $result [sweep $folder $head $vdd $code $result]]
        }
        codes {
            set codes [dict get $job codes]
            set values [bench::values [run $folder codes [codes_deck $head $vdd $codes]]]
            set result {}
            foreach code $codes {
                set vref [bench::value $values vref_c$code]
                if {$vref < 1.0 || $vref > 1.4} {
                    error "VREF [format %.4f $vref] V at code $code: not the running state"
                }
                dict set result vref_c$code $vref
            }
        }
        default {
            error "unknown job kind [dict get $job kind]"
        }
    }
    bench::write_file [file join $folder result.tcl] $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sample.tcl FOLDER"
        exit 2
    }
    if {[catch {sample::work [lindex $argv 0]} message]} {
        puts stderr "sample: $message"
        exit 1
    }
}

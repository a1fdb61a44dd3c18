# ----------------------------------------------------------------------------
# bench.tcl  Shared steps of the command testbenches
# ----------------------------------------------------------------------------
# Command benches run under signoff, which sets SIGNOFF_HEADER (models,
# temperature, seed), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (the run
# folder) and SPICE_USERINIT_DIR.

package require Tcl 8.6

namespace eval bench {
    variable scripts [file dirname [file normalize [info script]]]
    variable root    [file dirname [file dirname $scripts]]
}

source [file join $bench::scripts measure.tcl]

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc bench::folder {} {
    setting SIGNOFF_DIR
}

proc bench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

# First and last index of subcircuit cell, .subckt to .ends, in a netlist.
proc bench::subckt_span {text cell} {
    set pattern "(?iw)^\\.subckt\\s+$cell\\s.*?^\\.ends\[^\\n\]*"
    if {![regexp -indices $pattern $text span]} {
        error "no subcircuit $cell in the netlist"
    }
    return $span
}

# The leaf cells as signoff gives them, with edits applied to one subcircuit.
# Each edit is {instance pin-index new-net}, and extra lines go before .ends.
proc bench::edited_cells {cell edits extra} {
    set text [read_file [setting SIGNOFF_NETLIST]]
    lassign [subckt_span $text $cell] first last
    set body [string range $text $first $last]

    foreach edit $edits {
        lassign $edit instance pin net
        set lines {}
        set found 0
        foreach line [split $body \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string equal -nocase [lindex $words 0] $instance]} {
                set words [lreplace $words $pin $pin $net]
                set line [join $words " "]
                set found 1
            }
            lappend lines $line
        }
        if {!$found} {
            error "no instance $instance in $cell"
        }
        set body [join $lines \n]
    }

    set body [regsub {(?im)^(\.ends[^\n]*)$} $body "[join $extra \n]\n\\1"]
    string replace $text $first $last $body
}

# The leaf cells as signoff gives them (or the netlist text given), with the
# instances of one subcircuit whose names match a glob pattern left out. It
# fails if none match.
proc bench::without_instances {cell pattern {text ""}} {
    if {$text eq ""} {
        set text [read_file [setting SIGNOFF_NETLIST]]
    }
    lassign [subckt_span $text $cell] first last
    set lines {}
    set dropped 0
    foreach line [split [string range $text $first $last] \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {$name ne "" && [string match -nocase $pattern $name]} {
            incr dropped
            continue
        }
        lappend lines $line
    }
    if {$dropped == 0} {
        error "no instance matching $pattern in $cell"
    }
    string replace $text $first $last [join $lines \n]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc bench::run {name deck} {
    set folder [folder]
    set path [file join $folder $name.sp]
    write_file $path $deck
    set log [file join $folder $name.log]

    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$ngspice -b $name.sp > $log 2>@1}]
    } finally {
        cd $here
    }
    set text [read_file $log]
    set fault [fault $text]
    if {$status != 0 || $fault ne ""} {
        error "ngspice run $name failed: $fault (see $log)"
    }
    return $text
}

# The first line of an ngspice log that reports a fault, or "". ngspice
# keeps going after many faults, so its log is searched as well as its
# exit status.
proc bench::fault {text} {
    set found [regexp -line -inline {^.*(?:Error|ERROR|error:|Timestep too small|simulation\(s\) aborted|failed!).*$} $text]
    string trim [lindex $found 0]
}

# Fails when a d_cosim run left the register idle. A second analysis in one
# ngspice process finds the Icarus run spent, and d_cosim then only warns
# while its outputs stay where they were.
proc bench::cosim_ran {log} {
    if {[regexp -line {^.*(?:mismatched XSPICE/co-simulator|can not be reused).*$} $log line]} {
        error "d_cosim did not run the register: [string trim $line]"
    }
}

# Every 'name = number' line of a log, the last value winning.
proc bench::values {text} {
    set found {}
    foreach {line name value} [regexp -all -line -inline {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)} $text] {
        if {[measure::finite $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc bench::value {values name} {
    if {![dict exists $values $name]} {
        error "the run printed no value of $name"
    }
    dict get $values $name
}

# Supplies ramped from zero in 10 us, VDD through 1 Ohm.
proc bench::ramped_supplies {vdd} {
    join [list \
        "VSUP   vdd_s   0  PWL(0 0 10u $vdd)" \
        "RSUP   vdd_s   VDD  1" \
        "VSUPD  vddd_s  0  PWL(0 0 10u {vddd})" \
        "RSUPD  vddd_s  VDDD  10"] \n
}

# ----------------------------------------------------------------------------
# Settled operating point
# ----------------------------------------------------------------------------

# Deck lines that load the models and the given cell netlist, then the macro,
# its code inputs and load, for a code and a supply.
proc bench::preamble {title cells code} {
    variable root
    return [join [list \
        "* $title" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include $cells" \
        ".param code = $code" \
        ".param tramp = 10u" \
        ".include [file join $root benches dut.sp]"] \n]
}

# Start-up from a supply ramp, then the settled node voltages as a dict. The
# operating point of a later AC run is seeded from these, so it lands on the
# running state and never on the zero-current one. Every node of the last
# time point is kept, latches and gate lines included, from an ASCII raw
# file of the settled end of the run. A VREF outside the window {low high}
# (V) means the reference did not start.
proc bench::settle {name cells code vdd {window {1.14 1.26}}} {
    set raw $name.raw
    set lines [list [preamble "$name, settling" $cells $code] \
        [ramped_supplies $vdd] \
        ".option method=gear" \
        ".control" \
        "tran 50n 150u 149.9u 50n" \
        "set filetype=ascii" \
        "write $raw" \
        ".endc" ".end"]
    run $name [join $lines \n]
    set settled [last_point [file join [folder] $raw]]

    if {![dict exists $settled vref]} {
        error "the settling run $name wrote no VREF"
    }
    lassign $window low high
    set vref [dict get $settled vref]
    if {$vref < $low || $vref > $high} {
        error "VREF settled at [format %.4f $vref] V, outside $low to $high V: no start-up"
    }
    return $settled
}

# Node voltages at the last point of an ngspice ASCII raw file, as a dict
# from lower-case node name to volts. Device-internal nodes (names with #)
# and currents are left out.
proc bench::last_point {path} {
    if {![file isfile $path]} {
        error "last_point: no file $path"
    }
    set text [read_file $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] ||
        ![regexp -indices {\nVariables:\n} $text vars] ||
        ![regexp -indices {\nValues:\n} $text vals]} {
        error "last_point: $path is not an ASCII raw file"
    }
    set names {}
    foreach line [split [string range $text [lindex $vars 1] [lindex $vals 0]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 3} {
            lappend names [lindex $words 1]
        }
    }
    if {[llength $names] != $count} {
        error "last_point: $path lists [llength $names] of $count variables"
    }
    set numbers [regexp -all -inline {\S+} [string range $text [lindex $vals 1] end]]
    # each point is its index followed by one value a variable
    set width [expr {$count + 1}]
    if {[llength $numbers] < $width || [llength $numbers] % $width != 0} {
        error "last_point: $path has a partial point"
    }
    set last [lrange $numbers end-[expr {$count - 1}] end]
    set settled {}
    foreach name $names value $last {
        if {[regexp {^v\(([^#()]+)\)$} $name -> node]} {
            if {![measure::finite $value]} {
                error "last_point: $node is '$value' in $path"
            }
            dict set settled [string tolower $node] $value
        }
    }
    return $settled
}

# The index of the subcircuit name among the words of a netlist line, or -1
# if the line is no X instance: the name comes before the first parameter,
# after the pins.
proc bench::subckt_word {words} {
    if {![string match -nocase x* [lindex $words 0]]} {
        return -1
    }
    set first [lsearch -glob $words *=*]
    expr {($first < 0 ? [llength $words] : $first) - 1}
}

# A netlist without its shorted dummies: instances of a subcircuit with
# every pin on one net, such as the extracted core's dummy npn13G2 ring.
# They carry no current and no signal, but at zero power the HBT's
# self-heating node gave NaN, and the seeded operating point of the AC and
# DC decks on the extracted core stopped with "timestep too small"
# (doc/failures.rst, section 23).
proc bench::without_shorted {text} {
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [subckt_word $words]
        if {$name > 0} {
            set pins [lrange $words 1 [expr {$name - 1}]]
            if {[llength $pins] >= 2 && [llength [lsort -unique $pins]] == 1} {
                continue
            }
        }
        lappend lines $line
    }
    join $lines \n
}

# Deck lines of an operating point seeded from a settled ramp, up to and
# including the op inside .control, which prints vref_op for same_state.
proc bench::seeded_op {settled {options "gmin=1e-12"}} {
    set lines [list ".option $options" [nodesets $settled]]
    join [concat $lines [list ".control" "op" "let vref_op = v(VREF)" "print vref_op"]] \n
}

# The cells of an AC deck, written into the run folder from the cells file:
# the whole circuit as built, start-up included, less only the shorted
# dummies (instances with every pin on one net), which carry no current
# and no signal but gave NaN in the operating point (doc/failures.rst,
# section 23). Returns the file's path.
proc bench::ac_cells {cells} {
    set path [file join [folder] cells_ac.spice]
    write_file $path [without_shorted [read_file $cells]]
    return $path
}

# Supply rejection deck at code 16, VDD through 10 Ohm, with the measures
# at 1 kHz and 100 kHz; extra lines follow the measures. The seeded
# operating point's lines and the cells come last, as seeded_run gives them.
proc bench::psrr_deck {vdd extra op_lines cells} {
    join [concat [list [preamble "supply rejection" $cells 16] \
        "VSUP   vdd_s  0  DC $vdd AC 1" \
        "RSUP   vdd_s  VDD  10" \
        "VSUPD  VDDD   0  DC {vddd}" \
        $op_lines \
        "ac dec 20 10 10meg" \
        "let rejection = -db(v(VREF)/v(VDD))" \
        "meas ac psrr_1k_db find rejection at=1k" \
        "meas ac psrr_100k_db find rejection at=100k"] \
        $extra [list ".endc" ".end"]] \n
}

# Runs an AC deck whose operating point is seeded from settled, and returns
# its values once the operating point is the settled state. make_deck is a
# command prefix that takes the seeded_op lines and a cells file. The cells
# are the whole circuit (bench::ac_cells): no instance of the start-up is
# left out and no source or keeper sits on a node of the macro (design
# review D4). The op is tried at the transient's own gmin of 1e-15 S, then
# the same with the HBTs' self-heating off, then at 1e-13 S, at 1e-15 S with
# tighter pivoting, and at 1e-12 S and 1e-10 S. With the slow corner's
# wcs HBTs, Newton from the seeds can stop on a NaN in the HBTs'
# temperature limiting, and which try converges changes with seeds that
# differ by microvolts (doc/failures.rst, sections 13, 33 and 37). An HBT
# of the core dissipates under 1 uW, a few mK, so the try without
# self-heating linearises the same state, and same_state holds it to the
# settled VREF like every other try. Each try
# runs its operating point alone first, in a deck that quits after it,
# because a failed op is retried by every AC run of a deck, each time for
# minutes (doc/failures.rst, section 24). A line of the bench's output
# names the try that made the figures.
proc bench::seeded_run {name make_deck settled cells} {
    set pivots "pivtol=1e-15 pivrel=1e-5"
    set tries [list \
        g1e-15  "gmin=1e-15"         heated \
        g1e-15n "gmin=1e-15"         unheated \
        g1e-13  "gmin=1e-13"         heated \
        g1e-15p "gmin=1e-15 $pivots" heated \
        g1e-12  "gmin=1e-12"         heated \
        g1e-10  "gmin=1e-10"         heated]

    set failures {}
    foreach {label options heating} $tries {
        if {$heating eq "heated"} {
            set try_cells $cells
            set what $options
        } else {
            set try_cells [without_self_heating $cells]
            set what "$options, HBT self-heating off"
        }
        set op_lines [seeded_op $settled $options]
        set op_only [{*}$make_deck "$op_lines\nquit 0" $try_cells]
        set deck [{*}$make_deck $op_lines $try_cells]
        if {[catch {values [run ${name}_${label}_op $op_only]} values] ||
            [catch {same_state $values $settled} values]} {
            lappend failures "$what: $values"
            continue
        }
        if {[catch {values [run ${name}_$label $deck]} values]} {
            lappend failures "$what: $values"
            continue
        }
        if {[catch {same_state $values $settled} message]} {
            lappend failures "$what: $message"
            continue
        }
        puts "$name: operating point of the whole circuit ($what)"
        return $values
    }
    error "no operating point of $name is the settled state: [join $failures {; }]"
}

# A copy of a cells file beside it whose npn13G2 instances carry selft=0,
# for the operating-point try without self-heating. Returns its path.
proc bench::without_self_heating {cells} {
    set lines {}
    set count 0
    foreach line [split [read_file $cells] \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [subckt_word $words]
        if {$name > 0 && [string equal -nocase [lindex $words $name] npn13g2]} {
            append line " selft=0"
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "without_self_heating: no npn13G2 instance in $cells"
    }
    set path "[file rootname $cells]_unheated.spice"
    write_file $path [join $lines \n]
    return $path
}

proc bench::nodesets {settled} {
    set lines {}
    dict for {node volts} $settled {
        lappend lines ".nodeset v($node)=$volts"
    }
    join $lines \n
}

# Checks after an operating point that it is the settled state.
# The states to tell apart lie 0.3 V and more apart (the zero state, the
# low balance near 0.6 V, the start-up's clamp); 5 mV allows the op at gmin
# 1e-10 S, 1.8 mV from the ramp's end at the slow corner, 125 C.
proc bench::same_state {values settled} {
    set op [value $values vref_op]
    set settled_vref [dict get $settled vref]
    if {abs($op - $settled_vref) > 5e-3} {
        error "operating point VREF [format %.4f $op] V is not the settled [format %.4f $settled_vref] V"
    }
}

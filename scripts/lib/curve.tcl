# ----------------------------------------------------------------------------
# curve.tcl  Runs behind the datasheet curves
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] sample.tcl]

namespace eval curve {
    variable root   $sample::root
    variable limits [file join $root signoff fennel_ref.limits.toml]
    variable blocks {fennel_core fennel_trim fennel_ls fennel_ea fennel_startup}

    # Main loop cut between the output stage drains and VREF, as in
    # benches/loop_bench.tcl
    variable loop_edits  {{XMPU 1 out_loop} {XMSKC 1 out_loop}}
    variable loop_probes {
        "VPMAIN VREF out_loop DC 0 AC {vzmain}"
        "IPMAIN 0 VREF DC 0 AC {izmain}"
    }
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The [[corner]] tables of the limits file, as a dict from corner name to a
# dict of process, vdd, temp, passives and vddd. The decks take their model
# sections from deck.tcl, so each corner must agree with it.
proc curve::corners {} {
    variable limits
    set tables {}
    set inside 0
    foreach line [split [bench::read_file $limits] \n] {
        if {[regexp {^\s*\[\[?\s*([\w.]+)\s*\]} $line -> table]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$table eq "corner"}]
            set current {}
            continue
        }
        if {$inside && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set current $key [string trim $value {"}]
        }
    }
    if {$inside} {
        lappend tables $current
    }

    set corners {}
    foreach table $tables {
        set name [dict get $table name]
        set process [dict get $table process]
        if {![regexp {vddd\s*=\s*([0-9.eE+-]+)} [dict get $table params] -> vddd]} {
            error "corner $name of $limits gives no vddd"
        }
        set passives typ
        foreach key {res cap hbt} {
            set kind [expr {[dict exists $table $key] ? [dict get $table $key] : "typ"}]
            if {"${key}_$kind" ne [deck::corner $process $key]} {
                error "corner $name has $key $kind in $limits, but deck.tcl gives [deck::corner $process $key] to $process"
            }
            set passives $kind
        }
        if {$vddd != [deck::corner $process vddd]} {
            error "corner $name has vddd $vddd in $limits, but deck.tcl gives [deck::corner $process vddd] to $process"
        }
        dict set corners $name [dict create process $process vdd [dict get $table vdd] \
            temp [dict get $table temp] passives $passives vddd $vddd]
    }
    return $corners
}

# A corner as it stands in a table header.
proc curve::describe {name corner} {
    dict with corner {
        format "%s (%s, %s passives, VDD %s V, VDDD %s V)" $name $process $passives $vdd $vddd
    }
}

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

# Header and cell files of a job in its folder, and the variables that the
# bench procedures read. The cells are the schematics with the drawn
# blocks extracted, as signoff gives them.
proc curve::prepare {folder job} {
    variable root
    variable blocks
    set corner [dict get $job corner]
    set header [file join $folder header.spice]
    set head [sample::header [dict get $corner process] [dict get $corner vdd] 0]
    bench::write_file $header [regsub -line {^\.temp .*$} $head ".temp [dict get $job temp]"]

    set extracted [deck::extracted $root]
    set text ""
    foreach block $blocks {
        set path [file join $root sch $block.sp]
        if {[dict exists $extracted $block]} {
            set path [dict get $extracted $block]
        }
        append text [bench::read_file $path] \n
    }
    set cells [file join $folder cells.spice]
    bench::write_file $cells $text

    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $cells
    set ::env(SPICE_USERINIT_DIR) $folder
    return $cells
}

# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

# Rows {frequency dB} at code 16, VDD through 10 Ohm.
proc curve::psrr {folder job} {
    set cells [prepare $folder $job]
    set vdd [dict get $job corner vdd]
    set settled [bench::settle psrr_settle $cells 16 $vdd]

    set values [bench::seeded_run psrr_ac \
        [list bench::psrr_deck $vdd [list "wrdata psrr.txt rejection"]] $settled [bench::ac_cells $cells]]

    set rows [lmap row [measure::read_table [file join $folder psrr.txt]] {lrange $row 0 1}]
    dict create rows $rows figures [dict create \
        psrr_1k_db   [bench::value $values psrr_1k_db] \
        psrr_100k_db [bench::value $values psrr_100k_db]]
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

# Voltage injection, then current injection, combined into the loop gain.
proc curve::loop_deck {vdd op_lines cells} {
    join [list [bench::preamble "main loop gain against frequency" $cells 16] \
        "VSUP   VDD   0  DC $vdd" \
        "VSUPD  VDDD  0  DC {vddd}" \
        $op_lines \
        "alterparam vzmain=1" \
        "alterparam izmain=0" \
        "reset" \
        "ac dec 20 10 100meg" \
        "let voltage_ratio = -v(xdut.xea.out_loop)/v(VREF)" \
        "set voltage_plot = \"\$curplot\"" \
        "alterparam vzmain=0" \
        "alterparam izmain=1" \
        "reset" \
        "ac dec 20 10 100meg" \
        "let current_ratio = i(v.xdut.xea.vpmain)/(1 - i(v.xdut.xea.vpmain))" \
        "let tv = {\$voltage_plot}.voltage_ratio" \
        "let loop = (tv*current_ratio - 1)/(2 + tv + current_ratio)" \
        "let gain_db = db(loop)" \
        "let phase_deg = 180/pi*cph(loop)" \
        "meas ac dc_gain_db find gain_db at=10" \
        "meas ac dc_phase find phase_deg at=10" \
        "meas ac crossover when gain_db=0 fall=1" \
        "meas ac crossover_phase find phase_deg when gain_db=0 fall=1" \
        "wrdata loop.txt gain_db phase_deg" \
        ".endc" ".end"] \n
}

# Rows {frequency dB degrees} of the main loop at code 16. The phase is 0
# at DC for negative feedback, so the margin is 180 plus the phase at the
# crossover, folded into -180 to 180 first.
proc curve::loop {folder job} {
    variable loop_edits
    variable loop_probes
    prepare $folder $job
    set vdd [dict get $job corner vdd]
    set parameters ".param vzmain=0 izmain=0"
    set probed [bench::edited_cells fennel_ea $loop_edits $loop_probes]
    set cells [file join $folder cells_probed.spice]
    bench::write_file $cells "$parameters\n$probed"
    set settled [bench::settle loop_settle $cells 16 $vdd]

    set values [bench::seeded_run loop_ac [list curve::loop_deck $vdd] $settled [bench::ac_cells $cells]]

    set dc_phase [bench::value $values dc_phase]
    if {abs($dc_phase) >= 90} {
        error "the main loop has positive DC feedback ([format %.1f $dc_phase] deg at 10 Hz)"
    }
    set folded [expr {fmod([bench::value $values crossover_phase] + 540.0, 360.0) - 180.0}]
    set rows [lmap row [measure::read_table [file join $folder loop.txt]] {
        list [lindex $row 0] [lindex $row 1] [lindex $row 3]
    }]
    dict create rows $rows figures [dict create \
        dc_gain_db    [bench::value $values dc_gain_db] \
        crossover_khz [expr {[bench::value $values crossover] / 1e3}] \
        margin_deg    [expr {180.0 + $folded}]]
}

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

# VDD and the code bits ramp together; VDDD takes at most 10 us, as in
# benches/slowramp.sp.
proc curve::startup_deck {header cells vdd ramp step stop} {
    variable root
    set supply_ramp [expr {min($ramp, 10e-6)}]
    join [list "* start-up on a [format %g $ramp] s supply ramp" \
        ".include $header" \
        ".include $cells" \
        ".param code = 16" \
        ".param tramp = [format %g $ramp]" \
        ".include [file join $root benches dut.sp]" \
        "VSUP   vdd_s   0  PWL(0 0 [format %g $ramp] $vdd)" \
        "RSUP   vdd_s   VDD  1" \
        "VSUPD  vddd_s  0  PWL(0 0 [format %g $supply_ramp] {vddd})" \
        "RSUPD  vddd_s  VDDD  10" \
        ".save v(VREF) v(VDD)" \
        ".option method=gear" \
        ".control" \
        "tran [format %g $step] [format %g $stop]" \
        "wrdata startup.txt v(VREF) v(VDD)" \
        ".endc" ".end"] \n
}

# Linear interpolation of a waveform at time t; times are increasing.
proc curve::at {times values t} {
    set last [expr {[llength $times] - 1}]
    set low 0
    set high $last
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$t >= [lindex $times $last]} {
        return [lindex $values $last]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t1 [lindex $times $low]
    set t2 [lindex $times $high]
    set v1 [lindex $values $low]
    set v2 [lindex $values $high]
    expr {$t2 > $t1 ? $v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1) : $v2}
}

# Rows {time VDD VREF} on a grid of the given spacing, from a transient of
# the given step. The figures come from the full record: the final value
# over its last tenth, the settling time to 0.1 % from the start of the ramp
# and the peak.
proc curve::startup {folder job} {
    set cells [prepare $folder $job]
    set vdd [dict get $job corner vdd]
    dict with job {
        set deck [startup_deck $::env(SIGNOFF_HEADER) $cells $vdd $ramp $step $stop]
    }
    bench::run startup $deck

    set times {}
    set vrefs {}
    set supplies {}
    foreach row [measure::read_table [file join $folder startup.txt]] {
        lassign $row time vref - supply
        # ngspice can repeat a time point at a breakpoint
        if {[llength $times] && $time <= [lindex $times end]} {
            continue
        }
        lappend times $time
        lappend vrefs $vref
        lappend supplies $supply
    }
    set stop [dict get $job stop]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "the transient stopped at [lindex $times end] s of $stop s"
    }
    set final [measure::average $times $vrefs [expr {$stop * 0.9}] $stop]
    if {$final < 1.14 || $final > 1.26} {
        error "VREF ends at [format %.4f $final] V, outside 1.14 to 1.26 V: no start-up"
    }
    set settle [measure::settle_time $times $vrefs $final 1e-3 0.0]

    set grid [dict get $job grid]
    set rows {}
    for {set i 0} {$i * $grid <= $stop * (1 + 1e-9)} {incr i} {
        set t [expr {$i * $grid}]
        set row [list $t]
        foreach values [list $supplies $vrefs] {
            # the supplies start at zero, which the run gives as -1e-80 or so
            set value [at $times $values $t]
            lappend row [expr {abs($value) < 1e-9 ? 0.0 : $value}]
        }
        lappend rows $row
    }
    dict create rows $rows figures [dict create \
        final_v   $final \
        settle_us [expr {$settle * 1e6}] \
        peak_v    [tcl::mathfunc::max {*}$vrefs]]
}

# ----------------------------------------------------------------------------
# Worker
# ----------------------------------------------------------------------------

# Runs the job in folder/job.tcl and writes folder/result.tcl. The trim
# and code jobs are sample.tcl's own.
proc curve::work {folder} {
    set job [bench::read_file [file join $folder job.tcl]]
    set kind [dict get $job kind]
    if {$kind in {trim_sweep codes}} {
        sample::work $folder
        return
    }
    if {$kind ni {psrr loop startup}} {
        error "unknown job kind $kind"
    }
    bench::write_file [file join $folder result.tcl] [$kind $folder $job]
}

# ----------------------------------------------------------------------------
# model_trim.tcl  Trim yield of many parts, from the model (make model-trim)
# ----------------------------------------------------------------------------
# usage: tclsh scripts/model_trim.tcl CORNER VDD SEED [PARTS] [DRAWS] [WORKERS]
#
# The block runs of the model bench are repeated with mismatch at seeds
# SEED to SEED+DRAWS-1. A part takes its npn law and arrays, its resistors
# and its amplifier from three draws picked at random, since the blocks'
# mismatch is independent. Each part is read at code 16 and 25 C, trimmed
# by the procedure of make trim, and swept from -40 to 125 C at its code.
# Every figure comes from the model, not from the transistors.

source [file join [file dirname [file normalize [info script]]] model_check.tcl]
source [file join [file dirname [file normalize [info script]]] mc.tcl]

namespace eval model_trim {
    variable root $model::root
    variable chunk 1000
    variable groups {
        npn       {vg0 vbe0 eta nf nft i0 isub0 esub n1 n2 n3}
        resistors {r1 r2 ra rup rlow rnl rtc1 rtc2 rseg stc1 stc2 tap0 tapstep}
        amplifier {vos0 vos1 vos2 vosdd g30 g31 g32 g3dd}
    }
    # trim_accuracy and tc_box of the specification
    variable error_limit 0.3
    variable box_limit   30
}

proc model_trim::check {corner vdd seed parts draws workers} {
    if {$corner ni {tt ss ff}} {
        error "unknown corner '$corner' (tt, ss or ff)"
    }
    if {![measure::finite $vdd] || $vdd < 2.5 || $vdd > 3.6} {
        error "VDD '$vdd' is not a supply from 2.5 to 3.6 V"
    }
    foreach {name value low} [list SEED $seed 1 PARTS $parts 1 DRAWS $draws 2 WORKERS $workers 1] {
        if {![string is integer -strict $value] || $value < $low} {
            error "$name '$value' is not a whole number of at least $low"
        }
    }
}

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

# Parameter sets of the parts: each group from a draw picked at random.
proc model_trim::parts {draws count seed} {
    variable groups
    expr {srand($seed)}
    set parts {}
    for {set i 0} {$i < $count} {incr i} {
        set params {}
        dict for {group names} $groups {
            set draw [lindex $draws [expr {int(rand() * [llength $draws])}]]
            foreach name $names {
                dict set params $name [dict get $draw $name]
            }
        }
        dict set params tref [dict get [lindex $draws 0] tref]
        dict set params vddref [dict get [lindex $draws 0] vddref]
        lappend parts [model::ordered $params]
    }
    return $parts
}

# A deck of parts, each at its code, with an operating point at 25 C or a
# temperature sweep written in files of 100 vectors.
proc model_trim::deck {parts codes vdd vddd analysis} {
    set lines [list "* fennel_ref model, [llength $parts] parts" \
        "VSUP   VDD   0  $vdd" \
        "VSUPD  VDDD  0  $vddd"]
    set index 0
    foreach params $parts code $codes {
        lappend lines ".model part$index fennel_ref"
        dict for {name value} $params {
            lappend lines [format "+ %s=%.10g" $name $value]
        }
        lappend lines "NPART$index  VDD 0 VDDD vref$index [lrange [model::gate_nodes $code VDDD] 0 4]  part$index"
        incr index
    }
    lappend lines ".control"
    if {$analysis eq "op"} {
        lappend lines "option temp = $model::tref" "op" "set filetype=ascii" "write readings.raw"
    } else {
        lappend lines "dc temp $model::sweep"
        for {set first 0} {$first < $index} {incr first 100} {
            set names {}
            for {set i $first} {$i < min($first + 100, $index)} {incr i} {
                lappend names v(vref$i)
            }
            lappend lines "wrdata sweep_$first.txt [join $names]"
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Trim codes of readings (V at code 16) by trim::search_lines, run in
# ngspice over the list, 500 readings to a compose (it takes fewer than
# 1000 values). Returns {code refused} a reading.
proc model_trim::codes {folder readings} {
    set lines [list "* trim search over [llength $readings] readings" ".control"]
    for {set first 0} {$first < [llength $readings]} {incr first 500} {
        set group [lrange $readings $first [expr {$first + 499}]]
        lappend lines "compose readings values [join [lmap reading $group {format %.7g $reading}]]" \
            "let part = 0" \
            "while part < [llength $group]" \
            "let v16 = readings\[part\]" \
            [trim::search_lines] \
            "let part = part + 1" \
            "end"
    }
    lappend lines "quit 0" ".endc" ".end"
    deck::write [file join $folder search.sp] [join $lines \n]
    deck::run $folder search.sp search.log
    set log [bench::read_file [file join $folder search.log]]
    set codes [regexp -all -line -inline {^trim_code = (\S+)} $log]
    set refusals [regexp -all -line -inline {^trim_refused = (\S+)} $log]
    if {[llength $codes] != 2 * [llength $readings] || [llength $refusals] != 2 * [llength $readings]} {
        error "the trim search gave [expr {[llength $codes] / 2}] codes for [llength $readings] readings (see $folder/search.log)"
    }
    lmap {- code} $codes {- refused} $refusals {list [expr {int($code)}] [expr {$refused != 0}]}
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

# Value below which a fraction of the sorted values lies.
proc model_trim::quantile {sorted fraction} {
    lindex $sorted [expr {min([llength $sorted] - 1, int($fraction * [llength $sorted]))}]
}

proc model_trim::run {corner vdd seed count draws workers} {
    variable root
    variable chunk
    variable error_limit
    variable box_limit
    set vddd [deck::corner $corner vddd]
    set base [file join $root build model_trim ${corner}_${vdd}_$seed]
    set folder [sample::folder $base]
    set started [clock seconds]
    puts "fennel_ref model-trim: $corner, VDD $vdd V, $count parts from block draws at seeds $seed to [expr {$seed + $draws - 1}]; every figure below is from the model"

    # nominal macro settled at code 16, whose nodes seed the amplifier runs
    set cells [model_check::cells sch $folder]
    set nominal "[sample::header $corner $vdd 0]\n.include $cells"
    sample::run $folder settle [sample::settle_deck $nominal $vdd 16]
    set settled [file join $folder trimmed.raw]
    set parts_file [file join $folder parts.spice]
    model::write_parts $cells $parts_file

    # block draws with mismatch
    set jobs {}
    for {set i 0} {$i < $draws} {incr i} {
        set draw [expr {$seed + $i}]
        set place [sample::folder [file join $base draw_$draw]]
        set head "[sample::header $corner $vdd $draw]\n.include $cells"
        bench::write_file [file join $place job.tcl] [dict create head $head parts $parts_file vdd $vdd settled $settled]
        lappend jobs [list draw_$draw [list [info nameofexecutable] [file join $root scripts lib model.tcl] $place]]
    }
    set outcomes [sample::pool $jobs $workers]
    set sets {}
    dict for {name outcome} $outcomes {
        set path [file join $base $name params.tcl]
        if {[lindex $outcome 0] != 0 || ![file isfile $path]} {
            error "block draw $name failed: [string trim [lindex $outcome 1]]"
        }
        lappend sets [bench::read_file $path]
    }

    # parts: reading at code 16, trim, sweep at the code
    set place [file join $base model]
    file mkdir $place
    set osdi [model::compile $place]
    bench::write_file [file join $place .spiceinit] "set num_threads=1\nosdi $osdi"
    set parts [parts $sets $count $seed]
    set readings {}
    set errors {}
    set boxes {}
    set refused 0
    for {set first 0} {$first < $count} {incr first $chunk} {
        set group [lrange $parts $first [expr {$first + $chunk - 1}]]
        sample::run $place readings [deck $group [lrepeat [llength $group] 16] $vdd $vddd op]
        set values [bench::last_point [file join $place readings.raw]]
        set v16 {}
        for {set i 0} {$i < [llength $group]} {incr i} {
            lappend v16 [dict get $values vref$i]
        }
        lappend readings {*}$v16
        set trimmed {}
        set codes {}
        foreach params $group result [codes $place $v16] {
            lassign $result code no
            if {$no} {
                incr refused
                continue
            }
            lappend trimmed $params
            lappend codes $code
        }
        if {[llength $trimmed] == 0} {
            continue
        }
        sample::run $place sweep [deck $trimmed $codes $vdd $vddd sweep]
        for {set i 0} {$i < [llength $trimmed]} {incr i 100} {
            set columns [model::columns [file join $place sweep_$i.txt] [expr {min(100, [llength $trimmed] - $i)}]]
            set temps [lindex $columns 0]
            set at25 [lsearch -exact -real $temps $model::tref]
            foreach curve [lrange $columns 1 end] {
                lappend errors [expr {([lindex $curve $at25] / $trim::target - 1) * 100}]
                lappend boxes [measure::box_tc $temps $curve]
            }
        }
    }

    # figures
    set lines [list ""]
    lassign [mc::spread $readings] mean sigma low high
    lappend lines [format "%-38s  %9s  %9s  %9s  %9s" "model, $count parts" mean sigma minimum maximum] \
        [format "%-38s  %9.5f  %9.5f  %9.5f  %9.5f" "VREF at code 16, 25 C (V)" $mean $sigma $low $high]
    if {[llength $errors] > 1} {
        lassign [mc::spread $errors] mean sigma low high
        lappend lines [format "%-38s  %9.3f  %9.3f  %9.3f  %9.3f" "error after trim, 25 C (%)" $mean $sigma $low $high]
        lassign [mc::spread $boxes] mean sigma low high
        lappend lines [format "%-38s  %9.2f  %9.2f  %9.2f  %9.2f" "box TC after trim (ppm/C)" $mean $sigma $low $high]
    }

    # error distribution after trim, 0.05 % bins
    lappend lines "" "Error after trim at 25 C, model: parts in each 0.05 % bin"
    set bins {}
    foreach error $errors {
        dict incr bins [expr {int(floor($error / 0.05))}]
    }
    foreach bin [lsort -integer [dict keys $bins]] {
        set count_in [dict get $bins $bin]
        lappend lines [format "  %+6.2f to %+6.2f %%  %6d  %s" [expr {$bin * 0.05}] [expr {($bin + 1) * 0.05}] \
            $count_in [string repeat # [expr {int(ceil(60.0 * $count_in / $count))}]]]
    }

    set within [llength [lmap error $errors {expr {abs($error) <= $error_limit ? 1 : [continue]}}]]
    set flat [llength [lmap box $boxes {expr {$box <= $box_limit ? 1 : [continue]}}]]
    set both 0
    foreach error $errors box $boxes {
        if {abs($error) <= $error_limit && $box <= $box_limit} {
            incr both
        }
    }
    set sorted [lsort -real [lmap error $errors {expr {abs($error)}}]]
    lappend lines "" \
        "model_parts                = $count" \
        "model_block_draws          = $draws" \
        "model_outside_trim_range   = $refused" \
        [format "model_sigma_code16_mv      = %.3f" [expr {[lindex [mc::spread $readings] 1] * 1e3}]] \
        [format "model_error_p99_9_pct      = %.3f" [quantile $sorted 0.999]] \
        [format "model_worst_error_pct      = %.3f" [lindex $sorted end]] \
        [format "model_worst_box_tc_ppm     = %.2f" [tcl::mathfunc::max {*}$boxes]] \
        [format "model_yield_trim_pct       = %.2f   (within %.1f %%)" [expr {100.0 * $within / $count}] $error_limit] \
        [format "model_yield_box_tc_pct     = %.2f   (at most %g ppm/C)" [expr {100.0 * $flat / $count}] $box_limit] \
        [format "model_yield_pct            = %.2f   (both)" [expr {100.0 * $both / $count}]] \
        "wall_time_s                = [expr {[clock seconds] - $started}]"
    puts [join $lines \n]
    bench::write_file [file join $base summary.txt] [join $lines \n]
}

proc model_trim::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] > 6} {
        puts stderr "usage: make model-trim CORNER=tt VDD=3.3 SEED=7 \[PARTS=10000\] \[DRAWS=40\] \[WORKERS=3\]"
        return 2
    }
    lassign $arguments corner vdd seed parts draws workers
    foreach {name default} {parts 10000 draws 40 workers 3} {
        if {[set $name] eq ""} {
            set $name $default
        }
    }
    if {[catch {check $corner $vdd $seed $parts $draws $workers} message]} {
        puts stderr "make model-trim: $message"
        return 2
    }
    if {[catch {run $corner $vdd $seed $parts $draws $workers} message]} {
        puts stderr "make model-trim: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [model_trim::main $argv]
}

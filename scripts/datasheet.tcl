# ----------------------------------------------------------------------------
# datasheet.tcl  Datasheet PNGs from the recorded runs (make datasheet)
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable plot [file join $root scripts datasheet.gp]
    variable work [file join $root build datasheet]
    variable gds  [file join $root build fennel_core.gds]

    variable curves {
        vref_temp-typ vref_temp-slow vref_temp-fast vref_code-typ
        psrr-typ psrr-slow psrr-fast loop-typ-m40 loop-typ-125
        startup-typ-1us startup-typ-10us startup-typ-1ms
    }
    # make mc sets as {file label}, in plot order
    variable sets {
        mc-tt-3.3 "tt, 3.3 V"
        mc-ss-3.3 "ss, 3.3 V"
        mc-ff-3.3 "ff, 3.3 V"
        mc-ss-2.5 "ss, 2.5 V"
    }
    variable images {vref_temp vref_code mc_spread psrr loop startup layout}
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

proc datasheet::tools {} {
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        error "gnuplot is not on PATH (Debian: apt-get install gnuplot-nox)"
    }
    if {[catch {exec {*}$gnuplot -e "set terminal" 2>@1} terminals] ||
        ![regexp {\mpngcairo\M} $terminals]} {
        error "this gnuplot has no pngcairo terminal"
    }
    return $gnuplot
}

# A curve table must come from make curves and hold rows of numbers.
proc datasheet::curve_table {name} {
    variable root
    set path [file join $root runs curves $name.txt]
    if {![file isfile $path]} {
        error "missing runs/curves/$name.txt (make curves)"
    }
    set lines [split [string trim [bench::read_file $path]] \n]
    if {![string match "# make curves, corner *" [lindex $lines 0]] ||
        ![regexp {^# \S} [lindex $lines 2]]} {
        error "runs/curves/$name.txt does not begin with the header and figures of make curves"
    }
    # the titles name an extracted view
    if {![string match "* extracted*, schematic of the other blocks" [lindex $lines 0]]} {
        error "runs/curves/$name.txt is not from the extracted view"
    }
    set rows [lsearch -all -inline -not -glob $lines #*]
    if {[llength $rows] < 10} {
        error "runs/curves/$name.txt holds [llength $rows] rows, fewer than 10"
    }
}

# Rows {seed v16 vref} of a make mc table, vref "NaN" where a sample was
# not trimmed, and its trim target (V).
proc datasheet::mc_table {name {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root runs mc]
    }
    set path [file join $folder $name.txt]
    if {![file isfile $path]} {
        error "missing runs/mc/$name.txt (make mc-record)"
    }
    set text [bench::read_file $path]
    if {![regexp -line {^trim target\s*=\s*([0-9.]+) V} $text -> target]} {
        error "runs/mc/$name.txt gives no trim target"
    }
    if {![regexp -line {^fennel_ref mc: .*, view ext,} $text]} {
        error "runs/mc/$name.txt is not from the extracted view"
    }
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^\d+$} [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            continue
        }
        set vref [lindex $words 3]
        if {![string is double -strict $vref]} {
            set vref NaN
        }
        lappend rows [list [lindex $words 0] [lindex $words 1] $vref]
    }
    if {[llength $rows] < 2} {
        error "runs/mc/$name.txt holds no sample rows"
    }
    list $rows $target
}

# ----------------------------------------------------------------------------
# Spread data
# ----------------------------------------------------------------------------

# One line a sample for the strip plot: set index, jitter, and VREF before
# and after trim in % from the target. A sample below 1 V at code 16 did not
# start and is counted, not plotted. Returns the xtics of the sets.
proc datasheet::spread {path} {
    variable sets
    set lines [list "# set  jitter  before_pct  after_pct"]
    set tics {}
    set index 0
    foreach {name label} $sets {
        incr index
        lassign [mc_table $name] rows target
        set started 0
        foreach row $rows {
            lassign $row seed v16 vref
            if {$v16 < 1.0} {
                continue
            }
            incr started
            # spread the points of a set sideways by seed, the same each run
            set jitter [expr {(($seed * 7) % 11 - 5) * 0.012}]
            set after NaN
            if {$vref ne "NaN"} {
                set after [format %.4f [expr {($vref / $target - 1) * 100}]]
            }
            lappend lines [format "%d  %6.3f  %8.4f  %8s" $index $jitter \
                [expr {($v16 / $target - 1) * 100}] $after]
        }
        lappend tics [format {"%s\n%d of %d started" %d} $label $started [llength $rows] $index]
    }
    bench::write_file $path [join $lines \n]
    join $tics ", "
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc datasheet::run {} {
    variable root
    variable curves
    variable sets
    variable plot
    variable work
    variable gds
    variable images

    # Every input first, so a missing one changes nothing
    set gnuplot [tools]
    set missing {}
    foreach name $curves {
        if {[catch {curve_table $name} message]} {
            lappend missing $message
        }
    }
    foreach {name label} $sets {
        if {[catch {mc_table $name} message]} {
            lappend missing $message
        }
    }
    if {![file isfile $gds]} {
        lappend missing "missing build/fennel_core.gds for doc/layout.png (make layout)"
    }
    if {[llength $missing]} {
        error [join $missing "\n"]
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python -c "import klayout.lay" 2>@1} message]} {
        error "$python has no klayout module for doc/layout.png: $message"
    }

    file mkdir $work
    set data [file join $work mc_spread.dat]
    set tics [spread $data]

    set started [clock seconds]
    set here [pwd]
    cd $root
    try {
        exec {*}$gnuplot -e "spread_data = '[file join build datasheet mc_spread.dat]'" \
            -e "spread_tics = '[string map {' ''} $tics]'" $plot 2>@1
        exec $python [file join layout plot_core.py] [file join build fennel_core.gds] \
            [file join doc layout.png] 2>@1
    } finally {
        cd $here
    }

    foreach image $images {
        set path [file join $root doc $image.png]
        if {![file isfile $path] || [file size $path] == 0 || [file mtime $path] < $started} {
            error "doc/$image.png was not written"
        }
        puts [format "%-20s %7d bytes" doc/$image.png [file size $path]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::run} message]} {
        puts stderr "make datasheet: [join [split $message \n] "\nmake datasheet: "]"
        exit 1
    }
}

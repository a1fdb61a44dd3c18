# ----------------------------------------------------------------------------
# deck.tcl  Shared ngspice deck writing and running
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval deck {
    # ------------------------------------------------------------------------
    # Process corners
    # ------------------------------------------------------------------------
    variable corners {
        tt {mos mos_tt  res res_typ  cap cap_typ  hbt hbt_typ  dio dio_tt  vddd 1.2 }
        ss {mos mos_ss  res res_wcs  cap cap_wcs  hbt hbt_wcs  dio dio_ss  vddd 1.08}
        ff {mos mos_ff  res res_bcs  cap cap_bcs  hbt hbt_bcs  dio dio_ff  vddd 1.32}
    }

    variable libraries {
        cornerMOShv.lib  mos
        cornerMOSlv.lib  mos
        cornerRES.lib    res
        cornerCAP.lib    cap
        cornerHBT.lib    hbt
        cornerDIO.lib    dio
    }

    variable osdi {psp103 psp103_nqs r3_cmc mosvar}

    # Leaf blocks first, top last
    variable blocks {
        fennel_core fennel_trim fennel_ls fennel_ea fennel_startup fennel_ref
    }

    # The Makefile's DRAWN list names the drawn blocks
    variable makefile [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] Makefile]
}

# ----------------------------------------------------------------------------
# Kit and project paths
# ----------------------------------------------------------------------------

proc deck::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $kit]} {
        error "no ngspice setup of ihp-sg13g2 under $kit"
    }
    return $kit
}

proc deck::netlists {root} {
    variable blocks
    set paths {}
    foreach block $blocks {
        set path [file join $root sch $block.sp]
        if {![file isfile $path]} {
            error "missing netlist sch/$block.sp"
        }
        lappend paths $path
    }
    return $paths
}

# The drawn blocks, as DRAWN in the Makefile, which builds their GDS and
# their extracted netlists.
proc deck::drawn {} {
    variable makefile
    set channel [open $makefile r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^DRAWN\s*:?=\s*(.*?)\s*$} $text -> names] || [llength $names] == 0} {
        error "no DRAWN list in $makefile"
    }
    return $names
}

# Extracted netlists of the drawn blocks, as a dict from block to path.
proc deck::extracted {root} {
    set netlists {}
    set missing {}
    foreach block [drawn] {
        set path [file join $root build extracted $block.spice]
        if {![file isfile $path]} {
            lappend missing build/extracted/$block.spice
        }
        dict set netlists $block $path
    }
    if {[llength $missing]} {
        error "the extracted view needs [join $missing {, }] (make extract)"
    }
    return $netlists
}

# View ext in words, for the headers of tables.
proc deck::ext_view {} {
    set names [drawn]
    if {[llength $names] > 1} {
        set names "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
    }
    return "$names extracted, schematic of the other blocks"
}

proc deck::corner {name key} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (tt, ss or ff)"
    }
    dict get $corners $name $key
}

# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

# The transient options of signoff's benches, from the [spice] table of
# signoff/fennel_ref.toml, so the project's own decks run with the same ones.
proc deck::spice_options {config} {
    set channel [open $config r]
    set text [read $channel]
    close $channel
    if {![regexp {(?n)^\[spice\]\n(?:[^\[\n][^\n]*\n)*?options\s*=\s*"([^"]*)"} $text -> options]} {
        error "no \[spice\] options in $config"
    }
    return $options
}

# The corner's model libraries; with mismatch, the statistical ones, which
# draw each device from the deck's .option seed.
proc deck::models {name {mismatch 0}} {
    variable libraries
    set kit [kit]
    set lines {}
    foreach {library key} $libraries {
        set section [corner $name $key]
        if {$mismatch && $key ne "dio"} {
            append section _mismatch
        }
        lappend lines ".lib [file join $kit models $library] $section"
    }
    join $lines \n
}

proc deck::includes {root} {
    set lines {}
    foreach path [netlists $root] {
        lappend lines ".include $path"
    }
    join $lines \n
}

proc deck::spiceinit {} {
    variable osdi
    set kit [kit]
    set lines {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
    }
    foreach name $osdi {
        lappend lines "osdi [file join $kit osdi $name.osdi]"
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Files and runs
# ----------------------------------------------------------------------------

proc deck::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Runs one deck in its folder, which must hold the .spiceinit. Returns the
# exit status and leaves stdout and stderr in the log.
proc deck::run {folder deck log} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$ngspice -b $deck > $log 2>@1}]
    } finally {
        cd $here
        unset ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
    return $status
}

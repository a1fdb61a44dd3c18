# ----------------------------------------------------------------------------
# test_corners.tcl  Tests of corners.tcl arguments and decks
# ----------------------------------------------------------------------------

source [file join $project scripts corners.tcl]

set corners_script [file join $project scripts corners.tcl]

# Runs corners.tcl and returns {exit-status stderr new-files}
proc run_corners {args} {
    set before [glob -nocomplain -directory [file join $::project build corners] *]
    set status [catch {exec tclsh $::corners_script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid child
        set code [expr {$kind eq "CHILDSTATUS" ? $child : -1}]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set after [glob -nocomplain -directory [file join $::project build corners] *]
    list $code [string trim $output] [llength [lmap path $after {
        if {$path in $before} continue
        set path
    }]]
}

# Accepted arguments
test corners-check-limits {both ends of the supply range are accepted} -body {
    list [corners::check tt 2.5 sch] [corners::check ff 3.6 sch] [corners::check ss 3.30 sch]
} -result {{tt 2.5 sch} {ff 3.6 sch} {ss 3.3 sch}}

# Refused arguments
test corners-bad-corner {an unknown corner exits with one line and no files} -body {
    run_corners fs 3.3 sch
} -result {1 {corners: unknown corner 'fs' (tt, ss or ff)} 0}

test corners-bad-vdd {a VDD that is not a number is refused} -body {
    run_corners tt 3v3 sch
} -result {1 {corners: VDD '3v3' is not a number} 0}

test corners-nan-vdd {NaN is not a supply} -body {
    run_corners tt NaN sch
} -result {1 {corners: VDD 'NaN' is not a number} 0}

test corners-low-vdd {a VDD below 2.5 V is refused} -body {
    run_corners ss 2.49 sch
} -result {1 {corners: VDD 2.49 V is outside 2.5 to 3.6 V} 0}

test corners-high-vdd {a VDD above 3.6 V is refused} -body {
    run_corners ff 3.61 sch
} -result {1 {corners: VDD 3.61 V is outside 2.5 to 3.6 V} 0}

test corners-ext {the extracted view is refused while a netlist is missing} -setup {
    set saved_root $corners::root
    set corners::root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fennel_noext_[pid]]
} -body {
    corners::includes ext
} -cleanup {
    set corners::root $saved_root
} -returnCodes error -result {the extracted view needs build/extracted/fennel_core.spice, build/extracted/fennel_trim.spice, build/extracted/fennel_ls.spice (make extract)}

test corners-ext-check {the argument check alone builds nothing and needs no netlist} -body {
    run_corners check tt 3.3 ext
} -result {0 {} 0}

test corners-bad-view {an unknown view is refused} -body {
    run_corners tt 3.3 layout
} -result {1 {corners: unknown view 'layout' (sch or ext)} 0}

test corners-arguments {a missing argument is refused} -body {
    run_corners tt 3.3
} -match glob -result {2 {usage:*} 0}

# Deck text
test corners-models-ss {the slow corner takes the worst-case passives} -body {
    regexp -all -inline {cornerMOS\S+ mos_ss|cornerRES\S+ res_wcs|cornerCAP\S+ cap_wcs|cornerHBT\S+ hbt_wcs|cornerDIO\S+ dio_ss} \
        [deck::models ss]
} -result {{cornerMOShv.lib mos_ss} {cornerMOSlv.lib mos_ss} {cornerRES.lib res_wcs} {cornerCAP.lib cap_wcs} {cornerHBT.lib hbt_wcs} {cornerDIO.lib dio_ss}}

test corners-models-ff {the fast corner takes the best-case passives} -body {
    lmap line [split [deck::models ff] \n] {lindex $line 2}
} -result {mos_ff mos_ff res_bcs cap_bcs hbt_bcs dio_ff}

test corners-vddd {VDDD follows the corner} -body {
    lmap corner {tt ss ff} {deck::corner $corner vddd}
} -result {1.2 1.08 1.32}

test corners-unknown-corner {an unknown corner has no models} -body {
    deck::models sf
} -returnCodes error -result {unknown corner 'sf' (tt, ss or ff)}

test corners-spiceinit {one thread and the kit OSDI models} -body {
    set text [deck::spiceinit]
    list [lindex [split $text \n] 0] [regexp -all {osdi \S+/ihp-sg13g2/libs.tech/ngspice/osdi/\S+\.osdi} $text]
} -result {{set num_threads=1} 4}

test corners-code {code 16 sets CODE4 alone, each through 10 kOhm} -body {
    lmap line [split [corners::code_sources 16 1.2] \n] {lrange $line 0 3}
} -result {{Vcode4 code4_source 0 PWL(0} {Rcode4 code4_source code4 10k} {Vcode3 code3_source 0 0} {Rcode3 code3_source code3 10k} {Vcode2 code2_source 0 0} {Rcode2 code2_source code2 10k} {Vcode1 code1_source 0 0} {Rcode1 code1_source code1 10k} {Vcode0 code0_source 0 0} {Rcode0 code0_source code0 10k}}

# Bench against a folder of empty netlists
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fennel_test_[pid]]
set saved_root $corners::root

test corners-bench {the bench includes the blocks in order at its corner} -setup {
    file mkdir [file join $scratch sch]
    foreach block $deck::blocks {
        deck::write [file join $scratch sch $block.sp] "* $block"
    }
    set corners::root $scratch
} -body {
    set text [corners::bench ss 2.5 -40 wave.txt]
    list [lmap line [lsearch -all -inline -glob [split $text \n] .include*] {file tail [lindex $line 1]}] \
        [lsearch -inline -glob [split $text \n] .temp*] \
        [lrange [lsearch -inline -glob [split $text \n] "Vvdd *"] 1 end] \
        [lrange [lsearch -inline -glob [split $text \n] Vvddd*] 1 end] \
        [lsearch -inline -glob [split $text \n] tran*] \
        [lindex [split $text \n] 0]
} -cleanup {
    set corners::root $saved_root
    file delete -force $scratch
} -result {{fennel_core.sp fennel_trim.sp fennel_ls.sp fennel_ea.sp fennel_startup.sp fennel_ref.sp} {.temp -40} {vdd_source 0 PWL(0 0 10e-6 2.5)} {vddd_source 0 PWL(0 0 10e-6 1.08)} {tran 200e-9 200e-6} {* fennel_ref temperature point, ss, VDD 2.5 V, -40 C}}

test corners-bench-ext {view ext includes every drawn block extracted} -setup {
    file mkdir [file join $scratch sch] [file join $scratch build extracted]
    foreach block $deck::blocks {
        deck::write [file join $scratch sch $block.sp] "* $block"
    }
    foreach block [deck::drawn] {
        deck::write [file join $scratch build extracted $block.spice] "* $block"
    }
    set corners::root $scratch
} -body {
    set text [corners::bench tt 3.3 25 wave.txt ext]
    lmap line [lsearch -all -inline -glob [split $text \n] .include*] {
        file join {*}[lrange [file split [lindex $line 1]] end-1 end]
    }
} -cleanup {
    set corners::root $saved_root
    file delete -force $scratch
} -result {extracted/fennel_core.spice extracted/fennel_trim.spice extracted/fennel_ls.spice sch/fennel_ea.sp sch/fennel_startup.sp sch/fennel_ref.sp}

test corners-missing-netlist {a missing block netlist fails before any run} -setup {
    file mkdir [file join $scratch sch]
    deck::write [file join $scratch sch fennel_core.sp] "* fennel_core"
    set corners::root $scratch
} -body {
    corners::bench tt 3.3 25 wave.txt
} -cleanup {
    set corners::root $saved_root
    file delete -force $scratch
} -returnCodes error -result {missing netlist sch/fennel_trim.sp}

# Makefile
test corners-make-refuses {make corners with a bad corner fails and writes nothing} -body {
    set before [glob -nocomplain -directory [file join $project build corners] *]
    set status [catch {exec make -s -C $project corners CORNER=tx 2>@1} output]
    list $status [string match "*unknown corner 'tx'*" $output] \
        [expr {[glob -nocomplain -directory [file join $project build corners] *] eq $before}]
} -result {1 1 1}

test corners-make-refuses-ext {make corners VIEW=ext with a bad corner or view fails before drawing or extracting} -body {
    set before [build_state]
    set results {}
    foreach {arguments message} {{CORNER=tx VIEW=ext} "unknown corner 'tx'" {VDD=5 VIEW=ext} "outside 2.5 to 3.6 V" {VIEW=bad} "unknown view 'bad'"} {
        set status [catch {exec make -s -C $project corners {*}$arguments 2>@1} output]
        lappend results $status [string match "*$message*" $output] [string match "*drawing*" $output]
    }
    lappend results [expr {[build_state] eq $before}]
} -result {1 1 0 1 1 0 1 1 0 1}

# ----------------------------------------------------------------------------
# test_self_heating.tcl  Tests of bench::without_self_heating
# ----------------------------------------------------------------------------

source [file join $project scripts lib bench.tcl]

set heating_folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    fennel_self_heating_[pid]]
file mkdir $heating_folder
file copy -force [file join $cases hbt_cells.spice] $heating_folder
file copy -force [file join $cases blank.txt] [file join $heating_folder blank.spice]

# Known answer
test heating-off {each npn13G2 instance, either case, gets selft=0 and nothing else changes, not even a line with a net of that name} -body {
    set path [bench::without_self_heating [file join $heating_folder hbt_cells.spice]]
    list [file tail $path] [regexp -all -line {selft=0$} [bench::read_file $path]] \
        [regexp -all -line {^(XR|Xq|Xn) .*selft} [bench::read_file $path]]
} -result {hbt_cells_unheated.spice 2 0}

test subckt-word {the subcircuit name of an instance line comes before its first parameter} -body {
    lmap line {"X1 a a VSS VSS npn13g2 nx=1" "Xq a b npn13g2_like" "R1 a b 1k" ""} {
        bench::subckt_word [regexp -all -inline {\S+} $line]
    }
} -result {5 3 -1 -1}

# Bad input
test heating-none {a cells file without an HBT fails} -body {
    bench::without_self_heating [file join $heating_folder blank.spice]
} -returnCodes error -match glob -result {without_self_heating: no npn13G2 instance in *}

test heating-missing {a missing cells file fails} -body {
    bench::without_self_heating [file join $heating_folder none.spice]
} -returnCodes error -match glob -result {couldn't open "*none.spice": no such file or directory}

file delete -force $heating_folder

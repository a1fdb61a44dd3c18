# ----------------------------------------------------------------------------
# test_model.tcl  Tests of the model's fits and make model-check
# ----------------------------------------------------------------------------

source [file join $project scripts model_check.tcl]

# VBE of the law with known parameters, for synthetic unit runs
proc law_volts {temps current} {
    set law {vg0 1.06 vbe0 0.61 eta 2.3 nf 1.02 nft 1.7e-4 i0 1e-7}
    lmap temp $temps {model::vbe $law $current $temp}
}

set test_temps {-40 -20 0 25 50 75 100 125}

# ----------------------------------------------------------------------------
# Linear algebra
# ----------------------------------------------------------------------------
test model-solve {a 3 by 3 system with a zero first pivot} -body {
    model::solve {{0 2 1} {1 1 1} {2 1 3}} {4 4 9}
} -match near_list -result {{1 1e-12} {1 1e-12} {2 1e-12}}

test model-solve-singular {a singular system fails} -body {
    model::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {solve: the system is singular}

test model-least-squares {an exact combination of unequal columns is recovered} -body {
    set rows {}
    set targets {}
    foreach x {1 2 3 4 5} {
        lappend rows [list 1 [expr {$x * 1e6}] [expr {$x * $x * 1e-6}]]
        lappend targets [expr {2 - 3e-6 * $x * 1e6 + 5e5 * $x * $x * 1e-6}]
    }
    model::least_squares $rows $targets
} -match near_list -result {{2 1e-9} {-3e-6 1e-15} {5e5 1e-3}}

test model-least-squares-short {fewer points than coefficients fail} -body {
    model::least_squares {{1 2 3} {4 5 6}} {1 2}
} -returnCodes error -result {least_squares: 2 points for 3 coefficients}

test model-least-squares-garbled {a value that is not a number fails} -body {
    model::least_squares {{1 2} {1 x} {1 4}} {1 2 3}
} -returnCodes error -result {least_squares: 'x' is not a finite number}

test model-polynomial {a quadratic through four of its points} -body {
    model::polynomial {0 1 2 3} {1 6 17 34} 2
} -match near_list -result {{1 1e-9} {2 1e-9} {3 1e-9}}

# the worst residual, with the larger miss first and then last
test model-residual-order {the larger miss is found in either order} -body {
    list [model::residual {0 1 2} {0.3 1 2} {0 1}] [model::residual {0 1 2} {0 1 2.3} {0 1}]
} -match near_list -result {{0.3 1e-12} {0.3 1e-12}}

test model-temperature-fit {TC1 and TC2 of a known resistor} -body {
    set temps {-40 0 25 80 125}
    set values [lmap t $temps {expr {20e3 * (1 + 170e-6 * ($t - 25) + 0.4e-6 * ($t - 25) ** 2)}}]
    lrange [model::temperature_fit $temps $values] 0 2
} -match near_list -result {{20e3 1e-6} {170e-6 1e-12} {0.4e-6 1e-13}}

# ----------------------------------------------------------------------------
# Unit npn law and arrays
# ----------------------------------------------------------------------------
test model-fit-npn {the law's parameters come back from its own VBE} -body {
    set currents {3e-9 1e-7 1e-6}
    set volts [lmap current $currents {law_volts $test_temps $current}]
    set subs [lmap current $currents {lrepeat [llength $test_temps] 0.0}]
    set law [model::fit_npn $test_temps $currents $volts $subs 1e-7]
    lmap name {vg0 vbe0 eta nf nft} {dict get $law $name}
} -match near_list -result {{1.06 1e-5} {0.61 1e-7} {2.3 1e-3} {1.02 1e-6} {1.7e-4 2e-7}}

test model-fit-npn-leakage {current lost to the substrate is not junction current} -body {
    set currents {3e-9 1e-7 1e-6}
    set leak 1e-10
    set volts [lmap current $currents {law_volts $test_temps [expr {$current - $leak}]}]
    set subs [lmap current $currents {lrepeat [llength $test_temps] -$leak}]
    set law [model::fit_npn $test_temps $currents $volts $subs 1e-7]
    list [dict get $law eta] [dict get $law residual]
} -match near_list -result {{2.3 1e-3} {0 1e-6}}

test model-fit-npn-short {a run that misses a temperature fails} -body {
    model::fit_npn $test_temps {1e-7} [list [lrange [law_volts $test_temps 1e-7] 1 end]] \
        [list [lrepeat [llength $test_temps] 0.0]] 1e-7
} -returnCodes error -result {fit_npn: the runs at 1e-7 A do not cover the 8 temperatures}

test model-units {an array of 96 units at 1 uA is counted as 96} -body {
    set law {vg0 1.06 vbe0 0.61 eta 2.3 nf 1.02 nft 1.7e-4 i0 1e-7}
    set volts [model::vbe $law [expr {1e-6 / 96 - 1e-12}] 85]
    model::units $law 1e-12 1e-6 $volts 85
} -match near -result {96 1e-9}

test model-fit-substrate {activation energy and current at 25 C of an Arrhenius leakage} -body {
    set temps {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend temps $t
    }
    set subs [lmap t $temps {model::substrate 1e-15 1.2 $t}]
    lrange [model::fit_substrate $temps $subs] 0 1
} -match near_list -result {{1e-15 1e-21} {1.2 1e-9}}

test model-fit-substrate-flat {a leakage that rises at fewer than 3 temperatures fails} -body {
    model::fit_substrate {25 75 125} {1e-16 1e-15 1e-12}
} -returnCodes error -result {fit_substrate: the substrate current rises over fewer than 3 temperatures}

# ----------------------------------------------------------------------------
# Runs and netlists
# ----------------------------------------------------------------------------
test model-resistances {resistors from the lifted nodes' currents} -body {
    set r [model::resistances 0.1 -1e-5 2e-6 3e-6 4e-7 5e-7 1e-7 3e-6]
    lmap name {r1 r2 ra rup rlow rnl rseg} {dict get $r $name}
} -match near_list -result {{5e4 1e-6} {21739.13 0.01} {33333.33 0.01} {2.5e5 1e-6} {2e5 1e-6} {1e6 1e-6} {33333.33 0.01}}

test model-resistances-r2 {a lifted VC that drives nothing into R2 fails} -body {
    model::resistances 0.1 -1e-6 5e-7 5e-7 1e-7 1e-7 1e-7 1e-7
} -returnCodes error -result {the lifted VC drives no current into R2}

test model-columns {wrdata pairs become the sweep and each vector} -body {
    set columns [model::columns [file join $cases pairs.txt] 2]
    list [llength $columns] [lindex $columns 0 3] [lindex $columns 2 3]
} -match near_list -result {{3 0} {3e-6 1e-18} {-8.55472499e-05 1e-18}}

test model-columns-count {a file with other than two columns a vector fails} -body {
    model::columns [file join $cases pairs.txt] 3
} -returnCodes error -match glob -result {*holds 4 columns, not the 6 of 3 vectors}

test model-columns-garbled {a garbled file fails} -body {
    model::columns [file join $cases garbled.txt] 1
} -returnCodes error -match glob -result {read_table: *garbled.txt:2: '1.2000O000e+00' is not a finite number}

test model-part {only the npn instances of the core are kept, renamed} -body {
    set text ".subckt fennel_core VREF VA STOP SBOT IQ3 VSS\nX1 VA VA VSS VSS npn13G2 Nx=1\nX2 VC VA VSS rppd w=1u l=80u\nC1 VA VSS 1f\n.ends fennel_core"
    model::part $text fennel_core npn13g2 fennel_core_q
} -result ".subckt fennel_core_q VREF VA STOP SBOT IQ3 VSS\nX1 VA VA VSS VSS npn13G2 Nx=1\n.ends fennel_core_q"

test model-part-none {a core with no instance of the kind fails} -body {
    model::part ".subckt fennel_core A VSS\nX2 A VSS VSS rppd w=1u l=80u\n.ends" fennel_core npn13g2 q
} -returnCodes error -result {no npn13g2 instance in fennel_core}

# ----------------------------------------------------------------------------
# make model-check
# ----------------------------------------------------------------------------
test model-check-corner {an unknown corner is refused} -body {
    model_check::check sf sch
} -returnCodes error -result {unknown corner 'sf' (tt, ss or ff)}

test model-check-view {an unknown view is refused} -body {
    model_check::check tt layout
} -returnCodes error -result {unknown view 'layout' (sch or ext)}

test model-check-make-refuses {make model-check with a bad corner fails and writes nothing} -body {
    set before [glob -nocomplain -directory [file join $project build model] *]
    set status [catch {exec make -s -C $project model-check CORNER=tx 2>@1} output]
    list $status [string match "*unknown corner 'tx'*" $output] \
        [expr {[glob -nocomplain -directory [file join $project build model] *] eq $before}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# make model-trim
# ----------------------------------------------------------------------------
source [file join $project scripts model_trim.tcl]

# two draws that differ in every parameter
proc trim_draws {} {
    set draws {}
    foreach offset {0 1} {
        set draw {}
        foreach {name unit scale} $model::layout {
            dict set draw $name [expr {10 * $offset + 1}]
        }
        dict set draw tref 25
        dict set draw vddref 3.3
        lappend draws $draw
    }
    return $draws
}

test model-trim-groups {each group of a part comes whole from one draw} -body {
    set whole 1
    foreach part [model_trim::parts [trim_draws] 50 7] {
        dict for {group names} $model_trim::groups {
            set values [lsort -unique [lmap name $names {dict get $part $name}]]
            if {[llength $values] != 1} {
                set whole 0
            }
        }
    }
    set whole
} -result 1

test model-trim-mixed {parts mix the groups of different draws} -body {
    set mixed 0
    foreach part [model_trim::parts [trim_draws] 50 7] {
        if {[dict get $part n1] != [dict get $part r1]} {
            incr mixed
        }
    }
    expr {$mixed > 0}
} -result 1

test model-trim-repeat {the same seed gives the same parts} -body {
    expr {[model_trim::parts [trim_draws] 20 7] eq [model_trim::parts [trim_draws] 20 7]}
} -result 1

test model-trim-quantile {the value below which a fraction of a sorted list lies} -body {
    list [model_trim::quantile {1 2 3 4 5 6 7 8 9 10} 0.5] [model_trim::quantile {1 2 3 4 5 6 7 8 9 10} 0.999]
} -result {6 10}

test model-trim-bad-corner {an unknown corner is refused} -body {
    model_trim::check sf 3.3 7 100 40 3
} -returnCodes error -result {unknown corner 'sf' (tt, ss or ff)}

test model-trim-bad-draws {fewer than two draws are refused} -body {
    model_trim::check tt 3.3 7 100 1 3
} -returnCodes error -result {DRAWS '1' is not a whole number of at least 2}

test model-trim-bad-vdd {a supply outside 2.5 to 3.6 V is refused} -body {
    model_trim::check tt 4.0 7 100 40 3
} -returnCodes error -result {VDD '4.0' is not a supply from 2.5 to 3.6 V}

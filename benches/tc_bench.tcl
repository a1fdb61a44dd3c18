# ----------------------------------------------------------------------------
# tc_bench.tcl  Box TC after a one-point trim at 25 C
# ----------------------------------------------------------------------------
# One ngspice run: read VREF at code 16 and 25 C, pick the code, then sweep
# temperature at that code. Each point starts from a supply ramp.
#
# At the typical corner a second run sweeps a copy of the cells in the run
# folder with R_nl (fennel_core's XRNL_*) left out, so Q3 still takes its
# copy of I_Z but adds nothing to the string. The copy stays at code 16: the
# trim table and target belong to the circuit with R_nl, so a box TC of the
# copy after that trim would mostly be its tilt. Both runs print their box
# TC, the copy's at code 16, and the bow (box TC of what the best straight
# line leaves), the curvature that no trim can remove, which shows what the
# curvature branch takes out. The copy is made by instance name, so it needs
# the schematic netlist and fails without it.
#
# usage: tclsh benches/tc_bench.tcl

source [file join [file dirname [info script]] .. scripts lib bench.tcl]
source [file join [file dirname [info script]] .. scripts lib trim.tcl]

set temps {-40 -25 -10 5 25 40 55 70 85 100 115 125}
set vdd [bench::setting SIGNOFF_VDD]
set corner [bench::setting SIGNOFF_CORNER]

# A temperature as it stands in a vector name: -40 becomes m40.
proc tag {temp} {
    string map {- m} $temp
}

# "option temp" sets the circuit temperature for the next run; a reset would
# bring back the header's .temp, so it comes after the reset.
proc point {name temp} {
    return [join [list \
        "option temp = $temp" \
        "tran 50n 150u" \
        "meas tran vref_$name avg v(VREF) from=130u to=150u" \
        "meas tran iz_$name avg @n.xdut.xea.xmz.nsg13_hv_pmos\[ids\] from=130u to=150u"] \n]
}

# Trim at 25 C (or stay at code 16) and sweep; returns the printed values.
proc sweep {name cells trimmed} {
    global temps vdd
    set lines [list [bench::preamble "box TC after trim, $name" $cells 16] \
        "VSUP   vdd_s   0  PWL(0 0 10u $vdd)" \
        "RSUP   vdd_s   VDD  1" \
        "VSUPD  vddd_s  0  PWL(0 0 10u {vddd})" \
        "RSUPD  vddd_s  VDDD  10" \
        ".save v(VREF) @n.xdut.xea.xmz.nsg13_hv_pmos\[ids\]" \
        ".option method=gear" \
        ".control" \
        [point untrimmed 25]]
    if {$trimmed} {
        lappend lines "let v16 = vref_untrimmed" [trim::search_lines] \
            "alterparam code = \$&trim_code" "reset"
    }
    foreach temp $temps {
        lappend lines [point [tag $temp] $temp]
    }
    lappend lines ".endc" ".end"
    bench::values [bench::run $name [join $lines \n]]
}

# VREF at each temperature, failing on a point outside {low high} (V),
# which did not start.
proc vrefs_of {values {low 1.14} {high 1.26}} {
    global temps
    set vrefs {}
    foreach temp $temps {
        set vref [bench::value $values vref_[tag $temp]]
        if {$vref < $low || $vref > $high} {
            error "VREF [format %.4f $vref] V at $temp C: no start-up"
        }
        lappend vrefs $vref
    }
    return $vrefs
}

# ----------------------------------------------------------------------------
# Sweep of the cells as signoff gives them
# ----------------------------------------------------------------------------
set values [sweep tc_sweep [bench::setting SIGNOFF_NETLIST] 1]
set vrefs [vrefs_of $values]

set iz_cold [expr {abs([bench::value $values iz_m40])}]
set iz_hot  [expr {abs([bench::value $values iz_125])}]

puts [format "trim_code = %d" [expr {int([bench::value $values trim_code])}]]
puts [format "vref_untrimmed_v = %.6f" [bench::value $values vref_untrimmed]]
puts [format "vref_25c_v = %.6f" [bench::value $values vref_25]]
puts [format "slope_25c_uv_per_c = %.3f" [expr {[measure::slope_at $temps $vrefs 25] * 1e6}]]
puts [format "iz_m40_ua = %.4f" [expr {$iz_cold * 1e6}]]
puts [format "iz_125_ua = %.4f" [expr {$iz_hot * 1e6}]]
puts [format "iz_change_pct = %.2f" [expr {($iz_hot / $iz_cold - 1) * 100}]]
foreach vref $vrefs temp $temps {
    puts [format "vref_t%s_v = %.6f" [tag $temp] $vref]
}
puts [format "bow_ppm = %.3f" [measure::bow_tc $temps $vrefs]]

# ----------------------------------------------------------------------------
# Typical corner: the same with R_nl left out
# ----------------------------------------------------------------------------
if {$corner eq "typ"} {
    set copy [file join [bench::folder] cells_without_rnl.spice]
    bench::write_file $copy [bench::without_instances fennel_core XRNL_*]
    set plain [sweep tc_sweep_without_rnl $copy 0]
    # without R_nl, code 16 sits some 5 % higher, so only a dead start fails
    set plain_vrefs [vrefs_of $plain 1.0 1.4]
    foreach vref $plain_vrefs temp $temps {
        puts [format "without_rnl_vref_t%s_v = %.6f" [tag $temp] $vref]
    }
    # box TC of the copy at the same code, not trimmed again, so its slope
    # stands in it too; the bow is the curvature alone
    puts [format "without_rnl_box_ppm = %.3f" [measure::box_tc $temps $plain_vrefs]]
    puts [format "without_rnl_bow_ppm = %.3f" [measure::bow_tc $temps $plain_vrefs]]
}

puts [format "box_ppm = %.3f" [measure::box_tc $temps $vrefs]]

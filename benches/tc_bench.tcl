# ----------------------------------------------------------------------------
# tc_bench.tcl  Box TC after a one-point trim at 25 C
# ----------------------------------------------------------------------------
# The first run reads VREF at code 16 and 25 C, picks the code as make trim
# does and settles there. The second sweeps temperature in DC from that
# state, 25 C down to -40 C and up to 125 C in 5 C steps (scripts/lib/
# sample.tcl). The start at each temperature is the startup and lowvdd
# benches' concern; this one measures the curve.
#
# At the typical corner a copy of the cells with R_nl (fennel_core's
# XRNL_*) left out is swept at code 16, not trimmed again, so its box TC
# holds its tilt and its bow shows what the curvature branch takes out.
# The copy is made by instance name and needs the schematic core.
#
# usage: tclsh benches/tc_bench.tcl

source [file join [file dirname [info script]] .. scripts lib sample.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set corner [bench::setting SIGNOFF_CORNER]
set folder [bench::folder]
set header [bench::setting SIGNOFF_HEADER]
# both runs take the cells without the shorted dummies, whose HBTs stall
# the seeded operating point
set cells [file join $folder cells_without_dummies.spice]
bench::write_file $cells [bench::without_shorted [bench::read_file [bench::setting SIGNOFF_NETLIST]]]
file copy -force [file join [bench::setting SPICE_USERINIT_DIR] .spiceinit] $folder

# A temperature as it stands in a figure's name: -40 becomes m40.
proc tag {temp} {
    string map {- m .0 {}} $temp
}

# ----------------------------------------------------------------------------
# Trimmed sweep
# ----------------------------------------------------------------------------
set result [sample::trim_and_sweep $folder ".include $header\n.include $cells" $vdd]
if {[dict get $result refused]} {
    puts stderr [format "tc_bench: reading %.5f V at code 16 is outside the trim range" [dict get $result v16]]
    exit 1
}

set temps [dict get $result temps]
set vrefs [dict get $result vrefs]
set iz_cold [dict get $result iz_cold]
set iz_hot [dict get $result iz_hot]
set rnl_cold [expr {[dict get $result rnl_cold] * 100}]
set rnl_hot [expr {[dict get $result rnl_hot] * 100}]

puts [format "trim_code = %d" [dict get $result code]]
puts [format "vref_untrimmed_v = %.6f" [dict get $result v16]]
puts [format "vref_25c_v = %.6f" [dict get $result vtrim]]
puts [format "slope_25c_uv_per_c = %.3f" [dict get $result slope_uv]]
puts [format "iz_m40_ua = %.4f" [expr {$iz_cold * 1e6}]]
puts [format "iz_125_ua = %.4f" [expr {$iz_hot * 1e6}]]
puts [format "iz_change_pct = %.2f" [expr {($iz_hot / $iz_cold - 1) * 100}]]
puts [format "rnl_iz_m40_pct = %.2f" $rnl_cold]
puts [format "rnl_iz_125_pct = %.2f" $rnl_hot]
puts [format "rnl_iz_max_pct = %.2f" [expr {max(abs($rnl_cold), abs($rnl_hot))}]]
foreach temp {-40.0 25.0 125.0} {
    puts [format "vref_t%s_v = %.6f" [tag $temp] [lindex $vrefs [lsearch -exact $temps $temp]]]
}
puts [format "bow_ppm = %.3f" [dict get $result bow_ppm]]

# ----------------------------------------------------------------------------
# Typical corner: the same with R_nl left out
# ----------------------------------------------------------------------------
if {$corner eq "typ"} {
    if {[catch {bench::without_instances fennel_core XRNL_* [bench::read_file $cells]} copy]} {
        puts "note: the sweep without R_nl was not run ($copy)"
    } else {
        set plain [file join $folder without_rnl]
        file mkdir $plain
        file copy -force [file join $folder .spiceinit] $plain
        set path [file join $plain cells_without_rnl.spice]
        bench::write_file $path $copy
        set head ".include $header\n.include $path"
        set values [bench::values [sample::run $plain settle [sample::settle_deck $head $vdd 16]]]
        set reading [dict create vtrim [bench::value $values vtrim]]
        set swept [sample::sweep $plain $head $vdd 16 $reading]
        # box TC of the copy at code 16, not trimmed again, so its slope
        # stands in it too; the bow is the curvature alone
        puts [format "without_rnl_box_ppm = %.3f" [dict get $swept box_ppm]]
        puts [format "without_rnl_bow_ppm = %.3f" [dict get $swept bow_ppm]]
    }
}

puts [format "box_ppm = %.3f" [dict get $result box_ppm]]

# ----------------------------------------------------------------------------
# noise_bench.tcl  Output noise and line regulation of VREF
# ----------------------------------------------------------------------------
# ngspice's .noise gives the noise of the running state, seeded as in the
# psrr bench. The rppd check runs first: a poly resistor that made no noise
# would leave the string's share out of every figure, so a ratio to 4kTR
# far from one fails the bench. KLU is never enabled here, because it
# breaks .noise.

source [file join [file dirname [info script]] .. scripts lib bench.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set cells [bench::setting SIGNOFF_NETLIST]

# ----------------------------------------------------------------------------
# Poly resistor noise against 4kTR
# ----------------------------------------------------------------------------
set check [join [list \
    "* rppd noise check" \
    ".include [bench::setting SIGNOFF_HEADER]" \
    "IBIAS  0  rtop  DC 1u" \
    "VIN    vin 0  DC 0 AC 1" \
    "RIN    vin rtop 1e12" \
    "XR     rtop 0 0 rppd w=1u l=80u" \
    ".control" \
    "op" \
    "let r_ohm = v(rtop)/1u" \
    "print r_ohm" \
    "noise v(rtop) VIN lin 1 1k 1k" \
    "setplot noise1" \
    "let density = onoise_spectrum" \
    "print density" \
    ".endc" ".end"] \n]
set values [bench::values [bench::run rppd_noise $check]]
set kelvin [expr {[bench::setting SIGNOFF_TEMP] + 273.15}]
set thermal [expr {sqrt(4 * 1.380649e-23 * $kelvin * [bench::value $values r_ohm])}]
set ratio [expr {[bench::value $values density] / $thermal}]
puts [format "rppd_noise_ratio = %.3f" $ratio]
if {$ratio < 0.9 || $ratio > 1.5} {
    error "rppd makes [format %.3f $ratio] times its thermal noise: .noise would miss the resistors"
}

# ----------------------------------------------------------------------------
# Running state
# ----------------------------------------------------------------------------
set settled [bench::settle noise_settle $cells 16 $vdd]
set ac [bench::ac_cells $cells]

# ----------------------------------------------------------------------------
# Noise density and 0.1 to 10 Hz
# ----------------------------------------------------------------------------
proc noise_deck {vdd op_lines cells} {
    join [list [bench::preamble "output noise" $cells 16] \
        "VSUP   VDD    0  DC $vdd AC 1" \
        "VSUPD  VDDD   0  DC {vddd}" \
        $op_lines \
        "noise v(VREF) VSUP lin 1 1k 1k" \
        "setplot noise1" \
        "let noise_1k_nv = onoise_spectrum*1e9" \
        "print noise_1k_nv" \
        "noise v(VREF) VSUP dec 20 0.1 10" \
        "let noise_lf_uv = onoise_total*1e6" \
        "print noise_lf_uv" \
        ".endc" \
        ".end"] \n
}
set values [bench::seeded_run noise [list noise_deck $vdd] $settled $ac]
puts [format "noise_1k_nv = %.1f" [bench::value $values noise_1k_nv]]
puts [format "noise_lf_uv = %.3f" [bench::value $values noise_lf_uv]]

# ----------------------------------------------------------------------------
# Line regulation, 2.5 to 3.6 V at 25 C
# ----------------------------------------------------------------------------
# Two sweeps start at the settled supply, up to 3.65 V and down to 2.45 V,
# so the first point of each is the seeded operating point. One sweep from
# 2.45 V started from a fresh op there, which stopped at typ with
# "Transient op failed" at every gmin.
proc line_deck {vdd op_lines cells} {
    set lines [list [bench::preamble "line regulation" $cells 16] \
        "VSUP   VDD    0  DC $vdd" \
        "VSUPD  VDDD   0  DC {vddd}" \
        ".option temp=25" \
        $op_lines \
        "dc VSUP $vdd 3.65 0.05" \
        "meas dc vref_high find v(VREF) at=3.6"]
    if {$vdd < 3.6} {
        lappend lines "meas dc up_max max v(VREF) from=$vdd to=3.6" \
            "meas dc up_min min v(VREF) from=$vdd to=3.6"
    }
    lappend lines "dc VSUP $vdd 2.45 -0.05" \
        "meas dc vref_low find v(VREF) at=2.5"
    if {$vdd > 2.5} {
        lappend lines "meas dc down_max max v(VREF) from=2.5 to=$vdd" \
            "meas dc down_min min v(VREF) from=2.5 to=$vdd"
    }
    join [concat $lines [list ".endc" ".end"]] \n
}
set values [bench::seeded_run line [list line_deck $vdd] $settled $ac]

set high [bench::value $values vref_high]
set low [bench::value $values vref_low]
set extremes [list $high $low]
foreach name {up_max up_min down_max down_min} {
    if {[dict exists $values $name]} {
        lappend extremes [dict get $values $name]
    }
}
puts [format "line_uv_per_v = %.2f" [expr {($high - $low) / 1.1 * 1e6}]]
puts [format "line_span_uv = %.2f" [expr {([tcl::mathfunc::max {*}$extremes] - [tcl::mathfunc::min {*}$extremes]) * 1e6}]]

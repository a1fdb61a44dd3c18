# ----------------------------------------------------------------------------
# loop_bench.tcl  Phase margin of the main loop and the V-to-I
# ----------------------------------------------------------------------------
# Each loop is broken by a Tian probe (a 0 V source and a current source at
# one node) in a copy of fennel_ea. The main loop is cut between the output
# stage drains (pull-up and sink cascode) and VREF, and the V-to-I between the
# I_Z master and the gates of its copies. Each cut opens every path of its
# loop, the Miller loop and the sink's path through I_Z included, so the open
# loop has no right half-plane pole and the Bode margin holds.
#
# The tap's share of the feedback falls with the code, so the loop runs at
# codes 0, 16 and 31 (design review O3). Each code prints its margins and
# the sign of the main loop's DC gain; pm_deg is the smallest margin of all.
#
# usage: tclsh benches/loop_bench.tcl [code ...]    (default 0 16 31)

source [file join [file dirname [info script]] .. scripts lib bench.tcl]
source [file join [file dirname [info script]] .. scripts lib trim.tcl]

set codes [expr {[llength $argv] ? $argv : {0 16 31}}]
foreach code $codes {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        puts stderr "loop_bench: code '$code' is not 0 to 31"
        exit 2
    }
}
set vdd [bench::setting SIGNOFF_VDD]
set folder [bench::folder]

# ----------------------------------------------------------------------------
# Probed copy of the cells
# ----------------------------------------------------------------------------
set probes {
    "VPMAIN VREF out_loop DC 0 AC {vzmain}"
    "IPMAIN 0 VREF DC 0 AC {izmain}"
    "VPVI pb_loop PB DC 0 AC {vzvi}"
    "IPVI 0 pb_loop DC 0 AC {izvi}"
}
set edits {
    {XMPU 1 out_loop} {XMSKC 1 out_loop}
    {XMDP 2 pb_loop} {XMT 2 pb_loop} {XMQ3 2 pb_loop} {XMNBP 2 pb_loop}
}
set cells [file join $folder cells_probed.spice]
set probed [bench::edited_cells fennel_ea $edits $probes]
bench::write_file $cells ".param vzmain=0 izmain=0 vzvi=0 izvi=0\n$probed"

# the AC decks take the whole circuit, less only the shorted dummies
set ac [bench::ac_cells $cells]

# One loop at a time: voltage injection, then current injection.
proc loop_runs {prefix vname iname} {
    return [subst -nocommands {
alterparam $vname=1
alterparam $iname=0
reset
ac dec 20 10 100meg
let tv_$prefix = -v(${prefix}_a)/v(${prefix}_b)
set plot_$prefix = "\$curplot"
alterparam $vname=0
alterparam $iname=1
reset
ac dec 20 10 100meg
let ti_$prefix = i(vp_$prefix)/(1 - i(vp_$prefix))
let tv = {\$plot_$prefix}.tv_$prefix
let t_$prefix = (tv*ti_$prefix - 1)/(2 + tv + ti_$prefix)
let db_$prefix = db(t_$prefix)
let ph_$prefix = 180/pi*cph(t_$prefix)
alterparam $iname=0
}]
}

# ----------------------------------------------------------------------------
# Settled state, then four AC runs, at one code
# ----------------------------------------------------------------------------
proc loop_at {code} {
    global cells vdd ac
    # codes 0 and 31 sit 5 % from the middle: the window is the typical
    # table's value at the code, +/-5 %
    set expected [lindex $trim::table $code]
    set window [list [format %.4f [expr {$expected * 0.95}]] [format %.4f [expr {$expected * 1.05}]]]
    set settled [bench::settle loop_settle_$code $cells $code $vdd $window]
    bench::seeded_run loop_ac_$code [list ac_deck $code] $settled $ac
}

proc ac_deck {code op_lines cells} {
    global vdd
    join [list [bench::preamble "loop gain, code $code" $cells $code] \
        "VSUP VDD 0 DC $vdd" \
        "VSUPD VDDD 0 DC {vddd}" \
        $op_lines \
        [string map {v(main_a) v(xdut.xea.out_loop) v(main_b) v(VREF) vp_main v.xdut.xea.vpmain} \
            [loop_runs main vzmain izmain]] \
        "meas ac main_dc_db find db_main at=10" \
        "meas ac main_dc_phase find ph_main at=10" \
        "meas ac main_fc when db_main=0 fall=1" \
        "meas ac main_pm_raw find ph_main when db_main=0 fall=1" \
        [string map {v(vi_a) v(xdut.pb) v(vi_b) v(xdut.xea.pb_loop) vp_vi v.xdut.xea.vpvi} \
            [loop_runs vi vzvi izvi]] \
        "let vi_peak_db = vecmax(db_vi)" \
        "print vi_peak_db" \
        "if vi_peak_db > 0" \
        "  meas ac vi_pm_raw find ph_vi when db_vi=0 fall=1" \
        "end" \
        ".endc" \
        ".end"] \n
}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# Phase of T is 0 at DC for negative feedback, so the margin is 180 plus the
# phase at the crossover, folded into -180..180 first.
proc margin {phase} {
    set folded [expr {fmod($phase + 540.0, 360.0) - 180.0}]
    return [expr {180.0 + $folded}]
}

set pm_all {}
set wrong {}
foreach code $codes {
    set values [loop_at $code]
    set dc_phase [bench::value $values main_dc_phase]
    set sign [expr {abs($dc_phase) < 90 ? 1 : -1}]
    set main_pm [margin [bench::value $values main_pm_raw]]
    lappend pm_all $main_pm

    set vi_peak [bench::value $values vi_peak_db]
    if {$vi_peak > 0} {
        set vi_pm [margin [bench::value $values vi_pm_raw]]
        lappend pm_all $vi_pm
        puts [format "vi_pm_deg_c%d = %.2f" $code $vi_pm]
    }
    # below unity gain at every frequency, the V-to-I has no crossover

    puts [format "main_dc_gain_db_c%d = %.2f" $code [bench::value $values main_dc_db]]
    puts [format "main_dc_sign_c%d = %d" $code $sign]
    puts [format "main_fc_khz_c%d = %.3f" $code [expr {[bench::value $values main_fc] / 1e3}]]
    puts [format "main_pm_deg_c%d = %.2f" $code $main_pm]
    puts [format "vi_peak_db_c%d = %.2f" $code $vi_peak]
    if {$sign < 0} {
        lappend wrong "code $code ([format %.1f $dc_phase] deg at 10 Hz)"
    }
}

# a loop whose DC gain has the wrong sign latches, whatever its margin
if {[llength $wrong]} {
    puts stderr "loop_bench: the main loop has positive DC feedback at [join $wrong {, }]"
    exit 1
}
puts [format "pm_deg = %.2f" [tcl::mathfunc::min {*}$pm_all]]

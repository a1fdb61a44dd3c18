# ----------------------------------------------------------------------------
# regmacro_bench.tcl  Trim register driving the transistor macro
# ----------------------------------------------------------------------------
# fennel_trimreg runs in Icarus through d_cosim and drives CODE through lv
# buffers from VDDD and 10 kOhm. It is reset to code 16 during the ramp,
# then loads 31 and 0. A second run drives the same codes at the same times from the
# bench's sources, and each phase's VREF is judged against it in trim steps.

source [file join [file dirname [info script]] .. scripts lib bench.tcl]

namespace eval regmacro {
    variable period  100e-9
    variable release 20e-6
    variable loads   {{150e-6 31} {250e-6 0}}
    variable stop    350e-6
    variable windows {{16 130e-6 150e-6} {31 230e-6 250e-6} {0 330e-6 350e-6}}
}

# ----------------------------------------------------------------------------
# Tester vectors: rst_n ld trim4..trim0, changed 25 ns after each edge
# ----------------------------------------------------------------------------
proc regmacro::vector {time rst_n ld trim} {
    set states [list ${rst_n}s ${ld}s]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend states [expr {($trim >> $bit) & 1}]s
    }
    format "%.9e  %s" $time [join $states " "]
}

proc regmacro::stimulus {} {
    variable period
    variable release
    variable loads
    set offset 25e-9
    set lines [list [vector 0 0 0 0] [vector [expr {$release + $offset}] 1 0 0]]
    foreach load $loads {
        lassign $load time code
        lappend lines [vector [expr {$time + $offset}] 1 1 $code]
        lappend lines [vector [expr {$time + $period + $offset}] 1 0 $code]
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
proc regmacro::measures {} {
    variable windows
    variable stop
    set lines [list ".save v(VREF)" ".option method=gear" ".control" \
        [format "tran 100n %.9e" $stop]]
    foreach window $windows {
        lassign $window code from to
        lappend lines [format "meas tran vref_c%d avg v(VREF) from=%.9e to=%.9e" $code $from $to]
    }
    concat $lines [list ".endc" ".end"]
}

# The tester clocks only in bursts of four cycles, at the reset release and
# at each load, so the transient is not held to 1 ns steps for 350 us.
proc regmacro::clock_points {} {
    variable period
    variable release
    variable loads
    set points {0 0}
    foreach start [concat $release [lmap load $loads {lindex $load 0}]] {
        for {set k 0} {$k < 4} {incr k} {
            set rise [expr {$start + $k * $period}]
            set fall [expr {$rise + $period / 2}]
            foreach {time level} [list $rise 0 [expr {$rise + 1e-9}] {{vddd}} \
                    $fall {{vddd}} [expr {$fall + 1e-9}] 0] {
                lappend points [format %.9e $time] $level
            }
        }
    }
    join $points " "
}

proc regmacro::register_deck {cells vdd} {
    set lines [list "* trim register driving the macro" \
        ".include [bench::setting SIGNOFF_HEADER]" \
        ".include $cells" \
        ".include [file join $bench::root benches macro.sp]" \
        [bench::ramped_supplies $vdd] \
        "" \
        "VCLK   clk_s  0  PWL([clock_points])" \
        "RCLK   clk_s  clk_a  50" \
        "ACLK   \[clk_a\] \[clk\]  clock_receiver" \
        ".model clock_receiver adc_bridge(in_low={vddd/2} in_high={vddd/2})" \
        "ASTIM  \[rst_n ld trim4 trim3 trim2 trim1 trim0\]  tester" \
        ".model tester d_source(input_file=\"regmacro_stimulus.txt\")" \
        "AREG   \[clk rst_n ld trim4 trim3 trim2 trim1 trim0\]  \[code4 code3 code2 code1 code0\]  trimreg" \
        ".model trimreg d_cosim simulation=\"ivlng\" sim_args=\[\"fennel_trimreg.vvp\"\]" \
        "ADRV   \[code0 code1 code2 code3 code4\]  \[code0_q code1_q code2_q code3_q code4_q\]  driver" \
        ".model driver dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)" \
        "" \
        "* output buffers of the register, from VDDD, so CODE follows VDDD's ramp" \
        ".subckt output_buffer in out VDDD" \
        "XMP1 mid in VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
        "XMN1 mid in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u" \
        "XMP2 out mid VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
        "XMN2 out mid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u" \
        ".ends output_buffer"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "XBUF$bit code${bit}_q code${bit}_s VDDD output_buffer"
        lappend lines "RCODE$bit code${bit}_s CODE$bit 10k"
    }
    join [concat $lines [measures]] \n
}

# The same codes at the same times from the bench's own sources
proc regmacro::static_deck {cells vdd} {
    variable period
    variable loads
    set lines [list "* static codes into the macro" \
        ".include [bench::setting SIGNOFF_HEADER]" \
        ".include $cells" \
        ".include [file join $bench::root benches macro.sp]" \
        [bench::ramped_supplies $vdd]]
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {$bit == 4 ? "{vddd}" : 0}]
        set points [list 0 0 10u $level]
        set previous [expr {$bit == 4}]
        foreach load $loads {
            lassign $load time code
            set next [expr {($code >> $bit) & 1}]
            # the register's output moves one clock after the load vector
            set edge [expr {$time + $period}]
            lappend points [format %.9e $edge] [expr {$previous ? "{vddd}" : 0}] \
                [format %.9e [expr {$edge + 1e-9}]] [expr {$next ? "{vddd}" : 0}]
            set previous $next
        }
        lappend lines "VCODE$bit code${bit}_s 0 PWL([join $points " "])"
        lappend lines "RCODE$bit code${bit}_s CODE$bit 10k"
    }
    join [concat $lines [measures]] \n
}

# ----------------------------------------------------------------------------
# Run and judge
# ----------------------------------------------------------------------------
proc regmacro::main {} {
    variable windows
    set folder [bench::folder]
    set vdd [bench::setting SIGNOFF_VDD]
    set cells [file join $folder cells_without_dummies.spice]
    bench::write_file $cells [bench::without_shorted [bench::read_file [bench::setting SIGNOFF_NETLIST]]]

    set iverilog [auto_execok iverilog]
    if {$iverilog eq ""} {
        error "iverilog is not on PATH"
    }
    exec {*}$iverilog -g2012 -o [file join $folder fennel_trimreg.vvp] \
        [file join $bench::root rtl fennel_trimreg.sv] 2>@1
    bench::write_file [file join $folder regmacro_stimulus.txt] [stimulus]

    set log [bench::run regmacro_register [register_deck $cells $vdd]]
    bench::cosim_ran $log
    set driven [bench::values $log]
    set static [bench::values [bench::run regmacro_static [static_deck $cells $vdd]]]

    set v16 [bench::value $static vref_c16]
    if {$v16 < 1.14 || $v16 > 1.26} {
        error [format "VREF settled at %.4f V at code 16, outside 1.14 to 1.26 V: no start-up" $v16]
    }
    set step [expr {([bench::value $static vref_c31] - [bench::value $static vref_c0]) / 31.0}]
    set worst 0.0
    foreach window $windows {
        set code [lindex $window 0]
        set expected [bench::value $static vref_c$code]
        set measured [bench::value $driven vref_c$code]
        set steps [expr {abs($measured - $expected) / $step}]
        puts [format "vref_reg_c%d_v = %.6f" $code $measured]
        puts [format "vref_static_c%d_v = %.6f" $code $expected]
        set worst [expr {max($worst, $steps)}]
    }
    puts [format "code_error_steps = %.4f" $worst]
}

if {[catch {regmacro::main} message]} {
    puts stderr "regmacro_bench: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# model.tcl  Model parameters from block runs, and the comparison
# ----------------------------------------------------------------------------
# Every parameter of model/fennel_ref.va comes from runs of the macro's own
# blocks at the corner of the run: unit npn13G2 and the core's npn arrays,
# the core's resistors and the trim segment, and the amplifier with its
# V-to-I. The model is then swept beside the whole macro at codes 0, 16
# and 31. No run of the whole macro feeds a parameter: the settled macro
# at code 16, 25 C, only seeds the amplifier's run and sets its node A
# current and its load.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] sample.tcl]

namespace eval model {
    variable root $bench::root

    # fits are taken about 25 C
    variable celsius 273.15
    variable tref    25.0

    # temperature sweep of the blocks, the model and the macro (C)
    variable sweep {-40 125 5}

    # unit npn currents (A), and the current of each npn array
    variable unit_currents {3e-9 1e-8 3e-8 1e-7 3e-7 1e-6}
    variable unit_reference 1e-7
    variable array_current 1e-6

    # resistor runs: one node lifted, the npn devices left out
    variable excitation 0.1

    # codes swept against the macro
    variable codes {0 16 31}

    # the amplifier bench's own loop, VTAP = VA + beta (VREF - VSET); the
    # input difference at the settled output does not depend on beta
    variable beta 0.1

    # macro runs at once
    variable workers 3
}

# ----------------------------------------------------------------------------
# Netlist parts
# ----------------------------------------------------------------------------

# Subcircuit cell of a netlist text, renamed, with only the instances of
# subcircuit kind (npn13g2 or rppd) kept. Fails if none is kept.
proc model::part {text cell kind name} {
    set text [regsub -all {\n\+} $text " "]
    lassign [bench::subckt_span $text $cell] first last
    set lines {}
    set kept 0
    foreach line [split [string range $text $first $last] \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            lappend lines [join [lreplace $words 1 1 $name] " "]
        } elseif {[string match .ends* $head]} {
            lappend lines ".ends $name"
        } elseif {[string match x* $head]} {
            set plain [lsearch -all -inline -not -glob $words *=*]
            if {[string equal -nocase [lindex $plain end] $kind]} {
                lappend lines $line
                incr kept
            }
        }
    }
    if {$kept == 0} {
        error "no $kind instance in $cell"
    }
    join $lines \n
}

# The core's resistors alone and its npn arrays alone, as fennel_core_r and
# fennel_core_q, written to path.
proc model::write_parts {cells path} {
    set text [bench::read_file $cells]
    bench::write_file $path [join [list \
        [part $text fennel_core rppd fennel_core_r] \
        [part $text fennel_core npn13g2 fennel_core_q]] \n\n]
}

# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

# Gate levels of the trim tree for a code: C0 to C4, then CB4.
proc model::gate_nodes {code high} {
    set nodes {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend nodes [expr {($code >> $bit) & 1 ? $high : 0}]
    }
    lappend nodes [expr {($code >> 4) & 1 ? 0 : $high}]
}

# The npn arrays at one current each, the core resistors one node at a
# time and the whole trim segment, swept in temperature into blocks.txt,
# and one unit npn swept at each of the unit currents into unit_N.txt.
# The unit is one instance at every current: with mismatch, a unit of its
# own at each current bent the law's slope and moved the array counts by
# 5 % (3.6 % when read at one VBE). The trim tree switches pass 0.1 V with
# their gates at VDD.
proc model::blocks_deck {head parts vdd} {
    variable unit_currents
    variable array_current
    variable excitation
    variable sweep
    set lines [list "* model blocks: npn, arrays, resistors" $head ".include $parts" \
        "VHIGH  high  0  $vdd"]
    set saves {}

    # unit npn, its substrate current read apart
    lappend lines "IUNIT  0  unit  DC [lindex $unit_currents 0]" \
        "XUNIT  unit unit 0 sub  npn13G2 Nx=1" \
        "VSUB  sub  0  0" \
        ".nodeset v(unit)=0.65"

    # npn arrays
    lappend lines "XARRAY  0 array_a 0 0 array_q3 0  fennel_core_q" \
        "IQ1  0  array_a      DC $array_current" \
        "IQ2  0  xarray.vb    DC $array_current" \
        "IQ3  0  array_q3     DC $array_current" \
        ".nodeset v(array_a)=0.65 v(xarray.vb)=0.55 v(array_q3)=0.65"
    lappend saves v(array_a) v(xarray.vb) v(array_q3)

    # VC lifted: R1, R_A and the upper string to the pins, R2 by difference
    lappend lines "XRC  rc_ref rc_a rc_top rc_bot rc_q3 0  fennel_core_r" \
        "VRC_VC   xrc.vc  0  $excitation" \
        "VRC_REF  rc_ref  0  0" \
        "VRC_A    rc_a    0  0" \
        "VRC_TOP  rc_top  0  0" \
        "VRC_BOT  rc_bot  0  0" \
        "VRC_Q3   rc_q3   0  0" \
        "VRC_VB   xrc.vb  0  0"
    lappend saves i(VRC_VC) i(VRC_REF) i(VRC_A) i(VRC_TOP)

    # SBOT lifted: the lower string into node B
    lappend lines "XRL  0 0 0 rl_bot 0 0  fennel_core_r" \
        "VRL_BOT  rl_bot   0  $excitation" \
        "VRL_VB   xrl.vb   0  0"
    lappend saves i(VRL_VB)

    # IQ3 lifted: R_nl into the segment top
    lappend lines "XRN  0 0 rn_top 0 rn_q3 0  fennel_core_r" \
        "VRN_Q3   rn_q3   0  $excitation" \
        "VRN_TOP  rn_top  0  0"
    lappend saves i(VRN_TOP)

    # whole trim segment, tap at the top (code 0)
    lappend lines "XSEG  seg_top 0 seg_tap [gate_nodes 0 high] high 0  fennel_trim" \
        "VSEG  seg_top  0  $excitation"
    lappend saves i(VSEG)

    lappend lines ".control" "dc temp $sweep" "wrdata blocks.txt [join $saves]"
    set index 0
    foreach current $unit_currents {
        lappend lines "alter IUNIT dc = $current" "dc temp $sweep" "wrdata unit_$index.txt v(unit) i(VSUB)"
        incr index
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# The tap of the trim segment at every code, 25 C: one instance, its code
# lines stepped between operating points, the fractions printed to
# taps.txt. Thirty-two instances took six times as long, most of it in
# setting up their MOS devices. A print into the log came apart where
# ngspice's notes on stderr cut into it.
proc model::taps_deck {head vdd} {
    variable excitation
    variable tref
    set lines [list "* model blocks: tap at each code" $head \
        "VSEG  seg_top  0  $excitation" \
        "VHIGH  high  0  $vdd"]
    foreach line {C0 C1 C2 C3 C4 CB4} {
        lappend lines "V$line  [string tolower $line]  0  0"
    }
    lappend lines "XSEG  seg_top 0 tap c0 c1 c2 c3 c4 cb4 high 0  fennel_trim" \
        ".control" \
        "option temp = $tref" \
        "let fractions = vector(32)" \
        "let code = 0" \
        "while code < 32"
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "  let level = floor(code/$weight) - 2*floor(code/[expr {2 * $weight}])" \
            "  alter VC$bit dc = \$&level*$vdd"
        if {$bit == 4} {
            lappend lines "  alter VCB4 dc = (1 - \$&level)*$vdd"
        }
    }
    lappend lines "  op" \
        "  let const.fractions\[code\] = v(tap)/$excitation" \
        "  let code = code + 1" \
        "end" \
        "setplot const" \
        "print fractions > taps.txt" \
        ".endc" ".end"
    join $lines \n
}

# The amplifier with its V-to-I and I_Z copies (fennel_ea) in a loop of its
# own: node A on the core's Q1 array at a PTAT current, VTAP from an ideal
# feedback of VREF, VREF loaded by the core's current, Q3's copy into the
# Q3 array. The level of each comes from the macro settled at code 16, 25 C,
# and its nodes seed the operating point. Sweeps temperature at vdd from
# 25 C down and then up, each point from the last as the macro's sweep
# does, then the supply at 25 C.
proc model::amplifier_deck {head parts vdd settled resistors} {
    variable beta
    variable array_current
    variable celsius
    variable tref
    variable sweep
    foreach name {vref xdut.va xdut.xcore.vc} {
        if {![dict exists $settled $name]} {
            error "the settled macro has no node $name"
        }
    }
    set vref [dict get $settled vref]
    set va [dict get $settled xdut.va]
    set vc [dict get $settled xdut.xcore.vc]
    set ia [expr {($vc - $va) / [dict get $resistors ra]}]
    set iload [expr {($vref - $vc) / [dict get $resistors r1]}]
    if {$ia <= 0 || $iload <= 0} {
        error "the settled macro has no core current (VREF $vref V, VC $vc V, node A $va V)"
    }

    set lines [list "* model blocks: amplifier, V-to-I and Q3 copy" $head ".include $parts" \
        "VSUP  vdd  0  $vdd" \
        "XEA  vdd 0 va vtap vref iq3_s pb nb g gf  fennel_ea" \
        "VQ3  iq3_s  iq3  0" \
        "XARRAY  0 va 0 0 iq3 0  fennel_core_q" \
        [format "BIA  0  va  I = %.6g*(temper + %g)/%g" $ia $celsius [expr {$tref + $celsius}]] \
        "IQ2  0  xarray.vb  DC $array_current" \
        "EFB  vtap  va  vref  vset  $beta" \
        "VSET  vset  0  [format %.9g $vref]" \
        "RLOAD  vref  0  [format %.6g [expr {$vref / $iload}]]" \
        ".option gmin=1e-12"]

    # seeds: the amplifier's nodes, its bias lines and the output
    dict for {node volts} $settled {
        if {[string match xdut.xea.* $node]} {
            lappend lines ".nodeset v([string range $node 5 end])=$volts"
        } elseif {$node in {xdut.pb xdut.nb xdut.g xdut.gf xdut.va xdut.vtap xdut.iq3}} {
            lappend lines ".nodeset v([string range $node 5 end])=$volts"
        }
    }
    lappend lines ".nodeset v(vref)=$vref" \
        ".control" \
        "option temp = $tref" \
        "op" \
        "let vref_op = v(vref)" \
        "print vref_op" \
        "dc temp $tref [lindex $sweep 0] -[lindex $sweep 2]" \
        "wrdata amplifier_cold.txt v(vtap)-v(va) i(VQ3) v(vref)" \
        "dc temp $tref [lindex $sweep 1] [lindex $sweep 2]" \
        "wrdata amplifier_hot.txt v(vtap)-v(va) i(VQ3) v(vref)" \
        "option temp = $tref" \
        "dc VSUP $vdd 2.5 -0.1" \
        "wrdata supply_low.txt v(vtap)-v(va) i(VQ3) v(vref)" \
        "dc VSUP $vdd 3.6 0.1" \
        "wrdata supply_high.txt v(vtap)-v(va) i(VQ3) v(vref)" \
        ".endc" ".end"
    join $lines \n
}

# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

# Columns of a wrdata file of count vectors: the sweep, then each vector.
proc model::columns {path count} {
    set rows [measure::read_table $path]
    if {[llength [lindex $rows 0]] != 2 * $count} {
        error "$path holds [llength [lindex $rows 0]] columns, not the [expr {2 * $count}] of $count vectors"
    }
    set columns [list [lmap row $rows {lindex $row 0}]]
    for {set i 0} {$i < $count} {incr i} {
        lappend columns [lmap row $rows {lindex $row [expr {2 * $i + 1}]}]
    }
    return $columns
}

# Two sweeps that start at the same point, one falling and one rising, as
# one rising set of columns.
proc model::joined {falling rising count} {
    set low [columns $falling $count]
    set high [columns $rising $count]
    lmap a $low b $high {concat [lreverse $a] [lrange $b 1 end]}
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

# Solution of the square system a x = b, Gaussian elimination with partial
# pivoting. Fails on a singular system.
proc model::solve {a b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $a $pivot $k] == 0} {
            error "solve: the system is singular"
        }
        if {$pivot != $k} {
            set row [lindex $a $k]
            lset a $k [lindex $a $pivot]
            lset a $pivot $row
            set value [lindex $b $k]
            lset b $k [lindex $b $pivot]
            lset b $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $a $i $k] / double([lindex $a $k $k])}]
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $b $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / double([lindex $a $i $i])}]
    }
    return $x
}

# Least-squares coefficients c of targets ~ sum c_j rows_j. Each column is
# scaled to unit size before the normal equations are formed.
proc model::least_squares {rows targets} {
    if {[llength $rows] != [llength $targets]} {
        error "least_squares: [llength $rows] rows but [llength $targets] targets"
    }
    set width [llength [lindex $rows 0]]
    if {[llength $rows] < $width} {
        error "least_squares: [llength $rows] points for $width coefficients"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "least_squares: a row of [llength $row] values among rows of $width"
        }
        measure::numbers least_squares $row
    }
    measure::numbers least_squares $targets

    set scales {}
    for {set j 0} {$j < $width} {incr j} {
        set size 0.0
        foreach row $rows {
            set size [expr {max($size, abs([lindex $row $j]))}]
        }
        if {$size == 0} {
            error "least_squares: column $j is zero"
        }
        lappend scales $size
    }
    set a [lrepeat $width [lrepeat $width 0.0]]
    set b [lrepeat $width 0.0]
    foreach row $rows target $targets {
        set scaled [lmap value $row scale $scales {expr {$value / $scale}}]
        for {set i 0} {$i < $width} {incr i} {
            lset b $i [expr {[lindex $b $i] + [lindex $scaled $i] * $target}]
            for {set j 0} {$j < $width} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $scaled $i] * [lindex $scaled $j]}]
            }
        }
    }
    lmap value [solve $a $b] scale $scales {expr {$value / $scale}}
}

# Polynomial c0 + c1 x + ... of order in x, least squares.
proc model::polynomial {xs ys order} {
    set rows [lmap x $xs {
        set row {}
        for {set power 0} {$power <= $order} {incr power} {
            lappend row [expr {double($x) ** $power}]
        }
        set row
    }]
    least_squares $rows $ys
}

# Largest magnitude of the residual of ys against a polynomial.
proc model::residual {xs ys coefficients} {
    set worst 0.0
    foreach x $xs y $ys {
        set value 0.0
        set power 0
        foreach c $coefficients {
            set value [expr {$value + $c * double($x) ** $power}]
            incr power
        }
        set worst [expr {max($worst, abs($y - $value))}]
    }
    return $worst
}

# Thermal voltage at a temperature in C.
proc model::thermal {celsius_temp} {
    variable celsius
    expr {1.380649e-23 * ($celsius_temp + $celsius) / 1.602176634e-19}
}

# ----------------------------------------------------------------------------
# Unit npn law
# ----------------------------------------------------------------------------
#   VBE(I, T) = (1 + nft (T - T0)) (VG0 - (VG0 - VBE0) T/T0 - eta VT ln(T/T0)
#                                   + nf VT ln(I/I0))
# with T0 at 25 C and I the current that crosses the junction, which is the
# unit's current less its leakage to the substrate. The kit's emission
# coefficient has a TC, and it scales the whole junction voltage: without
# it the fit left 0.8 mV at the ends, with it 20 uV.
#
#   Isub(T) = Is0 exp(Es/k (1/T0 - 1/T))
#
# is the leakage of one unit's collector to the substrate, which takes 3 %
# of a 3 nA unit at 125 C.

proc model::law_row {temp current i0} {
    variable celsius
    variable tref
    set ratio [expr {($temp + $celsius) / ($tref + $celsius)}]
    set vt [thermal $temp]
    list [expr {1 - $ratio}] $ratio [expr {-$vt * log($ratio)}] [expr {$vt * log($current / $i0)}]
}

# Least-squares law at a fixed nft: {coefficients sum-of-squares worst}.
proc model::law_at {nft points i0} {
    variable tref
    set rows {}
    set targets {}
    foreach point $points {
        lassign $point temp current volts
        lappend rows [law_row $temp $current $i0]
        lappend targets [expr {$volts / (1 + $nft * ($temp - $tref))}]
    }
    set coefficients [least_squares $rows $targets]
    set squares 0.0
    set worst 0.0
    foreach row $rows point $points {
        set scale [expr {1 + $nft * ([lindex $point 0] - $tref)}]
        set value [expr {$scale * [tcl::mathop::+ {*}[lmap x $row c $coefficients {expr {$x * $c}}]]}]
        set miss [expr {[lindex $point 2] - $value}]
        set squares [expr {$squares + $miss * $miss}]
        set worst [expr {max($worst, abs($miss))}]
    }
    list $coefficients $squares $worst
}

# Fit of the law to unit VBE (volts) and substrate current (subs), one list
# a current, over temps. Returns a dict of the law and its largest
# residual (V). nft is found by golden section on the squared residual.
proc model::fit_npn {temps currents volts subs i0} {
    set points {}
    foreach current $currents column $volts leak $subs {
        if {[llength $column] != [llength $temps] || [llength $leak] != [llength $temps]} {
            error "fit_npn: the runs at $current A do not cover the [llength $temps] temperatures"
        }
        foreach temp $temps value $column sub $leak {
            set junction [expr {$current - abs($sub)}]
            if {$junction <= 0} {
                error "fit_npn: the substrate takes all of $current A at $temp C"
            }
            lappend points [list $temp $junction $value]
        }
    }

    set golden [expr {(sqrt(5) - 1) / 2}]
    set low 0.0
    set high 1e-3
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set fa [lindex [law_at $a $points $i0] 1]
    set fb [lindex [law_at $b $points $i0] 1]
    for {set step 0} {$step < 40} {incr step} {
        if {$fa < $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $golden * ($high - $low)}]
            set fa [lindex [law_at $a $points $i0] 1]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $golden * ($high - $low)}]
            set fb [lindex [law_at $b $points $i0] 1]
        }
    }
    set nft [expr {($low + $high) / 2}]
    lassign [law_at $nft $points $i0] coefficients squares worst
    lassign $coefficients vg0 vbe0 eta nf
    dict create vg0 $vg0 vbe0 $vbe0 eta $eta nf $nf nft $nft i0 $i0 residual $worst
}

proc model::vbe {law current temp} {
    variable tref
    dict with law {
        set scale [expr {1 + $nft * ($temp - $tref)}]
        expr {$scale * [tcl::mathop::+ {*}[lmap x [law_row $temp $current $i0] c [list $vg0 $vbe0 $eta $nf] {expr {$x * $c}}]]}
    }
}

# Substrate leakage of a unit, fitted where it is within two decades of
# its hottest value; below that it is lost under the junctions' gmin.
# Returns {isub0 esub residual}, the residual relative.
proc model::fit_substrate {temps subs} {
    variable celsius
    variable tref
    set largest [tcl::mathfunc::max {*}[lmap sub $subs {expr {abs($sub)}}]]
    set xs {}
    set ys {}
    foreach temp $temps sub $subs {
        if {abs($sub) >= 0.01 * $largest} {
            lappend xs [expr {1.0 / ($tref + $celsius) - 1.0 / ($temp + $celsius)}]
            lappend ys [expr {log(abs($sub))}]
        }
    }
    if {[llength $xs] < 3} {
        error "fit_substrate: the substrate current rises over fewer than 3 temperatures"
    }
    lassign [polynomial $xs $ys 1] c0 c1
    list [expr {exp($c0)}] [expr {$c1 * 1.380649e-23 / 1.602176634e-19}] \
        [expr {exp([residual $xs $ys [list $c0 $c1]]) - 1}]
}

proc model::substrate {isub0 esub temp} {
    variable celsius
    variable tref
    expr {$isub0 * exp($esub / 8.617333262e-5 * (1.0 / ($tref + $celsius) - 1.0 / ($temp + $celsius)))}
}

# Units in an array that carries current at VBE volts: its current over
# that of one unit at the same VBE, leakage included.
proc model::units {law isub current volts temp} {
    variable tref
    dict with law {
        set slope [expr {(1 + $nft * ($temp - $tref)) * $nf * [thermal $temp]}]
    }
    set junction [expr {[dict get $law i0] * exp(($volts - [vbe $law [dict get $law i0] $temp]) / $slope)}]
    expr {$current / ($junction + $isub)}
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# A quadratic in (T - 25 C) normalised at 25 C: {value tc1 tc2 residual},
# the residual relative to the value.
proc model::temperature_fit {temps values} {
    variable tref
    set offsets [lmap temp $temps {expr {$temp - $tref}}]
    lassign [polynomial $offsets $values 2] c0 c1 c2
    if {$c0 == 0} {
        error "temperature_fit: zero at 25 C"
    }
    set worst [residual $offsets $values [list $c0 $c1 $c2]]
    list $c0 [expr {$c1 / $c0}] [expr {$c2 / $c0}] [expr {$worst / abs($c0)}]
}

# Resistances (Ohm) at each temperature from the resistor runs.
proc model::resistances {excitation vc ref a top low nl segment} {
    set r1 [expr {$excitation / abs($ref)}]
    set ra [expr {$excitation / abs($a)}]
    set rup [expr {$excitation / abs($top)}]
    set rest [expr {abs($vc) - abs($ref) - abs($a) - abs($top)}]
    if {$rest <= 0} {
        error "the lifted VC drives no current into R2"
    }
    dict create r1 $r1 r2 [expr {$excitation / $rest}] ra $ra rup $rup \
        rlow [expr {$excitation / abs($low)}] rnl [expr {$excitation / abs($nl)}] \
        rseg [expr {$excitation / abs($segment)}]
}

# Parameters of the core from the block runs in folder (blocks.txt of
# blocks_deck and taps.txt of taps_deck), and a dict of the fit residuals.
proc model::identify_core {folder} {
    variable unit_currents
    variable unit_reference
    variable array_current
    variable excitation
    variable tref

    set count [llength $unit_currents]
    set columns [columns [file join $folder blocks.txt] 10]
    set temps [lindex $columns 0]
    lassign [lrange $columns 1 end] array_a array_b array_q3 vc ref a top low nl segment
    set units {}
    set subs {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [columns [file join $folder unit_$index.txt] 2] unit_temps volts leak
        if {$unit_temps ne $temps} {
            error "unit_$index.txt is not swept over the temperatures of blocks.txt"
        }
        lappend units $volts
        lappend subs $leak
    }

    # unit npn law, its leakage, and the arrays
    set law [fit_npn $temps $unit_currents $units $subs $unit_reference]
    set params [dict filter $law key vg0 vbe0 eta nf nft i0]
    set fits [dict create npn_residual [dict get $law residual]]
    set mean_subs {}
    for {set i 0} {$i < [llength $temps]} {incr i} {
        set total 0.0
        foreach column $subs {
            set total [expr {$total + abs([lindex $column $i])}]
        }
        lappend mean_subs [expr {$total / $count}]
    }
    lassign [fit_substrate $temps $mean_subs] isub0 esub worst
    dict set params isub0 $isub0
    dict set params esub $esub
    dict set fits substrate_residual $worst
    foreach name {n1 n2 n3} volts [list $array_a $array_b $array_q3] {
        set counts [lmap temp $temps value $volts {
            units $law [substrate $isub0 $esub $temp] $array_current $value $temp
        }]
        set mean [expr {[tcl::mathop::+ {*}$counts] / double([llength $counts])}]
        dict set params $name $mean
        dict set fits ${name}_spread [expr {([tcl::mathfunc::max {*}$counts] - [tcl::mathfunc::min {*}$counts]) / $mean}]
    }

    # resistors: one TC for the core's unit, one for the segment
    set table [lmap v $vc r $ref x $a t $top l $low n $nl s $segment {
        resistances $excitation $v $r $x $t $l $n $s
    }]
    set core {r1 r2 ra rup rlow rnl}
    set sums [lmap row $table {tcl::mathop::+ {*}[lmap name $core {dict get $row $name}]}]
    lassign [temperature_fit $temps $sums] sum rtc1 rtc2 worst
    dict set params rtc1 $rtc1
    dict set params rtc2 $rtc2
    set drift 0.0
    foreach name $core {
        set values [lmap row $table {dict get $row $name}]
        lassign [temperature_fit $temps $values] value
        dict set params $name $value
        foreach temp $temps r $values {
            set dt [expr {$temp - $tref}]
            set drift [expr {max($drift, abs($r / ($value * (1 + $rtc1 * $dt + $rtc2 * $dt * $dt)) - 1))}]
        }
    }
    dict set fits resistor_residual $drift
    lassign [temperature_fit $temps [lmap row $table {dict get $row rseg}]] rseg stc1 stc2 worst
    dict set params rseg $rseg
    dict set params stc1 $stc1
    dict set params stc2 $stc2
    dict set fits segment_residual $worst

    # tap against code, a straight line
    set codes {}
    set fractions {}
    foreach {- code value} [regexp -all -line -inline {^(\d+)\t(\S+)} [bench::read_file [file join $folder taps.txt]]] {
        lappend codes $code
        lappend fractions $value
    }
    if {$codes ne [lsort -integer [lsort -unique $codes]] || [llength $codes] != 32} {
        error "taps.txt holds [llength $codes] fractions, not one for each of the 32 codes"
    }
    measure::numbers "tap fractions" $fractions
    lassign [polynomial $codes $fractions 1] tap0 tapstep
    dict set params tap0 $tap0
    dict set params tapstep $tapstep
    dict set fits tap_residual [residual $codes $fractions [list $tap0 $tapstep]]

    list $params $fits
}

# The amplifier's parameters from the files of amplifier_deck in folder,
# added to params and fits: its offset, Q3's current per volt of VREF, and
# the supply's effect on both about vdd.
proc model::identify_amplifier {folder vdd params fits} {
    variable tref
    lassign [joined [file join $folder amplifier_cold.txt] [file join $folder amplifier_hot.txt] 3] \
        temps offsets copies outputs
    set offsets [lmap value $offsets {expr {double($value)}}]
    lassign [polynomial [lmap temp $temps {expr {$temp - $tref}}] $offsets 2] vos0 vos1 vos2
    dict set fits offset_residual [residual [lmap temp $temps {expr {$temp - $tref}}] $offsets [list $vos0 $vos1 $vos2]]
    set conductances [lmap copy $copies output $outputs {expr {abs($copy) / $output}}]
    lassign [temperature_fit $temps $conductances] g30 g31 g32 worst
    dict set fits copy_residual $worst

    # supply at 25 C, straight lines about the corner's VDD
    lassign [joined [file join $folder supply_low.txt] [file join $folder supply_high.txt] 3] \
        supplies offsets copies outputs
    set offsets_dd [lindex [polynomial [lmap s $supplies {expr {$s - $vdd}}] $offsets 1] 1]
    set conductances [lmap copy $copies output $outputs {expr {abs($copy) / $output}}]
    lassign [polynomial [lmap s $supplies {expr {$s - $vdd}}] $conductances 1] g3v g3dd
    foreach {name value} [list vos0 $vos0 vos1 $vos1 vos2 $vos2 vosdd $offsets_dd \
        g30 $g30 g31 $g31 g32 $g32 g3dd [expr {$g3dd / $g3v}] tref $tref vddref $vdd] {
        dict set params $name $value
    }
    list $params $fits
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# Parameters in the order of model/fennel_ref.va, with the unit each is
# printed in and its scale to that unit.
namespace eval model {
    variable layout {
        tref    C     1       vddref  V     1
        vg0     V     1       vbe0    V     1       eta     -     1
        nf      -     1       nft     ppm/K 1e6     i0      nA    1e9
        isub0   pA    1e12    esub    eV    1
        n1      -     1       n2      -     1       n3      -     1
        r1      kOhm  1e-3    r2      kOhm  1e-3    ra      kOhm  1e-3
        rup     kOhm  1e-3    rlow    kOhm  1e-3    rnl     kOhm  1e-3
        rtc1    ppm/K 1e6     rtc2    ppm/K2 1e6
        rseg    kOhm  1e-3    stc1    ppm/K 1e6     stc2    ppm/K2 1e6
        tap0    -     1       tapstep -     1
        vos0    uV    1e6     vos1    uV/K  1e6     vos2    uV/K2 1e6     vosdd  uV/V  1e6
        g30     uS    1e6     g31     ppm/K 1e6     g32     ppm/K2 1e6    g3dd   ppm/V 1e6
    }
}

# Compiles the model into folder with OpenVAF, and returns the .osdi path.
proc model::compile {folder} {
    variable root
    set openvaf [auto_execok openvaf]
    if {$openvaf eq ""} {
        error "openvaf is not on PATH"
    }
    set source [file join $root model fennel_ref.va]
    set osdi [file join $folder fennel_ref.osdi]
    file delete -force $osdi
    if {[catch {exec {*}$openvaf $source -o $osdi 2>@1} message] || ![file isfile $osdi]} {
        error "openvaf could not compile model/fennel_ref.va: $message"
    }
    return $osdi
}

# The model at each code, swept in temperature at vdd and vddd.
proc model::model_deck {params vdd vddd codes} {
    variable sweep
    set card {}
    foreach name [dict keys $params] {
        lappend card [format "+ %s=%.10g" $name [dict get $params $name]]
    }
    set lines [list "* fennel_ref model against temperature" \
        ".model fennel_ref_card fennel_ref" {*}$card \
        "VSUP   VDD   0  $vdd" \
        "VSUPD  VDDD  0  $vddd"]
    set saves {}
    foreach code $codes {
        set pins [lrange [gate_nodes $code VDDD] 0 4]
        lappend lines "NREF$code  VDD 0 VDDD vref$code [join $pins]  fennel_ref_card" \
            "CLOAD$code  vref$code  0  10p"
        lappend saves v(vref$code)
    }
    lappend lines ".control" "dc temp $sweep" "wrdata model.txt [join $saves]" ".endc" ".end"
    join $lines \n
}

# ----------------------------------------------------------------------------
# The whole procedure
# ----------------------------------------------------------------------------

# Block runs in folder and the parameters that they give, with a dict of
# the fit residuals. parts holds the core's resistors and npn arrays apart
# (write_parts), settled the node voltages of the macro settled at code 16,
# 25 C, which seed the amplifier's run.
proc model::identify {folder head parts vdd settled} {
    variable unit_currents
    for {set index 0} {$index < [llength $unit_currents]} {incr index} {
        file delete [file join $folder unit_$index.txt]
    }
    sample::run $folder blocks [blocks_deck $head $parts $vdd]
    file delete [file join $folder taps.txt]
    sample::run $folder taps [taps_deck $head $vdd]
    lassign [identify_core $folder] params fits

    set resistors [dict filter $params key r1 ra]
    set log [sample::run $folder amplifier [amplifier_deck $head $parts $vdd $settled $resistors]]
    if {abs([bench::value [bench::values $log] vref_op] - [dict get $settled vref]) > 0.05} {
        error "the amplifier's run settled away from the macro's VREF"
    }
    lassign [identify_amplifier $folder $vdd $params $fits] params fits
    list [ordered $params] $fits
}

# The macro settled and swept at each code, a worker each, in folders
# macro_cCODE under folder. Returns a dict from code to the worker's result.
proc model::macro {folder head vdd codes} {
    variable workers
    variable root
    set jobs {}
    foreach code $codes {
        set place [file join $folder macro_c$code]
        file delete -force $place
        file mkdir $place
        file copy -force [file join $folder .spiceinit] $place
        bench::write_file [file join $place job.tcl] [dict create kind settle_sweep head $head vdd $vdd code $code]
        lappend jobs [list macro_c$code [list [info nameofexecutable] [file join $root scripts lib sample.tcl] $place]]
    }
    set outcomes [sample::pool $jobs $workers]
    set macro {}
    foreach code $codes {
        lassign [dict get $outcomes macro_c$code] status output
        set path [file join $folder macro_c$code result.tcl]
        if {$status != 0 || ![file isfile $path]} {
            error "the macro at code $code did not run: [string trim $output]"
        }
        dict set macro $code [bench::read_file $path]
    }
    return $macro
}

# Block runs, parameters, the macro and the model at codes 0, 16 and 31,
# all in folder, which holds the kit's .spiceinit. head includes the models
# and options of the corner, cells is the path of the leaf cells. Returns a
# dict: params, fits, temps, and for each code the lists macro_CODE and
# model_CODE (V), err_CODE (V), and err (V), the largest.
proc model::check {folder head cells vdd vddd} {
    variable codes
    set parts [file join $folder parts.spice]
    write_parts $cells $parts
    set head "$head\n.include $cells"

    set macro [macro $folder $head $vdd $codes]
    set settled [bench::last_point [file join $folder macro_c16 trimmed.raw]]
    lassign [identify $folder $head $parts $vdd $settled] params fits

    # model
    set place [file join $folder model]
    file delete -force $place
    file mkdir $place
    set osdi [compile $place]
    bench::write_file [file join $place .spiceinit] "set num_threads=1\nosdi $osdi"
    sample::run $place model [model_deck $params $vdd $vddd $codes]
    set columns [columns [file join $place model.txt] [llength $codes]]
    set temps [lindex $columns 0]

    set result [dict create params $params fits $fits temps $temps]
    set worst 0.0
    foreach code $codes curve [lrange $columns 1 end] {
        set reference [dict get $macro $code]
        set macro_temps [dict get $reference temps]
        if {[llength $macro_temps] != [llength $temps]} {
            error "the macro at code $code has [llength $macro_temps] temperatures, the model [llength $temps]"
        }
        set error 0.0
        foreach temp $temps macro_temp $macro_temps modelled $curve simulated [dict get $reference vrefs] {
            if {abs($temp - $macro_temp) > 1e-6} {
                error "the macro at code $code is at $macro_temp C where the model is at $temp C"
            }
            set error [expr {max($error, abs($modelled - $simulated))}]
        }
        dict set result macro_$code [dict get $reference vrefs]
        dict set result model_$code $curve
        dict set result err_$code $error
        set worst [expr {max($worst, $error)}]
    }
    dict set result err $worst
    return $result
}

# params in the order of the model's layout; fails on a missing one.
proc model::ordered {params} {
    variable layout
    set result {}
    foreach {name unit scale} $layout {
        if {![dict exists $params $name]} {
            error "no value of the model parameter $name"
        }
        dict set result $name [dict get $params $name]
    }
    return $result
}

# Lines of the parameters, each in its unit.
proc model::parameter_lines {params} {
    variable layout
    set lines {}
    foreach {name unit scale} $layout {
        lappend lines [format "  %-8s %14.6g  %s" $name [expr {[dict get $params $name] * $scale}] $unit]
    }
    return $lines
}

# 'name = number' lines of a check's result: the parameters in their units,
# the error at each code, and err_mv last.
proc model::figure_lines {result} {
    variable layout
    variable codes
    set params [dict get $result params]
    set lines {}
    foreach {name unit scale} $layout {
        set suffix [string map {/ _per_ ppm ppm uV uv uS us nA na pA pa kOhm kohm eV ev V v C c K k} $unit]
        set figure [expr {$unit eq "-" ? $name : "${name}_$suffix"}]
        lappend lines [format "%s = %.6g" $figure [expr {[dict get $params $name] * $scale}]]
    }
    foreach code $codes {
        lappend lines [format "err_c%d_mv = %.4f" $code [expr {[dict get $result err_$code] * 1e3}]]
    }
    lappend lines [format "err_mv = %.4f" [expr {[dict get $result err] * 1e3}]]
}

# ----------------------------------------------------------------------------
# Worker
# ----------------------------------------------------------------------------

# tclsh model.tcl FOLDER runs the block runs of FOLDER/job.tcl (a dict with
# head, parts, vdd and settled, the path of the settled macro's raw file)
# and writes the parameters to FOLDER/params.tcl.
proc model::work {folder} {
    set job [bench::read_file [file join $folder job.tcl]]
    set settled [bench::last_point [dict get $job settled]]
    lassign [identify $folder [dict get $job head] [dict get $job parts] [dict get $job vdd] $settled] params
    bench::write_file [file join $folder params.tcl] $params
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh model.tcl FOLDER"
        exit 2
    }
    if {[catch {model::work [lindex $argv 0]} message]} {
        puts stderr "model: $message"
        exit 1
    }
}

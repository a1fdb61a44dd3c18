# ----------------------------------------------------------------------------
# fennel_trim.tcl  Magic script that draws the trim string and tap tree
# ----------------------------------------------------------------------------
# Run by make from build/, where it writes fennel_trim_magic.gds.

load fennel_trim -silent

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# rppd row: 31 units and a dummy at each end, 2.48 um pitch. The tree's
# switches sit on the same pitch, level 1 under the taps and levels 2 to 5
# in one row below, each node's switch centred between its children.
set pitch     2.48
set res_count 33
set res_y     0.0
set term_lo   4.135
set term_hi   4.425
set ring_lo   4.91

set row_a     -8.2
set row_b     -13.9
set ends_y    -5.7

# Track plan. A gate line at VDD carries the supply's ripple, so no gate
# track crosses a tap or node wire. The level 1 gate tracks run on Metal2
# between VSS guards and under a VSS strip, which the level 1 drains cross
# on Metal4. Every other gate track lies below row_b, whose switches face
# it, and the level 1 lines come up the right edge, clear of the nodes.
set tree_tracks {
    N1 -11.0   N2 -11.6   N3 -12.2   N4 -12.8   VTAP -13.4
    G0_1 -15.2 G1_1 -15.8 G0_2 -16.4 G1_2 -17.0
    G0_3 -17.6 G1_3 -18.2 G0_4 -18.8 G1_4 -19.4
    G0_0 -20.0 G1_0 -20.6
}

# level 1 gate tracks on Metal2 (y and riser x), between VSS guard tracks
set level1_tracks {G0_0 {-9.2 80.4} G1_0 {-9.8 81.0}}
set level1_guards {-8.65 -10.31}

# VSS shields on Metal3: the strip over the level 1 gate tracks, the track
# over the gate group, and the x of their ties
set shield_strip {-10.61 -8.55 79.8}
set shield_track {-14.6 77.5}
set shield_tie   -2.7

# VTAP leaves its track down a Metal2 jog to keep its pin
set vtap_jog  -1.5
set vtap_pin  -18.4

# driver rows: top edge of each VDD rail
set driver_top  {-19.4 -30.8}
set bottom_edge -41.0
set left_edge   -3.0
set right_edge  81.4
set vss_strip   {-3.0 -2.4}
set vdd_strip   {79.0 79.6}

proc place {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# Via stacks: the lower metal runs vertical on Metal2 and Metal4, so each
# pad is long in the direction of its line and keeps 0.05 um at the ends.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect via1   [expr {$x - 0.1}]   [expr {$y - 0.1}]   [expr {$x + 0.1}]   [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect via2   [expr {$x - 0.1}]   [expr {$y - 0.1}]   [expr {$x + 0.1}]   [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal4 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect via3   [expr {$x - 0.1}]   [expr {$y - 0.1}]   [expr {$x + 0.1}]   [expr {$y + 0.1}]
}

proc vline {layer x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - 0.105}] $y1 [expr {$x + 0.105}] $y2
}

proc hline {layer y x1 x2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc port_label {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A kit device drawn once by Magic's generator, then placed by its origin
proc device_cell {generator args} {
    set before [cellname list allcells]
    place 0 0 0 0
    magic::gencell sg13g2::$generator probe {*}$args doports 0
    select cell probe
    delete
    foreach name [cellname list allcells] {
        if {[lsearch $before $name] < 0} {return $name}
    }
}

proc put {kind x y} {
    getcell $::cell($kind) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Each kind: generator and sizes, S/D pad offset, pad y, gate pad y, Activ
# bottom and top, all from the device's own origin. The drivers' N devices
# take their gate contact on top and P devices underneath, facing the
# channel. The switches take it underneath, facing their gate tracks.
set kinds {
    sw  {sg13_hv_nmos w 0.3 l 0.5} 0.44  0.095 -0.275 -0.055 0.245
    n11 {sg13_hv_nmos w 1 l 1}     0.69 -0.095  0.625 -0.595 0.405
    n54 {sg13_hv_nmos w 0.5 l 4}   2.19 -0.095  0.375 -0.345 0.155
    p12 {sg13_hv_pmos w 1 l 2}     1.19  0.095 -0.625 -0.405 0.595
    p21 {sg13_hv_pmos w 2 l 1}     0.69  0.095 -1.125 -0.905 1.095
    p11 {sg13_hv_pmos w 1 l 1}     0.69  0.095 -0.625 -0.405 0.595
}
foreach {kind spec pad_dx pad_y gate_y act_lo act_hi} $kinds {
    lassign $spec generator w_key w l_key l
    if {[string match n* $kind]} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set cell($kind) [device_cell $generator w $w l $l nf 1 {*}$contacts \
        viasrc 0 viadrn 0 viagate 0]
    set dx($kind)   $pad_dx
    set py($kind)   $pad_y
    set gy($kind)   $gate_y
    set alo($kind)  $act_lo
    set ahi($kind)  $act_hi
}

# Tree track connections, drawn at the end from the x of each stub
proc tree_stub {net x} {lappend ::tree_x($net) $x}

proc tree_y {net} {
    regsub {^(N[1-4])_\d+$} $net {\1} net
    dict get $::tree_tracks $net
}

# ----------------------------------------------------------------------------
# rppd row
# ----------------------------------------------------------------------------
# bar 0: the bar contacts that Magic draws by default break CntB.h1.
set res_cell [device_cell rppd w 2 l 8 nx $res_count bar 0 guard 1 vias 0]
set res_mid  [expr {($res_count - 1) / 2.0 * $pitch}]
getcell $res_cell child 0 0 parent [format %.3fum $res_mid] [format %.3fum $res_y]

proc unit_x {unit} {expr {$unit * $::pitch}}

proc terminal {unit side x1 x2} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y1 [expr {$::res_y + $sign * $::term_lo}]
    set y2 [expr {$::res_y + $sign * $::term_hi}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc term_y {side} {
    expr {$::res_y + ($side eq "top" ? 1 : -1) * ($::term_lo + $::term_hi) / 2.0}
}

# Tap k joins units k and k+1; odd taps on top, even underneath. BOT is the
# foot of unit 1 and TOP the head of unit 31. Every tap line runs down the
# gap after unit k, so that no metal crosses a resistor body.
proc tap_side {k} {expr {$k % 2 ? "top" : "bottom"}}
proc tap_x    {k} {expr {($k + 0.5) * $::pitch}}

for {set k 0} {$k <= 31} {incr k} {
    set side [tap_side $k]
    set x [tap_x $k]
    set y [term_y $side]
    if {$k == 0} {
        terminal 1 $side [expr {[unit_x 1] - 0.98}] [expr {[unit_x 1] + 0.98}]
        set via_x [expr {[unit_x 1] - 0.8}]
    } elseif {$k == 31} {
        terminal 31 $side [expr {[unit_x 31] - 0.98}] [expr {[unit_x 31] + 0.98}]
        set via_x [expr {[unit_x 31] + 0.8}]
    } else {
        terminal $k $side [expr {[unit_x $k] - 0.98}] [expr {[unit_x [expr {$k + 1}]] + 0.98}]
        set via_x $x
    }
    via1 $via_x $y
    rect metal2 [expr {min($x, $via_x) - 0.105}] [expr {$y - 0.105}] [expr {max($x, $via_x) + 0.105}] [expr {$y + 0.105}]
    vline metal2 $x $y [expr {$row_a + $py(sw)}]
}

# string ends out to the sides
rect metal2 $left_edge [expr {$ends_y - 0.105}] [tap_x 0] [expr {$ends_y + 0.105}]
rect metal2 [tap_x 31] [expr {$ends_y - 0.105}] $right_edge [expr {$ends_y + 0.105}]

# dummies to the guard ring
foreach unit [list 0 [expr {$res_count - 1}]] {
    set x [unit_x $unit]
    rect metal1 [expr {$x - 0.2}] [expr {$res_y - $ring_lo - 0.08}] [expr {$x + 0.2}] [expr {$res_y - $term_lo}]
    rect metal1 [expr {$x - 0.2}] [expr {$res_y + $term_lo}] [expr {$x + 0.2}] [expr {$res_y + $ring_lo + 0.08}]
}

# ring to the VSS strip
set ring_left [expr {$res_mid - $res_count / 2.0 * $pitch - 0.44}]
rect metal1 [lindex $vss_strip 0] [expr {$res_y - 0.3}] [expr {$ring_left + 0.2}] [expr {$res_y + 0.3}]

# ----------------------------------------------------------------------------
# Tap tree
# ----------------------------------------------------------------------------
# One switch: child and parent up to their nodes, gate down to its line.
# Level 1 takes its source from the tap line above, its gate on Metal1 to
# the Metal2 track and its drain over the shield on Metal4. Level 2 turns
# its channel round, so that its child via keeps clear of the level 1
# drains that land on the same track.
proc tree_switch {x y child gate parent {turned 0}} {
    put sw $x $y
    set pad_y [expr {$y + $::py(sw)}]
    set gate_y [expr {$y + $::gy(sw)}]
    set side [expr {$turned ? -1 : 1}]
    set xs [expr {$x - $side * $::dx(sw)}]
    set xd [expr {$x + $side * $::dx(sw)}]

    # pads grown away from the gate contact, for Metal1 area
    foreach xp [list $xs $xd] {
        via1 $xp $pad_y
        rect metal1 [expr {$xp - 0.145}] $pad_y [expr {$xp + 0.145}] [expr {$pad_y + 0.255}]
    }

    if {$child eq ""} {
        set track [lindex [dict get $::level1_tracks $gate] 0]
        rect metal1 [expr {$x - 0.145}] [expr {$track - 0.105}] [expr {$x + 0.145}] $gate_y
        via1 $x $track
        lappend ::level1_x($gate) $x
        # drain stack grown upwards, clear of the guard
        via2 $xd $pad_y
        via3 $xd $pad_y
        rect metal2 [expr {$xd - 0.105}] [expr {$pad_y - 0.145}] [expr {$xd + 0.105}] [expr {$pad_y + 0.555}]
        rect metal3 [expr {$xd - 0.35}] [expr {$pad_y - 0.105}] [expr {$xd + 0.35}] [expr {$pad_y + 0.105}]
        vline metal4 $xd $pad_y [tree_y $parent]
        via3 $xd [tree_y $parent]
        tree_stub $parent $xd
        return
    }

    via1 $x $gate_y
    rect metal1 [expr {$x - 0.145}] [expr {$gate_y - 0.255}] [expr {$x + 0.145}] $gate_y
    vline metal2 $x $gate_y [tree_y $gate]
    via2 $x [tree_y $gate]
    tree_stub $gate $x

    vline metal2 $xd $pad_y [tree_y $parent]
    via2 $xd [tree_y $parent]
    tree_stub $parent $xd

    vline metal2 $xs $pad_y [tree_y $child]
    via2 $xs [tree_y $child]
    tree_stub $child $xs
}

# level 1: one switch under each tap, its source on the tap line
for {set k 0} {$k < 32} {incr k} {
    set gate [expr {$k % 2 ? "G0_0" : "G1_0"}]
    set parent N1_[expr {$k / 2}]
    tree_switch [expr {[tap_x $k] + $dx(sw)}] $row_a "" $gate $parent
}

# levels 2 to 5: slot n holds the switch of level 2 + (trailing zeros of n)
for {set n 1} {$n < 32} {incr n} {
    if {$n == 16} continue
    set zeros 0
    while {($n >> $zeros) % 2 == 0} {incr zeros}
    set level [expr {$zeros + 2}]
    set index [expr {$n >> ($zeros + 1)}]
    set gate [expr {$index % 2 ? "G0_" : "G1_"}][expr {$level - 1}]
    set child N[expr {$level - 1}]_$index
    set parent [expr {$level == 5 ? "VTAP" : "N${level}_[expr {$index / 2}]"}]
    tree_switch [expr {$n * $pitch}] $row_b $child $gate $parent [expr {$level == 2}]
}

# ----------------------------------------------------------------------------
# Gate line drivers
# ----------------------------------------------------------------------------
# Two rows, each a PMOS row under its VDD rail, a channel of Metal3 tracks
# and an NMOS row over its VSS rail. A column is one inverter or one half
# of a NOR; its gate is one Metal1 strip through the channel.
set column_width {A 3.6 C 2.6 D 5.6 NA 2.6 NB 2.6}
set column_kinds {A {p12 n11} C {p21 n11} D {p12 n54} NA {p11 n11} NB {p11 n11}}

proc ys     {} {expr {$::top - 4.0}}
proc ytrack {index} {expr {$::top - 4.6 - 0.6 * $index}}
proc yjog   {} {expr {$::top - 7.0}}
proc yp     {p} {expr {$::top - 1.3 - $::ahi($p)}}
proc yn     {n} {expr {$::top - 9.0 - $::alo($n)}}

proc column {x type} {
    lassign [dict get $::column_kinds $type] p n
    put $p $x [yp $p]
    put $n $x [yn $n]
    rect metal1 [expr {$x - 0.15}] [expr {[yn $n] + $::gy($n)}] [expr {$x + 0.15}] [expr {[yp $p] + $::gy($p)}]

    # sources to the rails; a NOR's upper PMOS hangs from its partner
    set xs [expr {$x - $::dx($p)}]
    if {$type ne "NB"} {
        rect metal1 [expr {$xs - 0.13}] [expr {[yp $p] + $::py($p)}] [expr {$xs + 0.13}] [expr {$::top - 0.3}]
    }
    set xs [expr {$x - $::dx($n)}]
    rect metal1 [expr {$xs - 0.13}] [expr {$::top - 9.9}] [expr {$xs + 0.13}] [expr {[yn $n] + $::py($n)}]

    # drains joined on Metal2, except in a NOR's first half
    set xp [expr {$x + $::dx($p)}]
    set xn [expr {$x + $::dx($n)}]
    set yp [expr {[yp $p] + $::py($p)}]
    set yn [expr {[yn $n] + $::py($n)}]
    via1 $xn $yn
    if {$type eq "NA"} {
        set partner [expr {$x + [dict get $::column_width NA] - $::dx($p)}]
        rect metal1 [expr {$xp - 0.13}] [expr {$yp - 0.15}] [expr {$partner + 0.13}] [expr {$yp + 0.15}]
        return
    }
    via1 $xp $yp
    vline metal2 $xp $yp [yjog]
    rect metal2 [expr {min($xp, $xn) - 0.105}] [expr {[yjog] - 0.105}] [expr {max($xp, $xn) + 0.105}] [expr {[yjog] + 0.105}]
    vline metal2 $xn [yjog] $yn
}

# channel connections
proc channel_stub {net x} {
    lappend ::channel_x($::row,$net) $x
    set ::channel_index($::row,$net) [dict get $::track $net]
}

# A stack on a gate strip carries enough Metal2 and Metal3 for the area rules.
proc stack {x y {top via2}} {
    via1 $x $y
    via2 $x $y
    vline metal2 $x [expr {$y - 0.35}] [expr {$y + 0.35}]
    if {$top eq "via3"} {
        via3 $x $y
        rect metal3 [expr {$x - 0.35}] [expr {$y - 0.105}] [expr {$x + 0.35}] [expr {$y + 0.105}]
    }
}

proc gate_in {x net} {
    set y [ytrack [dict get $::track $net]]
    stack $x $y
    channel_stub $net $x
}

proc drain_out {x type net} {
    lassign [dict get $::column_kinds $type] p n
    set y [ytrack [dict get $::track $net]]
    set xd [expr {$x + ($type eq "NA" ? $::dx($n) : $::dx($p))}]
    if {$type eq "NA"} {
        vline metal2 $xd [expr {[yn $n] + $::py($n)}] $y
    }
    via2 $xd $y
    channel_stub $net $xd
}

# Gate lines rise on Metal4 from the PMOS drain to their tree track.
proc riser {x type net} {
    lassign [dict get $::column_kinds $type] p n
    set xd [expr {$x + $::dx($p)}]
    set y  [expr {[yp $p] + $::py($p)}]
    via2 $xd $y
    via3 $xd $y
    rect metal3 [expr {$xd - 0.35}] [expr {$y - 0.105}] [expr {$xd + 0.35}] [expr {$y + 0.105}]
    vline metal4 $xd $y [tree_y $net]
    via3 $xd [tree_y $net]
    tree_stub $net $xd
}

# A gate fed from a tree track (bit 4's far-end feedback) or a port
proc drop {x net} {
    set y [ys]
    stack $x $y via3
    if {$net in {C0 C1 C2 C3 C4 CB4}} {
        vline metal4 $x $y $::bottom_edge
        set ::port_x($net) $x
    } else {
        vline metal4 $x $y [tree_y $net]
        via3 $x [tree_y $net]
        tree_stub $net $x
    }
}

# Bits 0 to 3: C -> X0 -> X1, X0 -> Y0 -> G0 and X1 -> Y1 -> G1
proc bit_group {x b} {
    set ::track [dict create X0_$b 0 X1_$b 1 Y0_$b 2 Y1_$b 3]
    set order [list A C$b X0_$b A X0_$b X1_$b C X0_$b Y0_$b D Y0_$b G0_$b C X1_$b Y1_$b D Y1_$b G1_$b]
    foreach {type in out} $order {
        set w [dict get $::column_width $type]
        set xc [expr {$x + $w / 2.0}]
        column $xc $type
        if {[string match C? $in]} {drop $xc $in} else {gate_in $xc $in}
        if {[string match G* $out]} {riser $xc $type $out} else {drain_out $xc $type $out}
        set x [expr {$x + $w}]
    }
    return $x
}

# Bit 4, one side: NOR of its code line and the partner's far end, then
# the delay and line driver
proc bit4_half {x side} {
    set other [expr {1 - $side}]
    set code [expr {$side ? "CB4" : "C4"}]
    set ::track [dict create X${side}_4 0 Y${side}_4 1]
    set order [list NA $code X${side}_4 NB G${other}_4 X${side}_4 C X${side}_4 Y${side}_4 D Y${side}_4 G${side}_4]
    foreach {type in out} $order {
        set w [dict get $::column_width $type]
        set xc [expr {$x + $w / 2.0}]
        column $xc $type
        if {[string match G* $in] || [string match C* $in]} {drop $xc $in} else {gate_in $xc $in}
        if {[string match G* $out]} {riser $xc $type $out} else {drain_out $xc $type $out}
        set x [expr {$x + $w}]
    }
    return $x
}

# Bit 4's halves sit at the two ends of the upper row, so that each gate
# line passes its switch before it reaches the partner's NOR.
set row_plan {
    {1.0 {half 0} {bit 3} {bit 2} {half 1}}
    {1.6 {bit 0} {bit 1}}
}

foreach top $driver_top plan $row_plan row {0 1} {
    set x     [lindex $plan 0]
    set left  $x
    foreach group [lrange $plan 1 end] {
        lassign $group what b
        if {$what eq "half"} {set x [bit4_half $x $b]} else {set x [bit_group $x $b]}
        set x [expr {$x + 0.8}]
    }
    set right [expr {$x - 0.8}]

    # rails, ties and well
    rect nwell  [expr {$left - 1.0}] [expr {$top - 4.0}] [expr {$right + 1.0}] [expr {$top + 0.4}]
    rect nsd    [expr {$left - 0.65}] [expr {$top - 0.45}] [expr {$right + 0.65}] [expr {$top - 0.15}]
    rect nsc    [expr {$left - 0.5}] [expr {$top - 0.45}] [expr {$right + 0.5}] [expr {$top - 0.15}]
    rect metal1 [expr {$left - 0.8}] [expr {$top - 0.6}] [lindex $vdd_strip 1] $top
    rect psd    [expr {$left - 0.65}] [expr {$top - 10.05}] [expr {$right + 0.65}] [expr {$top - 9.75}]
    rect psc    [expr {$left - 0.5}] [expr {$top - 10.05}] [expr {$right + 0.5}] [expr {$top - 9.75}]
    rect metal1 [lindex $vss_strip 0] [expr {$top - 10.2}] [expr {$right + 0.3}] [expr {$top - 9.6}]

    foreach key [array names channel_x $row,*] {
        set xs [lsort -real $channel_x($key)]
        hline metal3 [ytrack $channel_index($key)] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    }
}

# ----------------------------------------------------------------------------
# Tree tracks, supplies and ports
# ----------------------------------------------------------------------------
# level 1 gate lines up the right edge from their Metal3 feeds
foreach {net plan} $level1_tracks {
    lassign $plan y x
    tree_stub $net $x
    via3 $x [tree_y $net]
    vline metal4 $x [tree_y $net] $y
    via3 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.105}] [expr {$x + 0.35}] [expr {$y + 0.105}]
    set xs [lsort -real $level1_x($net)]
    hline metal2 $y [expr {[lindex $xs 0] - 0.3}] [expr {$x + 0.3}]
}

tree_stub VTAP $vtap_jog
foreach net [array names tree_x] {
    set xs [lsort -real $tree_x($net)]
    hline metal3 [tree_y $net] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
}
via2 $vtap_jog [tree_y VTAP]
vline metal2 $vtap_jog [tree_y VTAP] $vtap_pin
via2 $vtap_jog $vtap_pin
hline metal3 $vtap_pin $left_edge [expr {$vtap_jog + 0.3}]

# guards and shields, tied down to the VSS strip
foreach y $level1_guards {
    hline metal2 $y $left_edge [lindex $shield_strip 2]
    via1 $shield_tie $y
}
lassign $shield_strip y1 y2 x2
rect metal3 $left_edge $y1 $x2 $y2
stack $shield_tie [expr {($y1 + $y2) / 2.0}]
lassign $shield_track y x2
hline metal3 $y $left_edge $x2
stack $shield_tie $y

# VSS strip from the ring to the lower VSS rail, tied along its length;
# VDD strip joining the two VDD rails
lassign $vss_strip vss_left vss_right
lassign $vdd_strip vdd_left vdd_right
set vss_bottom [expr {[lindex $driver_top end] - 10.2}]
rect metal1 $vss_left $vss_bottom $vss_right [expr {$res_y + 0.3}]
rect psd [expr {$vss_left + 0.15}] [expr {$vss_bottom + 0.15}] [expr {$vss_right - 0.15}] [expr {$res_y - 0.15}]
rect psc [expr {$vss_left + 0.15}] [expr {$vss_bottom + 0.3}] [expr {$vss_right - 0.15}] [expr {$res_y - 0.3}]
rect metal1 $vdd_left [expr {[lindex $driver_top end] - 0.6}] $vdd_right [lindex $driver_top 0]

port_label TOP  metal2 [expr {$right_edge - 0.5}] [expr {$ends_y - 0.105}] $right_edge [expr {$ends_y + 0.105}]
port_label BOT  metal2 $left_edge [expr {$ends_y - 0.105}] [expr {$left_edge + 0.5}] [expr {$ends_y + 0.105}]
port_label VTAP metal3 $left_edge [expr {$vtap_pin - 0.15}] [expr {$left_edge + 0.5}] [expr {$vtap_pin + 0.15}]
foreach net {C0 C1 C2 C3 C4 CB4} {
    set x $port_x($net)
    port_label $net metal4 [expr {$x - 0.105}] $bottom_edge [expr {$x + 0.105}] [expr {$bottom_edge + 0.5}]
}
set y [lindex $driver_top 0]
port_label VDD metal1 $vdd_left [expr {$y - 0.6}] $vdd_right $y
port_label VSS metal1 $vss_left [expr {$res_y - 0.3}] $vss_right [expr {$res_y + 0.3}]

gds write fennel_trim_magic.gds
quit -noprompt

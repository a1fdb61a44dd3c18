# ----------------------------------------------------------------------------
# fennel_ls.tcl  Magic script that draws the level shifter
# ----------------------------------------------------------------------------
# Run by make from build/, where it writes fennel_ls_magic.gds.

load fennel_ls -silent

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc place {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# One cut of Via1 to Via4 centred on x y, with square metal pads on both of
# its layers. Magic's cut box is the 0.19 um cut with a 5 nm border, so the
# default 0.3 um pad gives the 0.05 um end cover.
proc via {cut x y {pad 0.3}} {
    set layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    set half [expr {$pad / 2.0}]
    foreach metal [dict get $layers $cut] {
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {cuts x y {pad 0.3}} {
    foreach cut $cuts {
        via $cut $x $y $pad
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# One kit cell, generated once and placed by its own origin with put
proc generate {gencell args} {
    set before [cellname list allcells]
    box 0 0 0 0
    magic::gencell sg13g2::$gencell generated doports 0 {*}$args
    select cell generated
    delete
    foreach name [cellname list allcells] {
        if {[lsearch $before $name] < 0} {return $name}
    }
}

proc put {cell orient x y} {
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# NMOS keep the top poly contact and turn by 270, PMOS the bottom one and
# turn by 90, so every gate pad is on the left of its device and the source
# and drain strips face the rail and the channel. Sources and drains carry
# Metal1 only, and each gate pad a Via1 and a Metal2 pad.
set mos  {nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 100}
set ncut {topc 1 botc 0}
set pcut {topc 0 botc 1}

set nmos_a [generate sg13_hv_nmos {*}$mos {*}$ncut w 0.5 l 0.5]
set nmos_1 [generate sg13_hv_nmos {*}$mos {*}$ncut w 4   l 0.5]
set nmos_k [generate sg13_hv_nmos {*}$mos {*}$ncut w 0.5 l 2]
set nmos_q [generate sg13_hv_nmos {*}$mos {*}$ncut w 1   l 0.5]
set pmos_a [generate sg13_hv_pmos {*}$mos {*}$pcut w 1   l 0.5]
set pmos_1 [generate sg13_hv_pmos {*}$mos {*}$pcut w 0.5 l 4]
set pmos_q [generate sg13_hv_pmos {*}$mos {*}$pcut w 2   l 0.5]

# Device origins. The source strips of each row line up, NMOS at y 1.13
# to 1.39 and PMOS at y 8.02 to 8.28.
set y_n   1.70
set y_k   2.45
set y_p   7.71
set y_p1  5.96

set x_mna  1.10
set x_mn1  4.40
set x_mn2  9.365
set x_mnq  12.83
set x_mnqb 15.63
set x_mk   17.45
set x_mpa  1.35
set x_mp1  6.00
set x_mp2  7.90
set x_mpq  13.33
set x_mpqb 16.13

put $nmos_a 270 $x_mna  $y_n
put $nmos_1 270 $x_mn1  $y_n
put $nmos_1 270 $x_mn2  $y_n
put $nmos_q 270 $x_mnq  $y_n
put $nmos_q 270 $x_mnqb $y_n
put $nmos_k 270 $x_mk   $y_k
put $pmos_a 90  $x_mpa  $y_p
put $pmos_1 90  $x_mp1  $y_p1
put $pmos_1 90  $x_mp2  $y_p1
put $pmos_q 90  $x_mpq  $y_p
put $pmos_q 90  $x_mpqb $y_p

# ----------------------------------------------------------------------------
# Rails, taps and wells
# ----------------------------------------------------------------------------
set width 18.3

rect metal1 0.0  0.0  $width 0.6
rect hvpsd  0.3  0.08 18.0   0.52
rect hvpsc  0.37 0.15 17.93  0.45

# VDDD well of MPA, 1.8 um or more from the VDD well
rect nwell  0.3  6.5  2.65 9.9
rect metal1 0.3  8.8  2.9  9.8
rect hvnsd  0.92 8.83 2.03 9.27
rect hvnsc  0.99 8.9  1.96 9.2

rect nwell  4.5  3.0  9.0    9.9
rect nwell  4.5  6.5  17.95  9.9
rect metal1 3.3  8.8  $width 9.8
rect hvnsd  5.2  8.83 17.25  9.27
rect hvnsc  5.27 8.9  17.18  9.2

# Sources to the rails, over each device's whole strip (offsets from its
# origin)
proc source_down {x left right top} {
    rect metal1 [expr {$x + $left}] 0.5 [expr {$x + $right}] $top
}
proc source_up {x left right bottom} {
    rect metal1 [expr {$x + $left}] $bottom [expr {$x + $right}] 8.9
}
source_down $x_mna  -0.085 0.275 1.39
source_down $x_mn1  -1.835 2.025 1.39
source_down $x_mn2  -1.835 2.025 1.39
source_down $x_mnq  -0.335 0.525 1.39
source_down $x_mnqb -0.335 0.525 1.39
source_down $x_mk   -0.085 0.275 1.39
source_up   $x_mpa  -0.335 0.525 8.02
source_up   $x_mp1  -0.085 0.275 8.02
source_up   $x_mp2  -0.085 0.275 8.02
source_up   $x_mpq  -0.835 1.025 8.02
source_up   $x_mpqb -0.835 1.025 8.02

# ----------------------------------------------------------------------------
# Drains
# ----------------------------------------------------------------------------
# Metal1 bars from each NMOS drain strip to the PMOS one above it
rect metal1 1.015 2.01 1.315 7.40
rect metal1 5.975 2.01 6.275 3.90
rect metal1 7.875 2.01 8.175 3.90
rect metal1 13.00 2.01 13.30 7.40
rect metal1 15.80 2.01 16.10 7.40

# ----------------------------------------------------------------------------
# Latch tracks
# ----------------------------------------------------------------------------
set latb_y 2.60
set lat_y  4.05
rect metal3 4.00 [expr {$latb_y - 0.15}] 17.225 [expr {$latb_y + 0.15}]
rect metal3 5.475 [expr {$lat_y - 0.15}] 17.735 [expr {$lat_y + 0.15}]

# Metal2 line of width 0.3 centred on x
proc line {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# LATB: MN1 drain, MP2 gate, MNQ and MPQ gates, MK gate
via  via1 4.15 2.14
line 4.15 2.14 $latb_y
via  via2 4.15 $latb_y
line 7.525 $latb_y 4.10
via  via2 7.525 $latb_y
line 12.205 1.60 7.80
via  via2 12.205 $latb_y
via  via2 17.075 $latb_y

# LAT: MN2 drain, MP1 gate, MNQB and MPQB gates, MK drain
via  via1 9.65 2.14
line 9.65 2.14 $lat_y
via  via2 9.65 $lat_y
line 5.625 $lat_y 4.10
via  via2 5.625 $lat_y
line 15.005 1.60 7.80
via  via2 15.005 $lat_y
rect metal1 17.365 3.51 17.725 $lat_y
stack {via1 via2} 17.545 $lat_y 0.38

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# CX and CY sit over the transistors on Metal5 and TopMetal1. Each top
# plate leaves on a TopMetal1 tab to a TopVia1 beside its bottom plate,
# 1.12 um or more from the MiM contacts, and drops on Metal4 to its track.
set mim [generate cap_cmim w 5 l 5]

set cap_y 5.10
set cx_x  5.75
set cy_x  12.55
put $mim 0 $cx_x $cap_y
put $mim 0 $cy_x $cap_y

proc top_plate {x track_y} {
    set y [expr {$::cap_y - 3.74}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.63}] [expr {$x + 0.82}] [expr {$::cap_y - 2.1}]
    rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via4 $x $y
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track_y
    via via3 $x $track_y
}
top_plate $cx_x $latb_y
top_plate $cy_x $lat_y

# bottom plates: CX up to VDD, CY down to VSS
rect metal5 5.50 8.00 6.00 9.40
stack {via1 via2 via3 via4} 5.75 9.15 0.4
rect metal5 10.70 0.10 11.20 2.20
stack {via1 via2 via3 via4} 10.95 0.30 0.4

# ----------------------------------------------------------------------------
# Inputs, outputs and ports
# ----------------------------------------------------------------------------
# A: MNA and MPA gates
line 0.725 0.0 7.80

# AN: stub right of the MNA drain
rect metal1 1.315 2.01 1.80 2.27
via  via1 1.645 2.14
line 1.645 0.0 2.14

# D, DB: MN1 and MN2 gates
line 2.275 0.0 1.80
line 7.24  0.0 1.80

# Q, QB: from the output drains
via  via1 13.15 2.14
line 13.15 0.0 2.14
via  via1 15.95 2.14
line 15.95 0.0 2.14

port_label A    metal2 0.575 0.0 0.875 0.3
port_label AN   metal2 1.495 0.0 1.795 0.3
port_label D    metal2 2.125 0.0 2.425 0.3
port_label DB   metal2 7.09  0.0 7.39  0.3
port_label Q    metal2 13.00 0.0 13.30 0.3
port_label QB   metal2 15.80 0.0 16.10 0.3
port_label VDDD metal1 0.3   9.3 2.9    9.8
port_label VDD  metal1 3.3   9.3 $width 9.8
port_label VSS  metal1 0.0   0.0 $width 0.3

gds write fennel_ls_magic.gds
quit -noprompt

# ----------------------------------------------------------------------------
# fennel_core.tcl  Magic script that draws the bandgap core
# ----------------------------------------------------------------------------
# Run by make layout from build/, where it writes fennel_core_magic.gds.

# ----------------------------------------------------------------------------
# Kit cells and grid
# ----------------------------------------------------------------------------
# The kit's fixed npn13G2 is used because Magic's own npn generator writes
# GDS that the kit's DRC refuses. readonly keeps its layers as drawn.
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load fennel_core -silent

# npn pitch: neighbouring units share the substrate ring of the kit's cell
set pitch_x  5.8
set pitch_y  6.21
set columns  30
set rows     6
set npn_y    98.7

# rppd row: 72 units and a dummy at each end, 1.48 um pitch
set res_count 74
set res_pitch 1.48
set res_x     [expr {($columns - 1) * $pitch_x / 2.0}]
set res_y     41.5
set term_lo   40.095
set term_hi   40.385

# channel tracks on Metal3, top to bottom
set tracks    {VSS IQ3 VB VA VC}
set track_top [expr {$npn_y - 5.0}]

proc place {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc track_y {net} {
    set index [lsearch $::tracks $net]
    return [expr {$::track_top - 2.0 * $index - 0.5}]
}

proc port_label {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# npn array
# ----------------------------------------------------------------------------
# One net a column, point-symmetric about the array centre, so Q1, Q2 and Q3
# share one centroid. Columns 0 and 29 and rows 0 and 5 are dummies; each
# active column holds four units.
set va_columns  {10 19}
set iq3_columns {14 15}

set column_net {}
for {set column 0} {$column < $columns} {incr column} {
    if {$column == 0 || $column == $columns - 1} {
        lappend column_net VSS
    } elseif {$column in $va_columns} {
        lappend column_net VA
    } elseif {$column in $iq3_columns} {
        lappend column_net IQ3
    } else {
        lappend column_net VB
    }
}

proc cell_x {column} {expr {$column * $::pitch_x}}
proc cell_y {row}    {expr {$::npn_y + $row * $::pitch_y}}

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [cell_x $column]
        set y [cell_y $row]
        getcell npn13G2 child 0 0 parent [format %.3fum $x] [format %.3fum $y]

        set net [lindex $column_net $column]
        if {$net ne "VSS" && $row > 0 && $row < $rows - 1} {
            # base and collector pads to the column strip
            rect metal1 [expr {$x + 0.9}] [expr {$y - 1.26}] [expr {$x + 1.6}] [expr {$y - 1.02}]
            rect metal1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.6}] [expr {$y + 1.25}]
        } else {
            # dummy: base and collector to the VSS strip on its left
            rect metal1 [expr {$x - 2.75}] [expr {$y - 1.26}] [expr {$x - 0.9}] [expr {$y - 1.02}]
            rect metal1 [expr {$x - 2.75}] [expr {$y + 1.01}] [expr {$x - 0.9}] [expr {$y + 1.25}]
        }
    }
}

set array_left   [expr {[cell_x 0] - 3.05}]
set array_right  [expr {[cell_x [expr {$columns - 1}]] + 3.05}]
set array_bottom [expr {[cell_y 0] - 3.03}]
set array_top    [expr {[cell_y [expr {$rows - 1}]] + 3.48}]
set lead_bottom  [expr {[cell_y 0] - 4.2}]

# Each lead drops from a stack at the array's foot to its channel track.
proc lead {net x} {
    set y [track_y $net]
    rect metal1 [expr {$x - 0.2}] $::lead_bottom [expr {$x + 0.2}] [expr {$::lead_bottom + 0.4}]
    rect via1   [expr {$x - 0.2}] $::lead_bottom [expr {$x + 0.2}] [expr {$::lead_bottom + 0.4}]
    rect via2   [expr {$x - 0.2}] $::lead_bottom [expr {$x + 0.2}] [expr {$::lead_bottom + 0.4}]
    rect via3   [expr {$x - 0.2}] $::lead_bottom [expr {$x + 0.2}] [expr {$::lead_bottom + 0.4}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $::lead_bottom
    rect via3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# column strips of the active units
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [cell_x $column]
    set top [expr {[cell_y [expr {$rows - 2}]] + 1.25}]
    rect metal1 [expr {$x + 1.25}] $lead_bottom [expr {$x + 1.6}] $top
    lead [lindex $column_net $column] [expr {$x + 1.4}]
}

# Substrate ties on the shared ring sides, broken at each row's centre where
# a via joins the emitter line of that row to the strip.
for {set column -1} {$column < $columns} {incr column} {
    set x [expr {[cell_x $column] + 2.9}]
    set from $array_bottom
    for {set row 0} {$row < $rows} {incr row} {
        set y [cell_y $row]
        rect psc    [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$y - 0.45}]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y + 0.45}]
        rect via1   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        set from [expr {$y + 0.45}]
    }
    rect psc    [expr {$x - 0.15}] $from [expr {$x + 0.15}] $array_top
    rect metal1 [expr {$x - 0.15}] $lead_bottom [expr {$x + 0.15}] $array_bottom
    lead VSS $x
}

# emitter lines
for {set row 0} {$row < $rows} {incr row} {
    set y [cell_y $row]
    rect metal2 $array_left [expr {$y - 0.4}] $array_right [expr {$y + 0.4}]
}

# ----------------------------------------------------------------------------
# rppd row
# ----------------------------------------------------------------------------
# bar 0: the bar contacts that Magic draws by default break CntB.h1.
set before [cellname list allcells]
place $res_x $res_y $res_x $res_y
magic::gencell sg13g2::rppd res_row w 1 l 80 nx $res_count bar 0 guard 1 vias 1 doports 0

# The generator places the row by its bounding box; it is placed again by
# its own origin so that the unit centres fall on res_x.
select cell res_row
delete
foreach name [cellname list allcells] {
    if {[lsearch $before $name] < 0} {set res_cell $name}
}
getcell $res_cell child 0 0 parent [format %.3fum $res_x] [format %.3fum $res_y]

proc res_x {unit} {expr {$::res_x + ($unit - ($::res_count - 1) / 2.0) * $::res_pitch}}

# Metal1 jumper between the terminals of units a and b, top or bottom
proc jumper {a b side} {
    if {$side eq "top"} {
        set y1 [expr {$::res_y + $::term_lo}]
        set y2 [expr {$::res_y + $::term_hi}]
    } else {
        set y1 [expr {$::res_y - $::term_hi}]
        set y2 [expr {$::res_y - $::term_lo}]
    }
    rect metal1 [expr {[res_x $a] - 0.48}] $y1 [expr {[res_x $b] + 0.48}] $y2
}

# A series chain over units first..last, entering at the side given
proc chain {first last side} {
    for {set unit $first} {$unit < $last} {incr unit} {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        jumper $unit [expr {$unit + 1}] $side
    }
}

# Metal2 stub from a top terminal up to a channel track
proc stub {unit net} {
    set x [res_x $unit]
    set y [track_y $net]
    rect metal2 [expr {$x - 0.25}] [expr {$::res_y + $::term_lo}] [expr {$x + 0.25}] $y
    rect via2   [expr {$x - 0.2}]  [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# units: 0 dummy, 1-3 R1, 4-5 R_A, 6-13 R2, 14-28 upper, 29-63 R_nl,
# 64-72 lower, 73 dummy
jumper 1 3 bottom
jumper 2 4 top
chain  4 5   top
chain  6 13  top
chain 14 28  top
jumper 28 29 bottom
chain 29 63  bottom
chain 64 72  top

stub  4 VC
stub  6 VC
stub 14 VC
stub  5 VA
stub 13 VSS
stub 63 IQ3
stub 64 VB

# dummies to the guard ring, and the ring to VSS
set ring_lo [expr {$res_y + 40.79}]
set ring_hi [expr {$res_y + 41.19}]
foreach unit {0 73} {
    set x [res_x $unit]
    rect metal1 [expr {$x - 0.2}] [expr {$res_y - 40.91}] [expr {$x + 0.2}] [expr {$res_y - $term_lo}]
    rect metal1 [expr {$x - 0.2}] [expr {$res_y + $term_lo}] [expr {$x + 0.2}] $ring_lo
    rect via1   [expr {$x - 0.2}] $ring_lo [expr {$x + 0.2}] $ring_hi
    rect metal2 [expr {$x - 0.25}] $ring_lo [expr {$x + 0.25}] [track_y VSS]
    rect via2   [expr {$x - 0.2}] [expr {[track_y VSS] - 0.2}] [expr {$x + 0.2}] [expr {[track_y VSS] + 0.2}]
}

# ----------------------------------------------------------------------------
# Channel and ports
# ----------------------------------------------------------------------------
foreach net $tracks {
    set y [track_y $net]
    rect metal3 $array_left [expr {$y - 0.5}] $array_right [expr {$y + 0.5}]
}

# VREF up from R1, STOP and SBOT down from the foot of the row
set x [res_x 1]
set vref_top [expr {[track_y VC] - 1.0}]
rect metal2 [expr {$x - 0.25}] [expr {$res_y + $term_lo}] [expr {$x + 0.25}] $vref_top
port_label VREF metal2 [expr {$x - 0.25}] [expr {$vref_top - 0.5}] [expr {$x + 0.25}] $vref_top

set foot [expr {$res_y - 42.5}]
foreach {unit name} {28 STOP 72 SBOT} {
    set x [res_x $unit]
    rect metal2 [expr {$x - 0.25}] $foot [expr {$x + 0.25}] [expr {$res_y - $term_lo}]
    port_label $name metal2 [expr {$x - 0.25}] $foot [expr {$x + 0.25}] [expr {$foot + 0.5}]
}

foreach net {VA IQ3 VSS} {
    set y [track_y $net]
    port_label $net metal3 $array_left [expr {$y - 0.5}] [expr {$array_left + 1.0}] [expr {$y + 0.5}]
}

# inner nets that the benches probe
foreach net {VB VC} {
    set y [track_y $net]
    place $array_left [expr {$y - 0.5}] [expr {$array_left + 1.0}] [expr {$y + 0.5}]
    label $net c metal3
}

gds write fennel_core_magic.gds
quit -noprompt

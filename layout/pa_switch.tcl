# pa_switch: 20 switch instances in one row, clamp at the left, shunt MIM at the right
namespace eval pa_switch {}

proc pa_switch::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pa_switch::pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Each device cell is made once and its uses are placed by their centres,
# because the generator places a new cell by a corner of its own box.
proc pa_switch::device {kind parameters} {
    box values 0 0 0 0
    set use [magic::gencell_create $kind sg13g2 $parameters]
    set cell [instance list celldef $use]
    select cell $use
    delete
    select clear
    return $cell
}

proc pa_switch::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    select clear
}

load pa_switch
box values 0 0 0 0

# Device cells
# The ring is pushed away from the gate ends because on the side without gate
# contacts the generator leaves pSD within 0.4 um of the thick-oxide gate (pSD.j1).
# Drain vias cover only the middle 3 um of each finger to keep the drain's
# coupling to the sources and gates low. The clamp's vias stop short of the
# finger ends to clear its gate bar (M2.b).
set switch_cell [pa_switch::device sg13_hv_nmos \
    {w 10 l 0.45 nf 15 m 1 guard 1 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 30
     diff_gate_space 0.35}]
set clamp_cell [pa_switch::device sg13_hv_nmos \
    {w 10 l 0.45 nf 40 m 1 guard 1 conn_gates 1 topc 0 botc 1 viasrc 97 viadrn 97
     diff_gate_space 0.35}]
set mim_side 20.0
set mim_cell [pa_switch::device cap_cmim [list w $mim_side l $mim_side nx 2]]
load pa_switch

# Row geometry
# Neighbouring guard rings overlap exactly, since abutted rings leave their
# contact columns 0.14 um apart (Cnt.b).
set y0 11.0
set clamp_x 17.57
set pitch 13.47
set first_x [expr {$clamp_x + 17.11 + 6.735}]
set last_x [expr {$first_x + 19 * $pitch}]
set mim_left [expr {$last_x + 8.0}]
set mim_width [expr {2 * $mim_side + 3.0}]
set mim_height [expr {$mim_side + 1.2}]
set mim_x [expr {$mim_left + $mim_width / 2}]
set right [expr {$mim_left + $mim_width}]
set bus_bottom [expr {$y0 + 6.3}]
set bus_top [expr {$y0 + 14.3}]
set band_bottom [expr {$y0 - 1.5}]
set band_top [expr {$y0 + 1.3}]
set row_end [expr {$last_x + 6.5}]

# Devices
pa_switch::place $clamp_cell $clamp_x $y0
for {set i 0} {$i < 20} {incr i} {
    pa_switch::place $switch_cell [expr {$first_x + $i * $pitch}] $y0
}
pa_switch::place $mim_cell $mim_x [expr {$mim_height / 2}]

# VSS bar
set vss_top [expr {$y0 - 6.3}]
pa_switch::rect m1 0 0 $right [expr {$y0 - 5.695}]
foreach layer {m2 m3 m4 m5} {
    pa_switch::rect $layer 0 0 $right $vss_top
}
foreach via {via1 via2 via3 via4} {
    pa_switch::rect $via 0.3 0.3 [expr {$right - 0.3}] [expr {$vss_top - 0.3}]
}
# No VSS on TopMetal2, where a wide line beside the drain band would need 5 um
# of space (TM2.bR).
set vss_thick [expr {$vss_top - 0.7}]
pa_switch::rect m6 0 0 [expr {$last_x + 6.0}] $vss_thick
pa_switch::rect via5 0.4 0.4 [expr {$last_x + 5.6}] [expr {$vss_thick - 0.4}]

# Switch sources to the ring
for {set i 0} {$i < 20} {incr i} {
    set x [expr {$first_x + $i * $pitch}]
    for {set k 0} {$k < 8} {incr k} {
        set s [expr {$x - 5.395 + 1.66 * $k}]
        pa_switch::rect m1 [expr {$s - 0.13}] [expr {$y0 - 5.75}] [expr {$s + 0.13}] [expr {$y0 - 4.95}]
    }
}

# Switch drains up to the drain band
for {set i 0} {$i < 20} {incr i} {
    set x [expr {$first_x + $i * $pitch}]
    for {set k 0} {$k < 8} {incr k} {
        set d [expr {$x - 6.225 + 1.66 * $k}]
        pa_switch::rect via2 [expr {$d - 0.1}] [expr {$y0 - 1.4}] [expr {$d + 0.1}] [expr {$y0 + 1.2}]
    }
}

# Switch gate feeds
for {set i 0} {$i < 20} {incr i} {
    set x [expr {$first_x + $i * $pitch}]
    pa_switch::rect m2 [expr {$x - 6.225}] [expr {$y0 + 5.025}] [expr {$x + 6.225}] [expr {$bus_bottom + 0.5}]
}

# Gate bus
foreach layer {m2 m3 m4 m5} {
    pa_switch::rect $layer 0 $bus_bottom $row_end $bus_top
}
foreach via {via2 via3 via4} {
    pa_switch::rect $via 0.3 [expr {$bus_bottom + 0.3}] [expr {$row_end - 0.3}] [expr {$bus_top - 0.3}]
}

# Clamp source to VB
pa_switch::rect m3 0 [expr {$y0 - 4.6}] [expr {$clamp_x + 16.8}] [expr {$y0 - 0.3}]
for {set j 1} {$j < 41} {incr j 2} {
    set s [expr {$clamp_x - 16.6 + 0.83 * $j}]
    pa_switch::rect via2 [expr {$s - 0.1}] [expr {$y0 - 4.5}] [expr {$s + 0.1}] [expr {$y0 - 0.4}]
}

# Clamp drain to the gate bus
pa_switch::rect m3 [expr {$clamp_x - 16.8}] [expr {$y0 + 0.3}] [expr {$clamp_x + 16.8}] $bus_bottom
for {set j 0} {$j < 41} {incr j 2} {
    set d [expr {$clamp_x - 16.6 + 0.83 * $j}]
    pa_switch::rect via2 [expr {$d - 0.1}] [expr {$y0 + 0.4}] [expr {$d + 0.1}] [expr {$y0 + 4.8}]
}

# Clamp gate up to the drain band
foreach layer {m2 m3 m4} {
    pa_switch::rect $layer [expr {$clamp_x - 16.6}] [expr {$y0 - 5.6}] [expr {$clamp_x + 16.6}] [expr {$y0 - 5.025}]
}
pa_switch::rect m5 [expr {$clamp_x - 16.8}] [expr {$y0 - 5.6}] [expr {$clamp_x + 16.8}] $band_top
foreach via {via2 via3 via4} {
    pa_switch::rect $via [expr {$clamp_x - 16.5}] [expr {$y0 - 5.55}] [expr {$clamp_x + 16.5}] [expr {$y0 - 5.075}]
}

# Drain band
foreach layer {m3 m4} {
    pa_switch::rect $layer [expr {$first_x - 6.4}] $band_bottom $row_end $band_top
}
pa_switch::rect m5 [expr {$clamp_x - 16.8}] $band_bottom $row_end $band_top
foreach via {via3 via4} {
    pa_switch::rect $via [expr {$first_x - 6.3}] [expr {$band_bottom + 0.1}] [expr {$row_end - 0.1}] [expr {$band_top - 0.1}]
}
set thick_bottom [expr {$y0 - 4.6}]
set thick_top [expr {$y0 + 4.6}]
pa_switch::rect m6 [expr {$clamp_x - 16.8}] $thick_bottom [expr {$mim_left + 1.0}] $thick_top
pa_switch::rect via5 [expr {$clamp_x - 16.4}] [expr {$band_bottom + 0.1}] [expr {$row_end - 0.4}] [expr {$band_top - 0.1}]
pa_switch::rect m7 [expr {$clamp_x - 16.8}] $thick_bottom $right $thick_top
pa_switch::rect via6 [expr {$clamp_x - 16.7}] [expr {$thick_bottom + 0.1}] [expr {$right - 0.1}] [expr {$thick_top - 0.1}]

# Shunt MIM plates
pa_switch::rect m5 $mim_left 0 $right $mim_height
pa_switch::rect m6 $mim_left 0 $right $mim_height

# Ports
pa_switch::pin D m7 [expr {$right - 2.5}] $thick_bottom $right $thick_top
pa_switch::pin G m3 0 $bus_bottom 2.5 $bus_top
pa_switch::pin VB m3 0 [expr {$y0 - 4.6}] 2.5 [expr {$y0 - 0.3}]
pa_switch::pin VSS m6 0 0 [expr {$last_x + 6.0}] $vss_thick

select top cell
puts "pa_switch box [box values]"

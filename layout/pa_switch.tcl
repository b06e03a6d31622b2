# pa_switch: 20 switch instances in four columns and five rows, shunt MIM at the left, clamp on top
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
# Rows alternate between gate contacts on top and at the bottom, so that two
# rows share each gate bus and each VSS bar. The ring is pushed away from the
# gate ends because on the side without gate contacts the generator leaves
# pSD within 0.4 um of the thick-oxide gate (pSD.j1). Each source line has
# Via1 and a Metal2 strap along its finger, and the straps run out into a
# Metal2 comb on the VSS bar, because a Metal1 line alone is above its
# electromigration rating in continuous transmit (design review, finding 23).
# Metal3 to Metal5 over the device stay the drain's.
set hv {w 10 l 0.45 m 1 guard 1 conn_gates 1 diff_gate_space 0.35}
set up_cell [pa_switch::device sg13_hv_nmos [concat $hv {nf 15 topc 1 botc 0 viasrc 90 viadrn 90}]]
set down_cell [pa_switch::device sg13_hv_nmos [concat $hv {nf 15 topc 0 botc 1 viasrc 90 viadrn 90}]]
set clamp_cell [pa_switch::device sg13_hv_nmos [concat $hv {nf 40 topc 1 botc 0 viasrc 97 viadrn 97}]]
set mim_side 15.3
set mim_cell [pa_switch::device cap_cmim [list w $mim_side l $mim_side nx 1 ny 2]]
load pa_switch

# Floorplan
# Neighbouring guard rings overlap exactly, since abutted rings leave their
# contact columns 0.14 um apart (Cnt.b).
set pitch 13.47
set columns 4
set first_x 34.165
set left_edge 27.0
set right_edge [expr {$first_x + ($columns - 1) * $pitch + 7.165}]
set strip_right 25.0
set vss_plate_left 30.0
set spine_left 83.5
set spine_right 93.5
set cell_right 95.0
set bar 7.7
set rows {14.0 up 34.6 down 54.9 up 75.5 down 95.8 up}
set bars {0.0 40.9 81.8}
set buses {20.3 61.2 102.1}
set bus_height 8.0
set clamp_x 55.0
set clamp_y 116.4
set switch_top 125.5

# Resistance from pin to farthest instance, by the drawn geometry at the
# kit's maximum sheet and via resistance, 85 C (SG13G2 Process Specification,
# sections 2.13 and 2.14, TC1 of each metal, the Metal2 TC1 for the vias). Each
# figure is the drop at the farthest instance over the whole switch current,
# with all 20 instances drawing alike: a stretch of bus counts with the share
# of the current that passes it, the farthest instance's own vias with 1/20.
# The contacts and Metal1 of the drains belong to the generator's device.
# The drain's thick metals are solved as two sheets on a 0.25 um grid joined
# by the 480 TopVia2 cuts as drawn (scripts/drain_sum.py), because the D plate has no cuts over the
# shunt MIM and feeds rows 3 and 4 round it.
#
#   drain, D pin (TopMetal2, left edge) to row 3, column 4      44.1 mOhm
#     TopMetal2 strip, TopVia2 and TopMetal1 plate and stripe   24.1
#       (scripts/drain_sum.py)
#     far instance: TopVia1 160, Via4 and Via3 532 each,
#       Via2 168, Via1 176                                      20.0
#   ground, VSS pin (TopMetal2, bottom edge) to row 5, column 4 60.8 mOhm
#     TopMetal2 fingers, 65 then 55 um wide, to the top bar     15.2
#     TopVia2 onto the top bar, 80 cuts, 0.4 of the current     13.2
#     top bar under one column: TopVia1 144, Via4 to Via1 420
#       each, 0.1 of the current                                26.3
#     far instance: eight sources, Metal1 and Metal2 strap in
#       parallel, and the Metal2 comb into the bar               6.1
#   gate, Cc's edge to the far gate of the top or middle bus     79.0 mOhm
#     TopMetal1, 21 um of bridge tooth and 6.5 um of spine       13.8
#     TopVia1 into the spine                                      4.1
#     bus, Metal2 to Metal4 in parallel, 8 um, to column 1      60.1
#     far instance's Metal2 feed                                  0.9
# At 27 C the same sums are 36.5 (drain), 50.5 (ground) and 65.5 mOhm (gate).

# drain Metal2 from the generator, 90 % of each finger
set drain_low -4.6
set drain_high 4.4

# source straps, widened over the generator's 0.2 um Metal2, and the comb's
# edge 0.275 um clear of the drain Metal2's end
set strap_width 0.5
set comb_edge 4.85

# Devices
foreach {yc direction} $rows {
    set cell [expr {$direction eq "up" ? $up_cell : $down_cell}]
    for {set i 0} {$i < $columns} {incr i} {
        pa_switch::place $cell [expr {$first_x + $i * $pitch}] $yc
    }
}
pa_switch::place $clamp_cell $clamp_x $clamp_y
pa_switch::place $mim_cell 12.6 55.0

# Per instance: source stubs to the ring, drain vias, gate feed
foreach {yc direction} $rows {
    set sign [expr {$direction eq "up" ? 1 : -1}]
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$first_x + $i * $pitch}]
        for {set k 0} {$k < 8} {incr k} {
            set s [expr {$x - 5.395 + 1.66 * $k}]
            set y1 [expr {$yc - $sign * 5.75}]
            set y2 [expr {$yc - $sign * 4.95}]
            pa_switch::rect m1 [expr {$s - 0.13}] [expr {min($y1, $y2)}] [expr {$s + 0.13}] [expr {max($y1, $y2)}]
            set d [expr {$x - 6.225 + 1.66 * $k}]
            set y1 [expr {$yc + $sign * ($drain_low + 0.2)}]
            set y2 [expr {$yc + $sign * ($drain_high - 0.2)}]
            pa_switch::rect via2 [expr {$d - 0.1}] [expr {min($y1, $y2)}] [expr {$d + 0.1}] [expr {max($y1, $y2)}]
        }
        set y1 [expr {$yc + $sign * 5.025}]
        set y2 [expr {$yc + $sign * 6.8}]
        pa_switch::rect m2 [expr {$x - 6.225}] [expr {min($y1, $y2)}] [expr {$x + 6.225}] [expr {max($y1, $y2)}]
    }
}

# Source straps on Metal2 into a comb on the VSS bar below or above each row
set bar_edges {}
foreach y1 $bars { lappend bar_edges $y1 [expr {$y1 + $bar}] }
foreach {yc direction} $rows {
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set y1 [expr {$yc - $sign * $comb_edge}]
    set y2 [expr {$yc + $sign * ($drain_high - 0.015)}]
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$first_x + $i * $pitch}]
        for {set k 0} {$k < 8} {incr k} {
            set s [expr {$x - 5.395 + 1.66 * $k}]
            pa_switch::rect m2 [expr {$s - $strap_width / 2}] [expr {min($y1, $y2)}] [expr {$s + $strap_width / 2}] [expr {max($y1, $y2)}]
        }
    }
    set edge [lindex $bar_edges 0]
    foreach candidate $bar_edges {
        if {abs($candidate - $y1) < abs($edge - $y1)} { set edge $candidate }
    }
    pa_switch::rect m2 $left_edge [expr {min($y1, $edge)}] $right_edge [expr {max($y1, $edge)}]
}

# Drain bands, Metal3 to Metal5 over each row
foreach {yc direction} $rows {
    foreach layer {m3 m4 m5} {
        pa_switch::rect $layer [expr {$left_edge + 0.3}] [expr {$yc - 4.6}] [expr {$right_edge - 0.3}] [expr {$yc + 4.6}]
    }
    foreach via {via3 via4} {
        pa_switch::rect $via [expr {$left_edge + 0.4}] [expr {$yc - 4.5}] [expr {$right_edge - 0.4}] [expr {$yc + 4.5}]
    }
}

# VSS bars, Metal1 to TopMetal1, between the rings
set ring_reach 5.695
foreach y1 $bars {
    set y2 [expr {$y1 + $bar}]
    pa_switch::rect m1 $left_edge [expr {$y1 == 0.0 ? 0.0 : $y1 - 6.3 + $ring_reach}] $right_edge [expr {$y2 + 6.3 - $ring_reach}]
    foreach layer {m2 m3 m4 m5} {
        pa_switch::rect $layer $left_edge $y1 $right_edge $y2
    }
    foreach via {via1 via2 via3 via4} {
        pa_switch::rect $via [expr {$left_edge + 0.3}] [expr {$y1 + 0.3}] [expr {$right_edge - 0.3}] [expr {$y2 - 0.3}]
    }
}

# TopMetal1: D stripes over the drain bands, VSS over the bars
# The D stripes run over the gate buses between two rows and join the D
# plate over the shunt MIM, where TopMetal2 feeds them.
# Every plate stays under 30 um in one direction, since Magic draws no metal
# slits (Slt.c).
set d_stripes {10.0 38.6 50.9 79.5 91.8 119.0}
set vss_stripes {0.0 8.36 40.24 49.26 81.14 90.16}
foreach {y1 y2} $d_stripes {
    pa_switch::rect m6 0 $y1 $right_edge $y2
}
pa_switch::rect m6 0 0 $strip_right $switch_top
pa_switch::rect m6 40.0 119.0 68.0 $switch_top
foreach {y1 y2} $vss_stripes {
    pa_switch::rect m6 [expr {$strip_right + 1.64}] $y1 $right_edge $y2
}

# TopVia1 from the drain bands into the D stripes
set drain_vias {10.32 18.6 30.0 38.28 51.22 59.5 70.9 79.18 92.12 100.4}
foreach {y1 y2} $drain_vias {
    pa_switch::rect via5 [expr {$left_edge + 0.4}] $y1 [expr {$right_edge - 0.4}] $y2
}

# TopVia1 from the VSS bars into their stripes
foreach y1 $bars {
    set low [expr {$y1 == 0.0 ? 0.32 : $y1}]
    pa_switch::rect via5 [expr {$strip_right + 1.64 + 0.4}] $low [expr {$right_edge - 0.4}] [expr {$y1 + $bar}]
}

# Shunt MIM: its top plate under the D plate, its bottom plate on the VSS bars
set mim_left 2.0
set mim_right 23.2
pa_switch::rect m5 $mim_left 33.5 $mim_right 76.5
foreach y1 [lrange $bars 1 end] {
    pa_switch::rect m5 $mim_left $y1 $left_edge [expr {$y1 + $bar}]
}
pa_switch::rect m5 $mim_left 76.5 $mim_right 81.8

# TopMetal2: D strip on the left edge, VSS plate over the array
pa_switch::rect m7 0 0 $strip_right $switch_top
# The VSS plate is three fingers with 5 um between them (TM2.bR).
set vss_fingers {30.0 48.3 53.3 71.6 76.6 95.0}
foreach {x1 x2} $vss_fingers {
    pa_switch::rect m7 $x1 0 $x2 93.0
    foreach {y1 y2} $vss_stripes {
        pa_switch::rect via6 $x1 $y1 [expr {min($x2, $right_edge)}] $y2
    }
}
pa_switch::rect m7 $vss_plate_left 0 $cell_right 20.0
foreach {y1 y2} {0.0 32.5 77.5 125.5} {
    pa_switch::rect via6 0 $y1 $strip_right $y2
}

# Gate buses, Metal2 to Metal4, into the spine at the right
foreach y1 $buses {
    set y2 [expr {$y1 + $bus_height}]
    foreach layer {m2 m3 m4} {
        pa_switch::rect $layer [expr {$left_edge + 0.5}] $y1 $spine_right $y2
    }
    foreach via {via2 via3} {
        pa_switch::rect $via [expr {$left_edge + 0.8}] [expr {$y1 + 0.3}] [expr {$spine_right - 0.3}] [expr {$y2 - 0.3}]
    }
}
set spine_low [lindex $buses 0]
set spine_high [expr {[lindex $buses end] + $bus_height}]
foreach layer {m2 m3 m4 m5} {
    pa_switch::rect $layer $spine_left $spine_low $spine_right $spine_high
}
foreach via {via2 via3 via4} {
    pa_switch::rect $via [expr {$spine_left + 0.3}] [expr {$spine_low + 0.3}] [expr {$spine_right - 0.3}] [expr {$spine_high - 0.3}]
}
pa_switch::rect m6 $spine_left $spine_low $cell_right $spine_high
pa_switch::rect via5 [expr {$spine_left + 0.4}] [expr {$spine_low + 0.4}] [expr {$spine_right - 0.4}] [expr {$spine_high - 0.4}]

# VSS out along the bottom edge to the driver and the bias
foreach layer {m2 m3 m4} {
    pa_switch::rect $layer $left_edge 0 $cell_right $bar
}

# Clamp: drain (G) down into the top gate bus, source (VB) out to the left,
# gate (D) up into the D stripe
set clamp_half 16.8
pa_switch::rect m3 [expr {$clamp_x - $clamp_half}] [expr {[lindex $buses end] + 1.0}] [expr {$clamp_x + $clamp_half}] [expr {$clamp_y - 0.3}]
for {set j 0} {$j < 41} {incr j 2} {
    set d [expr {$clamp_x - 16.6 + 0.83 * $j}]
    pa_switch::rect via2 [expr {$d - 0.1}] [expr {$clamp_y - 4.5}] [expr {$d + 0.1}] [expr {$clamp_y - 0.4}]
}
set vb_left 30.0
pa_switch::rect m3 $vb_left [expr {$clamp_y + 0.3}] [expr {$clamp_x + $clamp_half}] [expr {$clamp_y + 4.6}]
for {set j 1} {$j < 41} {incr j 2} {
    set s [expr {$clamp_x - 16.6 + 0.83 * $j}]
    pa_switch::rect via2 [expr {$s - 0.1}] [expr {$clamp_y + 0.4}] [expr {$s + 0.1}] [expr {$clamp_y + 4.5}]
}
pa_switch::rect m4 $vb_left [expr {$clamp_y + 0.3}] [expr {$vb_left + 3.0}] $switch_top
pa_switch::rect via3 [expr {$vb_left + 0.3}] [expr {$clamp_y + 0.6}] [expr {$vb_left + 2.7}] [expr {$clamp_y + 4.3}]
set gate_y [expr {$clamp_y + 5.125}]
pa_switch::rect m3 [expr {$clamp_x - 16.6}] [expr {$clamp_y + 4.98}] [expr {$clamp_x + 16.6}] [expr {$clamp_y + 5.27}]
foreach via {via2 via3} {
    pa_switch::rect $via [expr {$clamp_x - 16.5}] [expr {$gate_y - 0.1}] [expr {$clamp_x + 16.5}] [expr {$gate_y + 0.1}]
}
foreach layer {m4 m5} {
    pa_switch::rect $layer [expr {$clamp_x - $clamp_half}] [expr {$clamp_y + 4.98}] [expr {$clamp_x + $clamp_half}] [expr {$clamp_y + 8.1}]
}
pa_switch::rect via4 [expr {$clamp_x - 16.5}] [expr {$clamp_y + 5.03}] [expr {$clamp_x + 16.5}] [expr {$clamp_y + 8.0}]
pa_switch::rect via5 40.4 [expr {$clamp_y + 5.5}] 67.6 [expr {$clamp_y + 8.0}]

# clamp ring tied to the ring of the top row
foreach dx {-10.0 10.0} {
    pa_switch::rect m1 [expr {$clamp_x + $dx - 0.25}] [expr {[lindex $rows end-1] + 5.6}] [expr {$clamp_x + $dx + 0.25}] [expr {$clamp_y - 5.6}]
}

# Ports
pa_switch::pin D m7 0 0 2.0 $switch_top
pa_switch::pin VSS m7 $vss_plate_left 0 $cell_right 2.0
pa_switch::pin G m6 $spine_left $spine_low $cell_right $spine_high
pa_switch::pin VB m4 $vb_left [expr {$switch_top - 3.0}] [expr {$vb_left + 3.0}] $switch_top

select top cell
puts "pa_switch box [box values]"

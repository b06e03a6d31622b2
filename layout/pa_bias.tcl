# pa_bias: gate bias with its ten replica copies, headers, wake logic and the VB capacitor,
# drawn in the coordinates of pa_core, which places it at its origin

proc bias::move_to {instance x y} {
    select cell $instance
    move to $x $y
    select clear
}

# via2 then via3 on a gate strap, with a Metal3 pad over it; the via2 is
# painted bare because the kit procedure's Metal2 end caps leave notches
# against the strap's own via1 pads (M2.b)
proc bias::gate_pad {x y {half 0.6}} {
    bias::rect m3 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
    bias::rect via2 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    bias::via via3 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
}

# via2 on every listed column of a device, between y1 and y2
proc bias::taps {x nf pitch columns y1 y2} {
    foreach k $columns {
        set xk [bias::column $x $nf $pitch $k]
        bias::via via2 [expr {$xk - 0.1}] $y1 [expr {$xk + 0.1}] $y2
    }
}

proc bias::evens {nf} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k 2} {lappend list $k}
    return $list
}

proc bias::odds {nf} {
    set list {}
    for {set k 1} {$k <= $nf} {incr k 2} {lappend list $k}
    return $list
}

# single-finger gate contacts are too small for M2.d; widen their Metal2
proc bias::widen_gates {x y half} {
    bias::rect m2 [expr {$x - 0.35}] [expr {$y + $half + 0.075}] [expr {$x + 0.35}] [expr {$y + $half + 0.365}]
    bias::rect m2 [expr {$x - 0.35}] [expr {$y - $half - 0.365}] [expr {$x + 0.35}] [expr {$y - $half - 0.075}]
}

# Metal1 stub from a rail to a guard ring corner
proc bias::stub {x y1 y2} {
    bias::rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Each slot holds one reference copy and its header above it. Row rails
# (VDDR, wake, en_b, VDDD) are drawn by the row.
proc bias::slot {kind} {
    variable pitch_hv
    variable ref_width

    box values {*}[bias::shifted 0 0 0 0]
    getcell pa_bias_ref

    # VDDR rail, and ON to it (main) or to the wake strap (boost)
    bias::rect m3 0.5 28.4 [expr {$ref_width - 0.5}] 30.4
    if {$kind eq "main"} {
        bias::rect m4 1.49 28.4 3.49 30.4
        bias::via via3 1.79 28.7 3.19 30.1
    } else {
        bias::rect m4 1.49 28.4 3.49 30.9
        bias::via via4 1.79 29.3 3.19 30.6
    }

    # header, 40 fingers, drains down to VDDR, sources up to VDDD
    set xc 43.0
    set yh 38.0
    bias::place sg13_hv_pmos {w 10 nf 40 l 0.45 m 1 guard 1 conn_gates 1 viasrc 90 viadrn 90} $xc $yh
    set left [expr {[bias::column $xc 40 $pitch_hv 0] - 0.2}]
    set right [expr {[bias::column $xc 40 $pitch_hv 40] + 0.2}]
    bias::rect m3 $left 33.6 $right 36.4
    bias::rect m3 [expr {$xc - 1.5}] 28.4 [expr {$xc + 1.5}] 33.6
    bias::taps $xc 40 $pitch_hv [bias::evens 40] 33.7 36.3
    bias::rect m3 $left 37.0 $right 46.9
    bias::taps $xc 40 $pitch_hv [bias::odds 40] 37.1 42.35
    foreach offset {-14 -8 8 14} {
        bias::gate_pad [expr {$xc + $offset}] [expr {$yh - 5.22}]
    }
    foreach side {-1 1} {
        bias::stub [expr {$xc + $side * (20 * $pitch_hv + 0.51)}] 43.5 44.05
    }
}

# rails of one row of slots, x1 to x2 in the row's own coordinates
proc bias::row_rails {x1 x2} {
    bias::rect m1 $x1 43.95 $x2 46.9
    bias::rect m2 $x1 43.75 $x2 46.9
    bias::rect m3 $x1 43.75 $x2 46.9
    bias::via via1 [expr {$x1 + 1.0}] 44.4 [expr {$x2 - 1.0}] 46.4
    bias::via via2 [expr {$x1 + 1.0}] 44.4 [expr {$x2 - 1.0}] 46.4
}

# Power-down pull-down of w 1 um, gate pad on top. Metal2 on both diffusions
# would sit within M2.b of the gate pads, so the source reaches the ring on
# Metal1 and the drain leaves sideways on Metal2 to a via2 and Metal3 pad
# 2.4 um to the given side.
proc bias::pulldown {x y side} {
    bias::place sg13_hv_nmos {w 1 l 0.45 nf 1 m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0} $x $y
    bias::widen_gates $x $y 0.5
    set ring [expr {$x - $side * 0.9}]
    set inner [expr {$x - $side * 0.5}]
    bias::rect m1 [expr {min($ring, $inner)}] [expr {$y - 0.3}] [expr {max($ring, $inner)}] [expr {$y + 0.3}]
    set drain [expr {$x + $side * 0.415}]
    bias::rect via1 [expr {$drain - 0.13}] [expr {$y - 0.13}] [expr {$drain + 0.13}] [expr {$y + 0.13}]
    set out [expr {$x + $side * 2.4}]
    bias::rect m2 [expr {min($drain, $out) - 0.15}] [expr {$y - 0.15}] [expr {max($drain, $out) + 0.15}] [expr {$y + 0.15}]
    bias::rect m3 [expr {$out - 0.25}] [expr {$y - 0.3}] [expr {$out + 0.25}] [expr {$y + 0.3}]
    bias::rect via2 [expr {$out - 0.1}] [expr {$y - 0.1}] [expr {$out + 0.1}] [expr {$y + 0.1}]
    bias::rect m3 [expr {$x - 0.3}] [expr {$y + 0.55}] [expr {$x + 0.3}] [expr {$y + 0.9}]
    bias::rect via2 [expr {$x - 0.1}] [expr {$y + 0.62}] [expr {$x + 0.1}] [expr {$y + 0.82}]
}

# capacitor units' plates joined along a row: bottom plates on Metal5, top
# plates on TopMetal1; x0 and y0 are the first unit's Metal5 corner
proc bias::join_row {x0 y0 units pitch} {
    set yc [expr {$y0 + 13.6}]
    for {set j 0} {$j < $units - 1} {incr j} {
        set xp [expr {$x0 + $pitch * $j}]
        bias::rect m5 [expr {$xp + 27.1}] [expr {$yc - 1.5}] [expr {$xp + $pitch + 0.1}] [expr {$yc + 1.5}]
        bias::rect m6 [expr {$xp + 26.4}] [expr {$yc - 1.5}] [expr {$xp + $pitch + 0.8}] [expr {$yc + 1.5}]
    }
}

# TopMetal1 tab from a row's last top plate to a Metal4 strap at x, 0.5 um wide
proc bias::plate_tab {right yc x} {
    bias::rect m6 $right [expr {$yc - 1.5}] [expr {$x + 1.3}] [expr {$yc + 1.5}]
    bias::rect m5 [expr {$x - 0.3}] [expr {$yc - 1.5}] [expr {$x + 1.3}] [expr {$yc + 1.5}]
    bias::via via5 [expr {$x + 0.1}] [expr {$yc - 1.0}] [expr {$x + 0.9}] [expr {$yc + 1.0}]
    bias::via via4 [expr {$x + 0.05}] [expr {$yc - 1.0}] [expr {$x + 0.45}] [expr {$yc + 1.0}]
}

# vertical strap on Metal4 with a via3 onto each listed Metal3 rail
proc bias::strap {x1 x2 y1 y2 rails} {
    bias::rect m4 $x1 $y1 $x2 $y2
    foreach {r1 r2} $rails {
        bias::via via3 [expr {$x1 + 0.05}] [expr {$r1 + 0.1}] [expr {$x2 - 0.05}] [expr {$r2 - 0.1}]
    }
}

proc bias::draw_bias {} {
    variable pitch_hv
    variable ref_width

    load pa_bias
    box values 0 0 0 0
    set hv {l 0.45 m 1 guard 1 conn_gates 1 viasrc 90 viadrn 90}

    # Floorplan
    # XMAIN sits alone over the switch, the nine boost copies in two rows
    # above the driver, and the wake logic over the second row. The VB
    # capacitor is split: 40 units right of the driver under the first row,
    # 10 beside the logic. Rails cross between rows in two channels of Metal4
    # straps: between XMAIN and the first row, and at the right edge.
    set slot $ref_width
    set main_y 129.5
    set row_a_x [expr {$slot + 6.0}]
    set row_a_y 164.0
    set row_b_y 215.0
    set right_end [expr {5 * $slot + 6.0}]
    set height 83.1
    set top [expr {$row_b_y + $height}]
    set pitch 27.8

    # Slots
    bias::origin 0 $main_y
    bias::slot main
    for {set i 0} {$i < 4} {incr i} {
        bias::origin [expr {$row_a_x + $slot * $i}] $row_a_y
        bias::slot boost
    }
    for {set i 0} {$i < 5} {incr i} {
        bias::origin [expr {$slot * $i}] $row_b_y
        bias::slot boost
    }

    # XMAIN rails
    bias::origin 0 $main_y
    bias::row_rails 0 $slot
    bias::rect m4 0.5 31.3 [expr {$slot - 0.6}] 33.2
    bias::via via3 [expr {$slot - 1.1}] 31.4 [expr {$slot - 0.7}] 33.1

    # first row rails: vdd_boost, wake, en_b, VDDD
    bias::origin 0 $row_a_y
    bias::rect m3 [expr {$row_a_x + 0.5}] 28.4 [expr {$right_end - 0.5}] 30.4
    bias::rect m5 [expr {$row_a_x + 0.6}] 29.0 [expr {$right_end - 2.3}] 30.9
    bias::rect m4 [expr {$row_a_x + 0.6}] 31.3 [expr {$right_end - 6.0}] 33.2
    bias::via via3 [expr {$row_a_x + 0.7}] 31.4 [expr {$row_a_x + 1.1}] 33.1
    bias::via via3 [expr {$right_end - 6.5}] 31.4 [expr {$right_end - 6.1}] 33.1
    bias::row_rails $row_a_x $right_end

    # second row rails
    bias::origin 0 $row_b_y
    bias::rect m3 0.5 28.4 [expr {$right_end - 3.2}] 30.4
    bias::rect m5 0.6 29.0 [expr {$right_end - 2.3}] 30.9
    bias::rect m4 1.1 31.3 [expr {$right_end - 6.0}] 33.2
    bias::via via3 [expr {$right_end - 6.5}] 31.4 [expr {$right_end - 6.1}] 33.1
    bias::row_rails 0 [expr {$right_end - 0.5}]
    bias::rect m3 [expr {5 * $slot}] 0 [expr {$right_end - 5.0}] 4.2
    bias::rect m3 [expr {5 * $slot}] 6.4 [expr {$right_end - 4.1}] 8.4

    # logic rail on top, VSS, out to the right channel
    bias::rect m1 0 79.5 [expr {$right_end - 5.0}] $height
    bias::rect m2 0 79.3 [expr {$right_end - 5.0}] $height
    bias::rect m3 0 79.3 [expr {$right_end - 5.0}] $height
    bias::via via1 1.0 80.0 [expr {$right_end - 6.0}] 82.6
    bias::via via2 1.0 80.0 [expr {$right_end - 6.0}] 82.6
    bias::origin 0 0

    # Channel between XMAIN and the first row: VSS, VB, en_b, VDDD
    set main_rails [list VSS {0 4.2} VB {6.4 8.4} en_b {31.3 33.2} VDDD {43.75 46.9}]
    set channel [list VSS [expr {$slot + 0.5}] VB [expr {$slot + 1.4}] en_b [expr {$slot + 2.3}] VDDD [expr {$slot + 3.2}]]
    foreach {net x} $channel {
        lassign [dict get $main_rails $net] r1 r2
        set low [list [expr {$main_y + $r1}] [expr {$main_y + $r2}]]
        set high [list [expr {$row_a_y + $r1}] [expr {$row_a_y + $r2}]]
        bias::rect m3 [expr {$net eq "en_b" ? $slot - 1.1 : $slot}] [lindex $low 0] [expr {$x + 0.5}] [lindex $low 1]
        bias::rect m3 $x [lindex $high 0] [expr {$row_a_x + ($net eq "en_b" ? 1.1 : 0.0)}] [lindex $high 1]
        bias::strap $x [expr {$x + 0.5}] [lindex $low 0] [lindex $high 1] [concat $low $high]
    }
    set vb_left [expr {$slot + 1.4}]

    # Channel at the right edge: VSS from the bottom bus to the logic rail,
    # VB from the lower capacitor to the upper one, vdd_boost, wake, en_b
    # down to the pull-downs, VDDD
    set rails_a [list VSS {0 4.2} VB {6.4 8.4} vdd_boost {28.4 30.4} wake {29.0 30.9} en_b {31.3 33.2} VDDD {43.75 46.9}]
    set right {VSS -5.5 VB -4.6 vdd_boost -3.7 wake -2.8 en_b -1.9 VDDD -1.0}
    set lower_tab 131.3
    set upper_tab 283.1
    foreach {net offset} $right {
        set x [expr {$right_end + $offset}]
        lassign [dict get $rails_a $net] r1 r2
        set a [list [expr {$row_a_y + $r1}] [expr {$row_a_y + $r2}]]
        set b [list [expr {$row_b_y + $r1}] [expr {$row_b_y + $r2}]]
        set rails [concat $a $b]
        set low [lindex $a 0]
        set high [lindex $b 1]
        switch -- $net {
            VSS {
                set low 0.0
                set high $top
                lappend rails [expr {$top - 3.8}] $top
            }
            VB {
                set low [expr {$lower_tab - 1.5}]
                set high [expr {$upper_tab + 1.5}]
            }
            en_b { set low 155.0 }
        }
        if {$net eq "wake"} {
            bias::rect m4 $x $low [expr {$x + 0.5}] $high
            foreach pair [list $a $b] {
                bias::via via4 [expr {$x + 0.05}] [expr {[lindex $pair 0] + 0.1}] [expr {$x + 0.45}] [expr {[lindex $pair 1] - 0.1}]
            }
            continue
        }
        if {$net eq "en_b"} {
            foreach pair [list $a $b] {
                bias::rect m3 [expr {$right_end - 6.6}] [lindex $pair 0] [expr {$x + 0.5}] [lindex $pair 1]
            }
        }
        bias::strap $x [expr {$x + 0.5}] $low $high $rails
    }
    set vss_right [expr {$right_end - 5.5}]
    set vb_right [expr {$right_end - 4.6}]

    # XPDN below the first row: drain up to VB, source to the VSS strap, gate to en_b
    set xpd [expr {$right_end - 14.0}]
    set ypd 152.0
    bias::place sg13_hv_nmos [concat {w 10 nf 1} $hv] $xpd $ypd
    bias::widen_gates $xpd $ypd 5.0
    set drain [expr {$xpd - 0.415}]
    set source [expr {$xpd + 0.415}]
    bias::rect m3 [expr {$drain - 0.385}] 147.5 [expr {$drain + 0.365}] 156.5
    bias::via via2 [expr {$drain - 0.1}] 147.6 [expr {$drain + 0.1}] 156.4
    bias::rect m4 [expr {$drain - 0.385}] 147.5 [expr {$drain + 0.365}] [expr {$row_a_y + 8.4}]
    bias::via via3 [expr {$drain - 0.335}] 147.6 [expr {$drain + 0.315}] 156.4
    bias::via via3 [expr {$drain - 0.335}] [expr {$row_a_y + 6.5}] [expr {$drain + 0.315}] [expr {$row_a_y + 8.3}]
    bias::rect m3 [expr {$source - 0.215}] 148.0 [expr {$xpd + 3.0}] 156.0
    bias::via via2 [expr {$source - 0.1}] 148.1 [expr {$source + 0.1}] 155.9
    bias::rect m4 [expr {$source - 0.215}] 149.0 [expr {$vss_right + 0.5}] 151.0
    bias::via via3 [expr {$source - 0.1}] 149.1 [expr {$xpd + 2.9}] 150.9
    set xpb [expr {$right_end - 24.0}]
    bias::rect m3 [expr {$xpb - 0.4}] 156.9 [expr {$right_end - 1.4}] 157.45
    bias::via via2 [expr {$xpd - 0.1}] 157.12 [expr {$xpd + 0.1}] 157.32
    bias::via via3 [expr {$right_end - 1.85}] 157.0 [expr {$right_end - 1.45}] 157.35
    foreach x [list [expr {$xpd - 0.925}] [expr {$xpd + 0.925}]] {
        bias::stub $x [expr {$ypd + 5.55}] [expr {$row_a_y + 0.4}]
    }

    # XPDB beside it: drain up to the first row's vdd_boost rail
    bias::pulldown $xpb $ypd -1
    set out [expr {$xpb - 2.4}]
    bias::rect m4 [expr {$out - 0.3}] [expr {$ypd - 0.3}] [expr {$out + 0.3}] [expr {$row_a_y + 30.4}]
    bias::via via3 [expr {$out - 0.1}] [expr {$ypd - 0.1}] [expr {$out + 0.1}] [expr {$ypd + 0.1}]
    bias::via via3 [expr {$out - 0.1}] [expr {$row_a_y + 28.6}] [expr {$out + 0.1}] [expr {$row_a_y + 30.2}]
    bias::rect m3 [expr {$xpb - 0.3}] [expr {$ypd + 0.55}] [expr {$xpb + 0.3}] 157.45
    foreach dx {-0.8 0.8} {
        bias::stub [expr {$xpb + $dx}] [expr {$ypd + 1.05}] [expr {$row_a_y + 0.4}]
    }

    # XPDM under the first row's left end: drain to XMAIN's VDDR rail, gate
    # to the channel's en_b
    set xpm [expr {$row_a_x + 5.0}]
    set ypm 157.5
    bias::pulldown $xpm $ypm -1
    set out [expr {$xpm - 2.4}]
    bias::rect m3 [expr {$slot - 0.8}] [expr {$ypm - 0.3}] [expr {$out + 0.25}] [expr {$main_y + 28.7}]
    bias::rect m3 [expr {$slot + 2.3}] [expr {$main_y + 31.3}] [expr {$xpm + 0.3}] [expr {$main_y + 33.2}]
    bias::rect m3 [expr {$xpm - 0.3}] [expr {$ypm + 0.55}] [expr {$xpm + 0.3}] [expr {$main_y + 33.2}]
    foreach dx {-0.8 0.8} {
        bias::stub [expr {$xpm + $dx}] [expr {$ypm + 1.05}] [expr {$row_a_y + 0.4}]
    }

    # XRG between the switch and the driver, under XMAIN: G down to the
    # switch's gate spine, VB over to the channel's VB strap
    set xrg 104.0
    set yrg 119.0
    bias::place rppd {w 4 l 15 nx 1 m 1 bar 0 guard 0} $xrg $yrg
    bias::stack $xrg [expr {$yrg - 7.74}]
    bias::stack $xrg [expr {$yrg + 7.74}]
    bias::rect m4 93.0 108.0 [expr {$xrg + 1.5}] [expr {$yrg - 7.44}]
    bias::rect m4 [expr {$xrg - 0.3}] [expr {$yrg + 7.44}] [expr {$vb_left + 0.5}] [expr {$yrg + 8.04}]
    bias::rect m4 $vb_left [expr {$yrg + 7.44}] [expr {$vb_left + 0.5}] [expr {$main_y + 6.5}]

    # Bias ground and supply between the rows
    # XMAIN's VSS rail is the bias's ground reference: pa_core ties it on
    # TopMetal2 to the switch's VSS finger below, and a Metal5 plate takes
    # the first row's and the second row's VSS rails to it. VDDD reaches
    # XMAIN and the first row on TopMetal1 and Metal5 from the second row's
    # rail, not round the rows through the 0.5 um channel straps.
    # The plate keeps left of Cc's bottom plate (DRV, Metal5) below y 151.
    bias::rect m5 34.0 [expr {$main_y + 0.2}] 115.0 [expr {$main_y + 4.0}]
    bias::rect m5 77.0 [expr {$main_y + 0.2}] 93.0 [expr {$row_b_y + 4.0}]
    bias::rect m5 104.0 [expr {$main_y + 0.2}] 115.0 [expr {$row_a_y + 4.0}]
    bias::rect m5 104.0 [expr {$row_a_y - 4.0}] [expr {$row_a_x + 18.0}] [expr {$row_a_y + 4.0}]
    # XMAIN's stack is split round the via3 of XRBOT's dummy strap at x 49.5
    foreach {x1 x2 y} [list 34.0 48.6 $main_y 50.4 110.4 $main_y [expr {$row_a_x + 0.5}] [expr {$row_a_x + 18.0}] $row_a_y 77.4 92.6 $row_b_y] {
        bias::rect m4 $x1 [expr {$y + 0.2}] $x2 [expr {$y + 4.0}]
        bias::via via3 [expr {$x1 + 0.3}] [expr {$y + 0.5}] [expr {$x2 - 0.3}] [expr {$y + 3.7}]
        bias::via via4 [expr {$x1 + 0.3}] [expr {$y + 0.5}] [expr {$x2 - 0.3}] [expr {$y + 3.7}]
    }
    set vddd_main [expr {$main_y + 43.75}]
    set vddd_a [expr {$row_a_y + 43.75}]
    set vddd_b [expr {$row_b_y + 43.75}]
    bias::rect m5 98.0 [expr {$vddd_main - 3.5}] 110.0 [expr {$vddd_a + 3.0}]
    bias::rect m5 98.0 [expr {$vddd_a + 0.2}] [expr {$row_a_x + 18.0}] [expr {$vddd_a + 3.0}]
    bias::rect m5 98.0 [expr {$vddd_b - 6.0}] 110.0 [expr {$vddd_b + 3.0}]
    foreach {x1 x2 y} [list 98.0 110.0 $vddd_main [expr {$row_a_x + 0.5}] [expr {$row_a_x + 18.0}] $vddd_a 98.0 110.0 $vddd_b] {
        bias::rect m4 $x1 [expr {$y + 0.2}] $x2 [expr {$y + 3.0}]
        bias::via via3 [expr {$x1 + 0.3}] [expr {$y + 0.5}] [expr {$x2 - 0.3}] [expr {$y + 2.7}]
        bias::via via4 [expr {$x1 + 0.3}] [expr {$y + 0.5}] [expr {$x2 - 0.3}] [expr {$y + 2.7}]
    }
    bias::rect m6 98.0 [expr {$vddd_main - 3.5}] 110.0 [expr {$vddd_b + 3.0}]
    bias::via via5 98.4 [expr {$vddd_main - 3.1}] 109.6 [expr {$vddd_main + 2.7}]
    bias::via via5 98.4 [expr {$vddd_b - 5.6}] 109.6 [expr {$vddd_b + 2.7}]

    # Boost ground on TopMetal2
    # In the wake window the nine boost copies return about 11 mA, and the
    # row rails alone lift the farthest copy's tail some 20 mV above XMAIN's,
    # which lifts VB at the first drive edge. A TopMetal2 spine over the
    # switch's outer VSS finger, where XMAIN's rail is tied, carries a 16 um
    # strip along each row, and each copy drops to its rail by a via stack
    # over XTREF and XTAIL, whose sources carry the copy's current.
    set spine_left 76.6
    set spine_right 95.0
    set strip 16.0
    bias::rect m7 $spine_left 125.0 $spine_right [expr {$row_b_y + 4.2 + $strip / 2}]
    foreach {y x1 x2} [list $row_a_y $spine_left [expr {$right_end - 7.0}] \
                           $row_b_y 1.0 [expr {$right_end - 7.0}]] {
        set yc [expr {$y + 2.1}]
        bias::rect m7 $x1 [expr {$yc - $strip / 2}] $x2 [expr {$yc + $strip / 2}]
    }
    foreach {x0 y} [list $row_a_x $row_a_y [expr {$row_a_x + $slot}] $row_a_y \
                       [expr {$row_a_x + 2 * $slot}] $row_a_y [expr {$row_a_x + 3 * $slot}] $row_a_y \
                       0.0 $row_b_y $slot $row_b_y [expr {2 * $slot}] $row_b_y \
                       [expr {3 * $slot}] $row_b_y [expr {4 * $slot}] $row_b_y] {
        set x1 [expr {$x0 + 4.0}]
        set x2 [expr {$x0 + 20.0}]
        bias::rect m4 $x1 [expr {$y + 0.2}] $x2 [expr {$y + 4.0}]
        bias::via via3 [expr {$x1 + 0.3}] [expr {$y + 0.5}] [expr {$x2 - 0.3}] [expr {$y + 3.7}]
        bias::via via4 [expr {$x1 + 0.3}] [expr {$y + 0.5}] [expr {$x2 - 0.3}] [expr {$y + 3.7}]
        bias::rect m5 $x1 [expr {$y + 0.2}] $x2 [expr {$y + 12.0}]
        bias::rect m6 $x1 [expr {$y + 0.2}] $x2 [expr {$y + 12.0}]
        bias::via via5 [expr {$x1 + 0.3}] [expr {$y + 0.5}] [expr {$x2 - 0.3}] [expr {$y + 11.7}]
        bias::via via6 [expr {$x1 + 0.5}] [expr {$y + 0.7}] [expr {$x2 - 0.5}] [expr {$y + 11.5}]
    }

    # Wake logic over the second row
    # P devices sit at yp on VDDD below, N devices at yn under the VSS rail
    # on top. Between them three Metal3 lanes carry en_b and wake_rc (58.9),
    # en_buf (59.8) and en_n and wake_n (60.7); every input and output is a
    # Metal4 line across the lanes with a via3 onto its own lane.
    bias::origin 0 $row_b_y
    set yp 53.0
    set yn 70.4

    # enable buffer, first stage: BIAS_EN in from the top edge, en_n out
    set x1 10.0
    bias::place sg13_hv_pmos [concat {w 8 nf 2} $hv] $x1 $yp
    bias::rect m3 [expr {$x1 - 1.03}] 46.5 [expr {$x1 + 1.03}] 52.2
    bias::taps $x1 2 $pitch_hv {0 2} 49.6 52.1
    bias::rect m3 [expr {$x1 - 1.03}] 53.6 [expr {$x1 + 3.3}] 56.5
    bias::taps $x1 2 $pitch_hv {1} 53.7 56.4
    bias::gate_pad $x1 [expr {$yp + 4.22}]
    foreach side {-1 1} {bias::stub [expr {$x1 + $side * 1.34}] 46.8 48.45}
    bias::place sg13_hv_nmos [concat {w 8 nf 4} $hv] $x1 $yn
    bias::rect m3 [expr {$x1 - 1.86}] 66.9 [expr {$x1 + 3.3}] 69.9
    bias::taps $x1 4 $pitch_hv {1 3} 67.0 69.8
    bias::rect m3 [expr {$x1 - 1.86}] 70.9 [expr {$x1 + 1.86}] $height
    bias::taps $x1 4 $pitch_hv {0 2 4} 71.0 73.9
    bias::gate_pad $x1 [expr {$yn - 4.22}]
    foreach side {-1 1} {bias::stub [expr {$x1 + $side * 2.17}] 74.9 79.6}
    bias::rect m4 [expr {$x1 - 0.3}] [expr {$yp + 4.02}] [expr {$x1 + 0.3}] 65.5
    bias::rect m4 [expr {$x1 - 1.0}] 65.5 [expr {$x1 + 1.0}] $height
    set en_n [expr {$x1 + 3.0}]
    bias::rect m4 $en_n 53.6 [expr {$en_n + 0.6}] 69.9
    bias::via via3 [expr {$en_n + 0.1}] 53.8 [expr {$en_n + 0.5}] 56.3
    bias::via via3 [expr {$en_n + 0.1}] 67.1 [expr {$en_n + 0.5}] 69.7
    bias::via via3 [expr {$en_n + 0.1}] 60.8 [expr {$en_n + 0.5}] 61.0

    # second stage: en_n in, en_buf out
    set x2 22.0
    bias::place sg13_hv_pmos [concat {w 10 nf 12} $hv] $x2 $yp
    bias::rect m3 [expr {$x2 - 5.18}] 46.5 [expr {$x2 + 5.18}] 52.4
    bias::taps $x2 12 $pitch_hv [bias::evens 12] 48.62 52.3
    bias::rect m3 [expr {$x2 - 5.18}] 53.4 [expr {$x2 + 5.18}] 57.4
    bias::taps $x2 12 $pitch_hv [bias::odds 12] 53.5 57.3
    bias::gate_pad $x2 [expr {$yp + 5.22}]
    foreach side {-1 1} {bias::stub [expr {$x2 + $side * 5.49}] 46.8 47.45}
    bias::place sg13_hv_nmos [concat {w 10 nf 8} $hv] $x2 $yn
    bias::rect m3 [expr {$x2 - 3.52}] 66.0 [expr {$x2 + 3.52}] 69.2
    bias::taps $x2 8 $pitch_hv [bias::odds 8] 66.1 69.1
    bias::rect m3 [expr {$x2 - 3.52}] 70.0 [expr {$x2 + 3.52}] $height
    bias::taps $x2 8 $pitch_hv [bias::evens 8] 70.1 74.8
    bias::gate_pad $x2 [expr {$yn - 5.22}]
    foreach side {-1 1} {bias::stub [expr {$x2 + $side * 3.83}] 75.9 79.6}
    bias::rect m4 [expr {$x2 - 0.3}] 58.0 [expr {$x2 + 0.3}] 65.38
    bias::via via3 [expr {$x2 - 0.2}] 60.8 [expr {$x2 + 0.2}] 61.0
    bias::rect m3 [expr {$en_n - 0.3}] 60.7 [expr {$x2 + 0.3}] 61.1
    set en_buf [expr {$x2 + 2.2}]
    bias::rect m4 $en_buf 53.4 [expr {$en_buf + 0.6}] 69.2
    bias::via via3 [expr {$en_buf + 0.1}] 53.6 [expr {$en_buf + 0.5}] 57.2
    bias::via via3 [expr {$en_buf + 0.1}] 66.3 [expr {$en_buf + 0.5}] 68.9
    bias::via via3 [expr {$en_buf + 0.1}] 59.9 [expr {$en_buf + 0.5}] 60.1

    # enable inverter: en_buf in, en_b out and down to the row's en_b rail
    set xi 50.0
    bias::place sg13_hv_pmos [concat {w 10 nf 4} $hv] $xi $yp
    bias::rect m3 [expr {$xi - 1.86}] 46.5 [expr {$xi + 1.86}] 52.4
    bias::taps $xi 4 $pitch_hv {1 3} 48.62 52.3
    bias::rect m3 [expr {$xi - 1.86}] 53.4 [expr {$xi + 3.6}] 57.4
    bias::taps $xi 4 $pitch_hv {0 2 4} 53.5 57.3
    bias::gate_pad $xi [expr {$yp + 5.22}]
    foreach side {-1 1} {bias::stub [expr {$xi + $side * 2.17}] 46.8 47.45}
    bias::place sg13_hv_nmos [concat {w 10 nf 32} $hv] $xi $yn
    bias::rect m3 [expr {$xi - 13.48}] 66.0 [expr {$xi + 13.48}] 69.2
    bias::taps $xi 32 $pitch_hv [bias::evens 32] 66.1 69.1
    bias::rect m3 [expr {$xi - 13.48}] 70.0 [expr {$xi + 13.48}] $height
    bias::taps $xi 32 $pitch_hv [bias::odds 32] 70.1 74.8
    bias::gate_pad $xi [expr {$yn - 5.22}]
    foreach side {-1 1} {bias::stub [expr {$xi + $side * 13.79}] 75.9 79.6}
    bias::rect m4 [expr {$xi - 0.3}] 58.0 [expr {$xi + 0.3}] 65.38
    bias::via via3 [expr {$xi - 0.2}] 59.9 [expr {$xi + 0.2}] 60.1
    set en_b [expr {$xi + 2.8}]
    bias::rect m4 $en_b 31.3 [expr {$en_b + 0.6}] 69.2
    bias::via via3 [expr {$en_b + 0.1}] 66.3 [expr {$en_b + 0.5}] 68.9
    bias::via via3 [expr {$en_b + 0.1}] 53.6 [expr {$en_b + 0.5}] 57.2

    # XRW on its side between the inverter and the NAND
    set xrw [expr {$xi + 46.5}]
    set rw_left [expr {$xrw - 20.24}]
    set rw_right [expr {$xrw + 20.24}]
    bias::place rppd {w 0.5 l 40 nx 1 m 1 bar 0 guard 0} $xrw $yp 90
    foreach x [list $rw_left $rw_right] {
        bias::rect m2 [expr {$x - 0.3}] 52.8 [expr {$x + 0.3}] 53.2
        bias::rect m3 [expr {$x - 0.3}] 52.7 [expr {$x + 0.3}] 59.3
        bias::via via2 [expr {$x - 0.1}] 52.9 [expr {$x + 0.1}] 53.1
    }

    # NAND of en_buf and wake_rc
    set xa [expr {$xrw + 45.5}]
    set xb [expr {$xa + 6.0}]
    foreach x [list $xa $xb] {
        bias::place sg13_hv_pmos [concat {w 8 nf 1} $hv] $x $yp
        bias::widen_gates $x $yp 4.0
        bias::gate_pad $x [expr {$yp + 4.22}] 0.5
        foreach side {-1 1} {bias::stub [expr {$x + $side * 0.925}] 46.8 48.45}
        bias::place sg13_hv_nmos [concat {w 16 nf 4} $hv] $x $yn
        bias::gate_pad $x [expr {$yn - 8.22}] 0.5
        foreach side {-1 1} {bias::stub [expr {$x + $side * 2.17}] 78.9 79.6}
        bias::rect m4 [expr {$x - 0.3}] [expr {$yp + 4.02}] [expr {$x + 0.3}] [expr {$yn - 7.98}]
    }
    bias::via via3 [expr {$xa - 0.2}] 59.9 [expr {$xa + 0.2}] 60.1
    bias::via via3 [expr {$xb - 0.2}] 59.0 [expr {$xb + 0.2}] 59.2
    bias::rect m3 [expr {$xa - 2.7}] 46.5 [expr {$xb + 0.7}] 52.2
    bias::rect m3 [expr {$xa - 2.7}] 53.6 [expr {$xb + 0.7}] 56.5
    foreach x [list $xa $xb] {
        bias::via via2 [expr {$x + 0.315}] 49.6 [expr {$x + 0.515}] 52.1
        bias::via via2 [expr {$x - 0.515}] 53.7 [expr {$x - 0.315}] 56.4
    }
    # XNDN1 drains on wake_n low, its sources and XNDN2's drains on
    # nand_mid in the middle, XNDN2's sources up to VSS
    bias::rect m3 [expr {$xa - 2.5}] 63.3 [expr {$xa + 1.86}] 67.0
    bias::taps $xa 4 $pitch_hv {0 2 4} 63.4 66.9
    bias::rect m3 [expr {$xa - 1.03}] 68.0 [expr {$xb + 1.03}] 71.0
    bias::taps $xa 4 $pitch_hv {1 3} 68.1 70.9
    bias::taps $xb 4 $pitch_hv {1 3} 68.1 70.9
    bias::rect m3 [expr {$xb - 1.86}] 72.0 [expr {$xb + 1.86}] $height
    bias::taps $xb 4 $pitch_hv {0 2 4} 72.1 77.5
    set wake_n [expr {$xa - 2.5}]
    bias::rect m4 $wake_n 53.6 [expr {$wake_n + 0.6}] 67.0
    bias::via via3 [expr {$wake_n + 0.1}] 53.8 [expr {$wake_n + 0.5}] 56.3
    bias::via via3 [expr {$wake_n + 0.1}] 63.5 [expr {$wake_n + 0.5}] 66.8
    bias::via via3 [expr {$wake_n + 0.1}] 60.8 [expr {$wake_n + 0.5}] 61.0

    # wake drivers, wake out on Metal5 down to the row's wake rail
    set xx [expr {$xb + 32.0}]
    bias::place sg13_hv_pmos [concat {w 8 nf 64} $hv] $xx $yp
    bias::rect m3 [expr {$xx - 26.76}] 46.5 [expr {$xx + 26.76}] 52.2
    bias::taps $xx 64 $pitch_hv [bias::odds 64] 49.6 52.1
    bias::rect m3 [expr {$xx - 26.76}] 53.6 [expr {$xx + 26.76}] 56.5
    bias::taps $xx 64 $pitch_hv [bias::evens 64] 53.7 56.4
    bias::gate_pad $xx [expr {$yp + 4.22}]
    foreach side {-1 1} {bias::stub [expr {$xx + $side * 27.07}] 46.8 48.45}
    bias::place sg13_hv_nmos [concat {w 8 nf 16} $hv] $xx $yn
    bias::rect m3 [expr {$xx - 6.84}] 66.9 [expr {$xx + 6.84}] 69.9
    bias::taps $xx 16 $pitch_hv [bias::evens 16] 67.0 69.8
    bias::rect m3 [expr {$xx - 6.84}] 70.9 [expr {$xx + 6.84}] $height
    bias::taps $xx 16 $pitch_hv [bias::odds 16] 71.0 73.9
    bias::gate_pad $xx [expr {$yn - 4.22}]
    foreach side {-1 1} {bias::stub [expr {$xx + $side * 7.15}] 74.9 79.6}
    bias::rect m4 [expr {$xx - 0.3}] 57.0 [expr {$xx + 0.3}] 66.38
    bias::via via3 [expr {$xx - 0.2}] 60.8 [expr {$xx + 0.2}] 61.0
    bias::rect m3 $wake_n 60.7 [expr {$xx + 0.3}] 61.1
    set wake [expr {$xx + 3.0}]
    bias::rect m4 $wake 53.6 [expr {$wake + 0.6}] 69.9
    bias::via via3 [expr {$wake + 0.1}] 53.8 [expr {$wake + 0.5}] 56.3
    bias::via via3 [expr {$wake + 0.1}] 67.1 [expr {$wake + 0.5}] 69.7
    bias::via via4 [expr {$wake + 0.1}] 54.0 [expr {$wake + 0.5}] 56.0
    bias::rect m5 [expr {$wake - 0.2}] 29.0 [expr {$wake + 0.8}] 56.3

    # XCW: top plate to wake_rc, bottom plate up to VSS
    set xcw [expr {$xx + 44.0}]
    set tab [expr {$xcw - 12.5}]
    bias::place cap_cmim {w 16 l 16 nx 1 ny 1} $xcw 57.0
    bias::rect m6 [expr {$xcw - 13.5}] 58.3 [expr {$xcw - 7.0}] 59.94
    bias::via via5 [expr {$xcw - 13.0}] 58.6 [expr {$xcw - 12.0}] 59.6
    bias::via via4 [expr {$tab - 0.2}] 58.9 [expr {$tab + 0.2}] 59.3
    bias::via via3 [expr {$tab - 0.1}] 59.0 [expr {$tab + 0.1}] 59.2
    bias::rect m5 [expr {$xcw - 1.0}] 65.5 [expr {$xcw + 1.0}] 82.8
    bias::via via4 [expr {$xcw - 0.7}] 80.2 [expr {$xcw + 0.7}] 82.4
    bias::via via3 [expr {$xcw - 0.7}] 80.2 [expr {$xcw + 0.7}] 82.4

    # lanes: en_b to XRW, wake_rc from XRW to the NAND and XCW, en_buf
    bias::rect m3 [expr {$en_b - 0.2}] 58.9 [expr {$rw_left + 0.3}] 59.3
    bias::via via3 [expr {$en_b + 0.1}] 59.0 [expr {$en_b + 0.5}] 59.2
    bias::rect m3 [expr {$rw_right - 0.3}] 58.9 [expr {$tab + 0.3}] 59.3
    bias::rect m3 [expr {$en_buf - 0.2}] 59.8 [expr {$xa + 0.3}] 60.2

    # VDDD up to the top edge, Metal4 and Metal5 for the copies' wake current
    bias::rect m4 3.0 44.0 7.0 $height
    bias::rect m5 3.0 44.0 7.0 $height
    bias::via via3 3.3 44.2 6.7 46.6
    bias::via via4 3.3 44.3 6.7 [expr {$height - 0.3}]
    bias::origin 0 0

    # VSS from the second row up the left edge to the logic rail
    bias::strap 0.0 0.8 $row_b_y $top [list $row_b_y [expr {$row_b_y + 4.2}] [expr {$top - 3.8}] $top]

    # VB capacitor
    # 40 units right of the driver, their bottom plates up to the first
    # row's VSS rail, and 10 beside the logic, bottom plates on the right VSS
    # strap. Both top plates go to the right VB strap. The bottom plates stay
    # off the bus along the bottom edge, which carries the driver's current.
    set cap_right [expr {$right_end - 7.0}]
    set lower_x [expr {$cap_right - 8 * $pitch + 0.6}]
    set lower_y 6.5
    set lower [bias::place cap_cmim {w 26 l 26 nx 8 ny 5} 0 0]
    bias::move_to $lower $lower_x [expr {$lower_y - 0.3}]
    for {set row 0} {$row < 5} {incr row} {
        bias::join_row $lower_x [expr {$lower_y + $pitch * $row}] 8 $pitch
    }
    set lower_top [expr {$lower_y + 5 * $pitch - 0.6}]
    for {set j 0} {$j < 7} {incr j} {
        set xc [expr {$lower_x + $pitch * $j + 13.6}]
        bias::rect m5 [expr {$xc - 1.5}] [expr {$lower_top - 0.3}] [expr {$xc + 1.5}] [expr {$row_a_y + 4.0}]
        bias::rect m4 [expr {$xc - 1.5}] [expr {$row_a_y + 0.2}] [expr {$xc + 1.5}] [expr {$row_a_y + 4.0}]
        bias::via via3 [expr {$xc - 1.2}] [expr {$row_a_y + 0.5}] [expr {$xc + 1.2}] [expr {$row_a_y + 3.7}]
        bias::via via4 [expr {$xc - 1.2}] [expr {$row_a_y + 0.5}] [expr {$xc + 1.2}] [expr {$row_a_y + 3.7}]
    }
    bias::plate_tab [expr {$cap_right - 0.8}] [expr {$lower_y + 4 * $pitch + 13.6}] $vb_right

    set upper_x [expr {$cap_right - 10 * $pitch + 0.6}]
    set upper_y [expr {$upper_tab - 13.6}]
    set upper [bias::place cap_cmim {w 26 l 26 nx 10 ny 1} 0 0]
    bias::move_to $upper $upper_x [expr {$upper_y - 0.3}]
    bias::join_row $upper_x $upper_y 10 $pitch
    bias::plate_tab [expr {$cap_right - 0.8}] $upper_tab $vb_right
    bias::rect m5 [expr {$cap_right - 0.5}] [expr {$upper_y + 2.0}] [expr {$vss_right + 0.5}] [expr {$upper_y + 5.0}]
    bias::via via4 [expr {$vss_right + 0.05}] [expr {$upper_y + 2.3}] [expr {$vss_right + 0.45}] [expr {$upper_y + 4.7}]

    # ports
    bias::pin VB m4 $vb_left [expr {$main_y + 19.5}] [expr {$vb_left + 0.5}] [expr {$main_y + 29.5}]
    bias::pin G m4 95.0 108.0 98.0 111.0
    bias::pin VSS m4 $vss_right 0 [expr {$vss_right + 0.5}] 2.0
    bias::pin VDDD m4 4.0 [expr {$top - 3.0}] 7.0 $top
    bias::pin BIAS_EN m4 [expr {$x1 - 1.0}] [expr {$top - 3.0}] [expr {$x1 + 1.0}] $top

    select top cell
    save pa_bias
}

bias::draw_bias

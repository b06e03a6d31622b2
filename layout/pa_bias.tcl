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

    box values {*}[bias::shifted 0 0 0 0]
    getcell pa_bias_ref

    # VDDR rail, and ON to it (main) or to the wake strap (boost)
    bias::rect m3 0.5 28.4 85.5 30.4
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

# vertical strap on Metal4 with a via3 onto each listed Metal3 rail
proc bias::strap {x1 x2 y1 y2 rails} {
    bias::rect m4 $x1 $y1 $x2 $y2
    foreach {r1 r2} $rails {
        bias::via via3 [expr {$x1 + 0.05}] [expr {$r1 + 0.1}] [expr {$x2 - 0.05}] [expr {$r2 - 0.1}]
    }
}

proc bias::draw_bias {} {
    variable pitch_hv

    load pa_bias
    box values 0 0 0 0
    set hv {l 0.45 m 1 guard 1 conn_gates 1 viasrc 90 viadrn 90}

    # Floorplan
    # XMAIN sits alone over the switch, the nine boost copies in two rows
    # above the driver, the wake logic over the second row and the VB
    # capacitor on top. Rails cross between rows in two channels of Metal4
    # straps: between XMAIN and the first row, and at the right edge.
    set slot 86.0
    set main_y 129.5
    set row_a_x 92.0
    set row_a_y 164.0
    set row_b_y 215.0
    set right_end 436.0
    set cap_y 302.0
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
    bias::rect m4 0.5 31.3 85.4 33.2
    bias::via via3 84.9 31.4 85.3 33.1

    # first row rails: vdd_boost, wake, en_b, VDDD
    bias::origin 0 $row_a_y
    bias::rect m3 [expr {$row_a_x + 0.5}] 28.4 [expr {$right_end - 0.5}] 30.4
    bias::rect m5 [expr {$row_a_x + 0.6}] 29.0 433.7 30.9
    bias::rect m4 [expr {$row_a_x + 0.6}] 31.3 430.0 33.2
    bias::via via3 [expr {$row_a_x + 0.7}] 31.4 [expr {$row_a_x + 1.1}] 33.1
    bias::via via3 429.5 31.4 429.9 33.1
    bias::row_rails $row_a_x $right_end

    # second row rails
    bias::origin 0 $row_b_y
    bias::rect m3 0.5 28.4 432.8 30.4
    bias::rect m5 0.6 29.0 433.7 30.9
    bias::rect m4 1.1 31.3 430.0 33.2
    bias::via via3 429.5 31.4 429.9 33.1
    bias::row_rails 0 435.5
    bias::rect m3 [expr {5 * $slot}] 0 431.0 4.2
    bias::rect m3 [expr {5 * $slot}] 6.4 431.9 8.4
    bias::origin 0 0

    # Channel between XMAIN and the first row: VSS, VB, en_b, VDDD
    set main_rails [list VSS {0 4.2} VB {6.4 8.4} en_b {31.3 33.2} VDDD {43.75 46.9}]
    set channel {VSS 86.5 VB 87.4 en_b 88.3 VDDD 89.2}
    foreach {net x} $channel {
        lassign [dict get $main_rails $net] r1 r2
        set low [list [expr {$main_y + $r1}] [expr {$main_y + $r2}]]
        set high [list [expr {$row_a_y + $r1}] [expr {$row_a_y + $r2}]]
        bias::rect m3 [expr {$net eq "en_b" ? 84.9 : $slot}] [lindex $low 0] [expr {$x + 0.5}] [lindex $low 1]
        bias::rect m3 $x [lindex $high 0] [expr {$row_a_x + ($net eq "en_b" ? 1.1 : 0.0)}] [lindex $high 1]
        bias::strap $x [expr {$x + 0.5}] [lindex $low 0] [lindex $high 1] [concat $low $high]
    }

    # Channel at the right edge: VSS from the bottom bus, VB up to the
    # capacitor, vdd_boost, wake, en_b down to XPDN, VDDD
    set rails_a [list VSS {0 4.2} VB {6.4 8.4} vdd_boost {28.4 30.4} wake {29.0 30.9} en_b {31.3 33.2} VDDD {43.75 46.9}]
    set right {VSS 430.5 VB 431.4 vdd_boost 432.3 wake 433.2 en_b 434.1 VDDD 435.0}
    foreach {net x} $right {
        lassign [dict get $rails_a $net] r1 r2
        set a [list [expr {$row_a_y + $r1}] [expr {$row_a_y + $r2}]]
        set b [list [expr {$row_b_y + $r1}] [expr {$row_b_y + $r2}]]
        set low [lindex $a 0]
        set high [lindex $b 1]
        switch -- $net {
            VSS { set low 0.0 }
            VB { set high [expr {$cap_y + 12.6}] }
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
                bias::rect m3 429.4 [lindex $pair 0] [expr {$x + 0.5}] [lindex $pair 1]
            }
        }
        bias::strap $x [expr {$x + 0.5}] $low $high [concat $a $b]
    }

    # XPDN below the first row: drain up to VB, source to the VSS strap, gate to en_b
    set xpd 422.0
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
    bias::rect m3 [expr {$source - 0.215}] 148.0 425.0 156.0
    bias::via via2 [expr {$source - 0.1}] 148.1 [expr {$source + 0.1}] 155.9
    bias::rect m4 [expr {$source - 0.215}] 149.0 431.0 151.0
    bias::via via3 [expr {$source - 0.1}] 149.1 424.9 150.9
    bias::rect m3 [expr {$xpd - 0.4}] 156.9 434.6 157.45
    bias::via via2 [expr {$xpd - 0.1}] 157.12 [expr {$xpd + 0.1}] 157.32
    bias::via via3 434.15 157.0 434.55 157.35
    foreach x [list [expr {$xpd - 0.925}] [expr {$xpd + 0.925}]] {
        bias::stub $x [expr {$ypd + 5.55}] [expr {$row_a_y + 0.4}]
    }

    # XRG between XMAIN's channel and the driver: G down to the switch's
    # gate spine, VB over to the channel's VB strap
    set xrg 94.5
    set yrg 139.0
    bias::place rppd {w 4 l 15 nx 1 m 1 bar 0 guard 0} $xrg $yrg
    bias::stack $xrg [expr {$yrg - 7.74}]
    bias::stack $xrg [expr {$yrg + 7.74}]
    bias::rect m4 93.0 108.0 96.0 [expr {$yrg - 7.44}]
    bias::rect m4 87.4 [expr {$yrg + 7.44}] 96.0 [expr {$yrg + 8.04}]

    # Wake logic over the second row
    bias::origin -512.0 $row_b_y
    set height 83.1
    bias::rect m1 512.0 79.5 712.0 $height
    bias::rect m2 512.0 79.3 712.0 $height
    bias::rect m3 512.0 79.3 712.0 $height
    bias::via via1 513.0 80.0 711.0 82.6
    bias::via via2 513.0 80.0 711.0 82.6

    # logic rows: PMOS at 53.0 on VDDD, NMOS at 70.4 under VSS
    set yp 53.0
    set yn 70.4

    # enable inverter
    set xi 540.0
    bias::place sg13_hv_pmos [concat {w 10 nf 4} $hv] $xi $yp
    bias::rect m3 538.14 46.5 541.86 52.4
    bias::taps $xi 4 $pitch_hv {1 3} 48.62 52.3
    bias::rect m3 538.14 53.4 543.6 57.4
    bias::taps $xi 4 $pitch_hv {0 2 4} 53.5 57.3
    bias::gate_pad $xi [expr {$yp + 5.22}]
    foreach side {-1 1} {bias::stub [expr {$xi + $side * 2.17}] 46.8 47.45}
    bias::place sg13_hv_nmos [concat {w 10 nf 32} $hv] $xi $yn
    bias::rect m3 526.52 66.0 553.48 69.2
    bias::taps $xi 32 $pitch_hv [bias::evens 32] 66.1 69.1
    bias::rect m3 526.52 70.0 553.48 $height
    bias::taps $xi 32 $pitch_hv [bias::odds 32] 70.1 74.8
    bias::gate_pad $xi [expr {$yn - 5.22}]
    foreach side {-1 1} {bias::stub [expr {$xi + $side * 13.79}] 75.9 79.6}
    bias::rect m4 539.7 58.0 540.3 65.38
    bias::rect m4 539.0 65.0 541.0 $height
    bias::rect m4 542.8 31.3 543.4 69.2
    bias::via via3 542.9 66.3 543.3 68.9
    bias::via via3 542.9 53.6 543.3 57.2

    # XRW on its side between the inverter and the NAND
    bias::place rppd {w 0.5 l 80 nx 1 m 1 bar 0 guard 0} 586.5 $yp 90
    bias::rect m2 545.96 52.8 546.56 53.2
    bias::rect m2 626.44 52.8 627.04 53.2
    bias::rect m3 545.96 52.7 546.56 59.3
    bias::via via2 546.16 52.9 546.36 53.1
    bias::rect m3 626.44 52.7 627.04 59.3
    bias::via via2 626.64 52.9 626.84 53.1

    # lanes: en_b and wake_rc, BIAS_EN, wake_n
    bias::rect m3 542.6 58.9 546.56 59.3
    bias::via via3 542.9 59.0 543.3 59.2
    bias::rect m3 626.44 58.9 688.0 59.3
    bias::rect m3 539.7 59.8 632.3 60.2
    bias::via via3 539.8 59.9 540.2 60.1
    bias::rect m3 629.5 60.7 660.3 61.1

    # NAND of BIAS_EN and wake_rc
    set xa 632.0
    set xb 638.0
    foreach x [list $xa $xb] {
        bias::place sg13_hv_pmos [concat {w 8 nf 1} $hv] $x $yp
        bias::widen_gates $x $yp 4.0
        bias::gate_pad $x [expr {$yp + 4.22}] 0.5
        foreach side {-1 1} {bias::stub [expr {$x + $side * 0.925}] 46.8 48.45}
        bias::place sg13_hv_nmos [concat {w 16 nf 1} $hv] $x $yn
        bias::widen_gates $x $yn 8.0
        bias::gate_pad $x [expr {$yn - 8.22}] 0.5
        foreach side {-1 1} {bias::stub [expr {$x + $side * 0.925}] 78.9 79.6}
        bias::rect m4 [expr {$x - 0.3}] [expr {$yp + 4.02}] [expr {$x + 0.3}] [expr {$yn - 7.98}]
    }
    bias::via via3 [expr {$xa - 0.2}] 59.9 [expr {$xa + 0.2}] 60.1
    bias::via via3 [expr {$xb - 0.2}] 59.0 [expr {$xb + 0.2}] 59.2
    bias::rect m3 629.3 46.5 638.7 52.2
    bias::rect m3 629.3 53.6 638.7 56.5
    foreach x [list $xa $xb] {
        bias::via via2 [expr {$x + 0.315}] 49.6 [expr {$x + 0.515}] 52.1
        bias::via via2 [expr {$x - 0.515}] 53.7 [expr {$x - 0.315}] 56.4
    }
    bias::rect m3 629.3 63.3 632.0 67.0
    bias::via via2 [expr {$xa - 0.515}] 63.4 [expr {$xa - 0.315}] 66.9
    bias::rect m3 632.2 68.0 637.8 71.0
    bias::via via2 [expr {$xa + 0.315}] 68.1 [expr {$xa + 0.515}] 70.9
    bias::via via2 [expr {$xb - 0.515}] 68.1 [expr {$xb - 0.315}] 70.9
    bias::rect m3 638.2 72.0 639.0 $height
    bias::via via2 [expr {$xb + 0.315}] 72.1 [expr {$xb + 0.515}] 77.5
    bias::rect m4 629.5 53.6 630.1 67.0
    bias::via via3 629.6 53.8 630.0 56.3
    bias::via via3 629.6 63.5 630.0 66.8
    bias::via via3 629.6 60.8 630.0 61.0

    # wake drivers
    set xx 660.0
    bias::place sg13_hv_pmos [concat {w 8 nf 32} $hv] $xx $yp
    bias::rect m3 646.52 46.5 673.48 52.2
    bias::taps $xx 32 $pitch_hv [bias::odds 32] 49.6 52.1
    bias::rect m3 646.52 53.6 673.48 56.5
    bias::taps $xx 32 $pitch_hv [bias::evens 32] 53.7 56.4
    bias::gate_pad $xx [expr {$yp + 4.22}]
    foreach side {-1 1} {bias::stub [expr {$xx + $side * 13.79}] 46.8 48.45}
    bias::place sg13_hv_nmos [concat {w 8 nf 16} $hv] $xx $yn
    bias::rect m3 653.16 66.9 666.84 69.9
    bias::taps $xx 16 $pitch_hv [bias::evens 16] 67.0 69.8
    bias::rect m3 653.16 70.9 666.84 $height
    bias::taps $xx 16 $pitch_hv [bias::odds 16] 71.0 73.9
    bias::gate_pad $xx [expr {$yn - 4.22}]
    foreach side {-1 1} {bias::stub [expr {$xx + $side * 7.15}] 74.9 79.6}
    bias::rect m4 659.7 57.0 660.3 66.38
    bias::via via3 659.8 60.8 660.2 61.0
    bias::rect m4 663.0 53.6 663.6 69.9
    bias::via via3 663.1 53.8 663.5 56.3
    bias::via via3 663.1 67.1 663.5 69.7
    bias::via via4 663.1 54.0 663.5 56.0
    bias::rect m5 662.8 29.0 663.8 56.3

    # XCW: top plate to wake_rc, bottom plate up to VSS
    bias::place cap_cmim {w 16 l 16 nx 1 ny 1} 700.0 57.0
    bias::rect m6 686.5 58.3 693.0 59.94
    bias::via via5 687.0 58.6 688.0 59.6
    bias::via via4 687.3 58.9 687.7 59.3
    bias::via via3 687.4 59.0 687.6 59.2
    bias::rect m5 699.0 65.5 701.0 82.8
    bias::via via4 699.3 80.2 700.7 82.4
    bias::via via3 699.3 80.2 700.7 82.4

    # VDDD and BIAS_EN up under the capacitor to the top edge
    bias::rect m4 516.0 44.0 519.0 [expr {$cap_y + 3 * $pitch + 0.6 - $row_b_y}]
    bias::via via3 516.3 44.2 518.7 46.6
    bias::rect m4 539.0 65.0 541.0 [expr {$cap_y + 3 * $pitch + 0.6 - $row_b_y}]
    bias::origin 0 0

    # VSS from the second row up the left edge to the logic's top rail
    bias::strap 0.0 0.8 $row_b_y [expr {$row_b_y + $height}] [list $row_b_y [expr {$row_b_y + 4.2}] [expr {$row_b_y + 79.3}] [expr {$row_b_y + $height}]]

    # VB capacitor: 15 x 3 units of 26 um on top, 5 more beside the logic
    set big [bias::place cap_cmim {w 26 l 26 nx 15 ny 3} 0 0]
    bias::move_to $big 0.0 $cap_y
    set small [bias::place cap_cmim {w 26 l 26 nx 5 ny 1} 0 0]
    bias::move_to $small [expr {8 * $pitch}] [expr {$cap_y - $pitch}]
    for {set row 0} {$row < 3} {incr row} {
        set yc [expr {$cap_y + 0.3 + $pitch * $row + 13.6}]
        for {set j 0} {$j < 14} {incr j} {
            set xp [expr {$pitch * $j}]
            bias::rect m5 [expr {$xp + 27.1}] [expr {$yc - 1.5}] [expr {$xp + $pitch + 0.1}] [expr {$yc + 1.5}]
            bias::rect m6 [expr {$xp + 26.4}] [expr {$yc - 1.5}] [expr {$xp + $pitch + 0.8}] [expr {$yc + 1.5}]
        }
    }
    set yc [expr {$cap_y - $pitch + 0.3 + 13.6}]
    for {set j 8} {$j < 12} {incr j} {
        set xp [expr {$pitch * $j}]
        bias::rect m5 [expr {$xp + 27.1}] [expr {$yc - 1.5}] [expr {$xp + $pitch + 0.1}] [expr {$yc + 1.5}]
        bias::rect m6 [expr {$xp + 26.4}] [expr {$yc - 1.5}] [expr {$xp + $pitch + 0.8}] [expr {$yc + 1.5}]
    }
    for {set j 8} {$j < 13} {incr j} {
        set xc [expr {$pitch * $j + 13.6}]
        bias::rect m5 [expr {$xc - 0.5}] [expr {$cap_y - 0.7}] [expr {$xc + 0.5}] [expr {$cap_y + 0.1}]
        bias::rect m6 [expr {$xc - 0.82}] [expr {$cap_y - 1.5}] [expr {$xc + 0.82}] [expr {$cap_y + 0.9}]
    }

    # its top plates to the VB strap, its bottom plates to the logic's VSS rail
    set tab_y [expr {$cap_y + 0.3 + 13.6}]
    bias::rect m6 [expr {14 * $pitch + 26.4}] [expr {$tab_y - 1.5}] 434.0 [expr {$tab_y + 1.5}]
    bias::rect m5 428.6 [expr {$tab_y - 1.5}] 434.0 [expr {$tab_y + 1.5}]
    bias::via via5 429.0 [expr {$tab_y - 1.0}] 433.6 [expr {$tab_y + 1.0}]
    bias::via via4 430.9 [expr {$tab_y - 1.0}] 432.4 [expr {$tab_y + 1.0}]
    bias::rect m4 430.9 [expr {$tab_y - 1.5}] 432.4 [expr {$tab_y + 1.5}]
    bias::rect m5 12.1 [expr {$row_b_y + 79.3}] 15.1 [expr {$cap_y + 1.0}]
    bias::via via4 12.4 [expr {$row_b_y + 79.6}] 14.8 [expr {$row_b_y + 82.8}]
    bias::via via3 12.4 [expr {$row_b_y + 79.6}] 14.8 [expr {$row_b_y + 82.8}]

    # ports
    set top [expr {$cap_y + 3 * $pitch + 0.6}]
    bias::pin VB m4 87.4 149.0 87.9 159.0
    bias::pin G m4 93.0 109.0 96.0 119.0
    bias::pin VSS m4 430.5 0 431.0 2.0
    bias::pin VDDD m4 4.0 [expr {$top - 3.0}] 7.0 $top
    bias::pin BIAS_EN m4 27.0 [expr {$top - 3.0}] 29.0 $top

    select top cell
    save pa_bias
}

bias::draw_bias

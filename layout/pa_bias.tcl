# pa_bias: gate bias with its ten replica copies, headers, wake logic and the VB capacitor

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

proc bias::draw_bias {} {
    variable pitch_hv

    load pa_bias
    box values 0 0 0 0

    set width 1372.0
    set height 83.1
    set slot0 512.0
    set slot 86.0
    set hv {l 0.45 m 1 guard 1 conn_gates 1 viasrc 90 viadrn 90}

    # VB capacitor: 17 + 17 + 16 units of 26 um, plates from x 20 and y 0.3
    set pitch 27.8
    set lower [bias::place cap_cmim {w 26 l 26 nx 17 ny 2} 0 0]
    bias::move_to $lower 20.0 0.0
    set upper [bias::place cap_cmim {w 26 l 26 nx 16 ny 1} 0 0]
    bias::move_to $upper 20.0 55.9
    for {set row 0} {$row < 3} {incr row} {
        set yc [expr {0.3 + $pitch * $row + 13.6}]
        set last [expr {$row < 2 ? 15 : 14}]
        for {set j 0} {$j <= $last} {incr j} {
            set xp [expr {20.0 + $pitch * $j}]
            bias::rect m5 [expr {$xp + 27.1}] [expr {$yc - 1.5}] [expr {$xp + $pitch + 0.1}] [expr {$yc + 1.5}]
            bias::rect m6 [expr {$xp + 26.4}] [expr {$yc - 1.5}] [expr {$xp + $pitch + 0.8}] [expr {$yc + 1.5}]
        }
    }
    for {set j 0} {$j < 16} {incr j} {
        set xc [expr {20.0 + $pitch * $j + 13.6}]
        bias::rect m5 [expr {$xc - 0.5}] 55.2 [expr {$xc + 0.5}] 56.0
        bias::rect m6 [expr {$xc - 0.82}] 54.4 [expr {$xc + 0.82}] 56.8
    }

    # VB and G ports at the bottom left, with XRG between them
    bias::rect m6 0 6.4 20.9 9.4
    bias::via via5 1.0 6.9 3.0 8.9
    bias::via via4 1.0 6.9 3.0 8.9
    bias::place rppd {w 4 l 15 nx 1 m 1 bar 0 guard 0} 13.0 20.0
    bias::stack 13.0 12.26
    bias::stack 13.0 27.74
    bias::rect m4 11.5 0 14.5 12.56
    bias::rect m4 0.5 0 3.5 28.04
    bias::rect m4 0.5 27.44 13.3 28.04

    # right spine: VB up to the capacitor, its bottom plates down to VSS
    bias::rect m6 491.0 6.4 497.0 9.4
    bias::via via5 494.0 6.9 496.0 8.9
    bias::via via4 494.0 6.9 496.0 8.9
    bias::via via3 494.0 6.9 496.0 7.9
    bias::rect m5 491.9 0.8 501.0 4.0
    bias::via via4 498.5 1.2 500.5 3.6
    bias::via via3 498.5 1.2 500.5 3.6
    bias::rect m5 464.0 80.0 500.5 82.6
    bias::via via4 497.5 80.4 499.5 82.2
    bias::via via3 497.5 80.4 499.5 82.2

    # bottom rails and VB bar carried from the copies into the spine
    bias::rect m1 493.5 0 $slot0 1.5
    bias::rect m2 493.5 0 $slot0 1.9
    bias::rect m3 493.5 0 $slot0 4.2
    bias::via via1 494.0 0.4 511.5 1.1
    bias::via via2 494.0 0.5 511.5 1.4
    bias::rect m3 493.5 6.4 $slot0 8.4

    # XPDN: drain up from the VB bar, source down to VSS in Metal4
    set xpd 506.0
    set ypd 18.0
    bias::place sg13_hv_nmos [concat {w 10 nf 1} $hv] $xpd $ypd
    bias::widen_gates $xpd $ypd 5.0
    bias::rect m3 505.2 8.4 505.95 16.5
    bias::via via2 505.485 13.7 505.685 16.4
    bias::rect m3 506.1 17.5 509.2 22.4
    bias::via via2 506.315 17.6 506.515 22.3
    bias::rect m4 508.4 1.0 509.0 22.4
    bias::via via3 508.5 18.0 508.9 22.0
    bias::via via3 508.5 1.3 508.9 3.5
    bias::rect m3 505.6 22.9 506.4 23.55
    bias::via via2 505.9 23.12 506.1 23.32
    bias::via via3 505.9 23.12 506.1 23.32
    bias::rect m4 505.7 22.9 506.3 33.2
    foreach x [list [expr {$xpd - 0.925}] [expr {$xpd + 0.925}]] {
        bias::stub $x 1.4 [expr {$ypd - 5.55}]
    }

    # replica copies: XMAIN, then XBOOST1 to XBOOST9
    for {set i 0} {$i < 10} {incr i} {
        box values [expr {$slot0 + $slot * $i}] 0 [expr {$slot0 + $slot * $i}] 0
        getcell pa_bias_ref
    }

    # vdd_main and vdd_boost on the copies' VDDR, ON to vdd_main or wake
    bias::rect m3 [expr {$slot0 + 0.5}] 28.4 [expr {$slot0 + $slot - 0.5}] 30.4
    bias::rect m3 [expr {$slot0 + $slot + 0.5}] 28.4 [expr {$width - 0.5}] 30.4
    bias::rect m4 [expr {$slot0 + 1.49}] 28.4 [expr {$slot0 + 3.49}] 30.4
    bias::via via3 [expr {$slot0 + 1.79}] 28.7 [expr {$slot0 + 3.19}] 30.1
    for {set i 1} {$i < 10} {incr i} {
        set s [expr {$slot0 + $slot * $i}]
        bias::rect m4 [expr {$s + 1.49}] 28.4 [expr {$s + 3.49}] 30.9
        bias::via via4 [expr {$s + 1.79}] 29.3 [expr {$s + 3.19}] 30.6
    }
    bias::rect m5 [expr {$slot0 + $slot + 0.6}] 29.0 [expr {$slot0 + 9 * $slot + 4.0}] 30.9
    bias::rect m4 505.7 31.3 [expr {$width - 1.0}] 33.2

    # headers: XRAIL over XMAIN, XRAILB as nine parts of 40 fingers
    set yh 38.0
    for {set i 0} {$i < 10} {incr i} {
        set xc [expr {$slot0 + $slot * $i + 43.0}]
        bias::place sg13_hv_pmos [concat {w 10 nf 40} $hv] $xc $yh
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

    # VDDD rail over the headers, VSS rail along the top
    bias::rect m1 $slot0 43.95 $width 46.9
    bias::rect m2 $slot0 43.75 $width 46.9
    bias::rect m3 $slot0 43.75 $width 46.9
    bias::via via1 [expr {$slot0 + 1.0}] 44.4 [expr {$width - 1.0}] 46.4
    bias::via via2 [expr {$slot0 + 1.0}] 44.4 [expr {$width - 1.0}] 46.4
    bias::rect m1 496.0 79.5 $width $height
    bias::rect m2 496.0 79.3 $width $height
    bias::rect m3 496.0 79.3 $width $height
    bias::via via1 497.0 80.0 [expr {$width - 1.0}] 82.6
    bias::via via2 497.0 80.0 [expr {$width - 1.0}] 82.6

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

    # VDDD from its rail to the top edge
    bias::rect m4 516.0 44.0 519.0 $height
    bias::via via3 516.3 44.2 518.7 46.6

    # ports
    bias::pin VB m4 0.5 0 3.5 3.0
    bias::pin G m4 11.5 0 14.5 3.0
    bias::pin VSS m3 493.5 0 $width 4.2
    bias::pin VDDD m4 516.0 80.0 519.0 $height
    bias::pin BIAS_EN m4 539.0 80.0 541.0 $height

    select top cell
    save pa_bias
}

bias::draw_bias

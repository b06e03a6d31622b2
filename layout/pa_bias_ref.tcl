# pa_bias_ref: replica reference of the gate bias, drawn once and placed ten times by pa_bias
namespace eval bias {
    variable pitch_hv 0.83
    variable pitch_lv 0.51
    variable pitch_mirror 1.38
    variable ref_width 110.9
    variable dx 0.0
    variable dy 0.0
}

# drawing helpers
# Everything drawn through them is shifted by dx and dy, so that a group drawn
# in its own coordinates can be placed anywhere in pa_bias.
proc bias::origin {x y} {
    variable dx
    variable dy
    set dx $x
    set dy $y
}

proc bias::shifted {x1 y1 x2 y2} {
    variable dx
    variable dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc bias::rect {layer x1 y1 x2 y2} {
    box values {*}[bias::shifted $x1 $y1 $x2 $y2]
    paint $layer
}

# Via regions through the kit's own via procedures, which read the box in
# internal units and add the metal end caps.
proc bias::via {kind x1 y1 x2 y2} {
    box values {*}[bias::shifted $x1 $y1 $x2 $y2]
    units internal
    sg13g2::${kind}_draw
    units microns
}

proc bias::place {device parameters x y {angle 0}} {
    variable dx
    variable dy
    set x [expr {$x + $dx}]
    set y [expr {$y + $dy}]
    box values 0 0 0 0
    set instance [magic::gencell_create $device sg13g2 $parameters]
    select cell $instance
    if {$angle != 0} {
        rotate $angle
        select cell $instance
    }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x1 + $x - ($x1 + $x2) / 2.0}] [expr {$y1 + $y - ($y1 + $y2) / 2.0}]
    select clear
    return $instance
}

proc bias::pin {name layer x1 y1 x2 y2} {
    box values {*}[bias::shifted $x1 $y1 $x2 $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# x of source/drain column k of a device of nf fingers centred on x
proc bias::column {x nf pitch k} {
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

# via2 from the column's Metal2 strip up to the track between y1 and y2
proc bias::tap {x y1 y2} {
    bias::via via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

# via2 and via3 stacked on one spot, with a Metal3 pad around them
proc bias::stack {x y} {
    bias::rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    bias::via via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    bias::via via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc bias::draw_ref {} {
    variable pitch_hv
    variable pitch_lv
    variable pitch_mirror
    variable ref_width

    load pa_bias_ref
    select top cell
    box values 0 0 0 0

    set width $ref_width
    set height 28.4

    # rows: NMOS centred at 7.6, PMOS at 20.8; Metal2 strips reach 4.48 either side
    set yn 7.6
    set yp 20.8

    # NMOS row
    set xtref 2.49
    set xtail 11.55
    set xrep 57.94
    set mos {m 1 guard 1 conn_gates 1 viasrc 90 viadrn 90}
    bias::place sg13_lv_nmos [concat {w 10 l 0.13 nf 4} $mos] $xtref $yn
    bias::place sg13_lv_nmos [concat {w 10 l 0.13 nf 20} $mos] $xtail $yn
    # XREP and XSINK (45 fingers each) share gate and source, so they are one
    # row of 90 fingers whose drains alternate between them, left end on XSINK
    bias::place sg13_hv_nmos [concat {w 10 l 0.45 nf 90} $mos] $xrep $yn

    # PMOS row
    set xoff 2.49
    set xrref 6.68
    set xmirror 18.13
    bias::place sg13_lv_pmos [concat {w 10 l 0.13 nf 4} $mos] $xoff $yp
    # XREFD and XLEG as one row of 12 fingers of L 1: dummy, 4 XLEG, 2 XREFD,
    # 4 XLEG, dummy; the gates are strapped here, not by the generator
    bias::place sg13_lv_pmos {w 10 l 1 nf 12 m 1 guard 1 conn_gates 0 viasrc 90 viadrn 90} \
        $xmirror $yp

    # resistors
    bias::place rppd {w 2 l 8 nx 1 m 1 bar 0 guard 0} $xrref $yp
    # XRTOP's lower head lands on the VB track, its upper one on rep
    set xrtop 103.74
    set yrtop 8.26
    set lrtop 1.6
    bias::place rppd [list w 4 l $lrtop nx 3 m 1 bar 0 guard 0] $xrtop $yrtop
    # XRBOT lies on its side above the replica: five segments and two dummies
    set xrbot 49.5
    set yrbot 20.44
    bias::place rppd {w 1 l 39.78 nx 7 m 1 bar 0 guard 0} $xrbot $yrbot 90

    # rails
    # The Metal1 rails meet the guard rings through narrow stubs only: a ring
    # merged into a wide rail falls under M1.e against the gate straps.
    bias::rect m1 0 0 $width 1.5
    bias::rect m2 0 0 $width 1.9
    bias::rect m3 0 0 $width 4.2
    bias::via via1 0.5 0.4 [expr {$width - 0.5}] 1.1
    bias::via via2 0.5 0.5 [expr {$width - 0.5}] 1.4
    set top_left 0.5
    set top_right [expr {$width - 0.5}]
    bias::rect m1 $top_left 26.9 $top_right $height
    bias::rect m2 $top_left 26.5 $top_right $height
    bias::rect m3 $top_left 26.5 $top_right $height
    bias::via via1 1.0 27.3 [expr {$width - 1.0}] 27.9
    bias::via via2 1.0 27.1 [expr {$width - 1.0}] 27.9
    foreach {x ring} [list $xtref [expr {2 * $pitch_lv + 0.51}] $xtail [expr {10 * $pitch_lv + 0.51}] \
            $xrep [expr {45 * $pitch_hv + 0.51}]] {
        foreach side {-1 1} {
            set xs [expr {$x + $side * $ring}]
            bias::rect m1 [expr {$xs - 0.13}] 1.4 [expr {$xs + 0.13}] 2.0
        }
    }
    foreach {x ring} [list $xoff [expr {2 * $pitch_lv + 0.51}] $xmirror [expr {6 * $pitch_mirror + 0.51}]] {
        foreach side {-1 1} {
            set xs [expr {$x + $side * $ring}]
            bias::rect m1 [expr {$xs - 0.13}] 26.4 [expr {$xs + 0.13}] 27.0
        }
    }

    # NMOS tracks: tail 4.7-5.9, VB 6.4-8.4 across the cell, tail_ref and rep 8.9 up
    set nrep 90
    set rep_left [expr {[bias::column $xrep $nrep $pitch_hv 0] - 0.2}]
    set rep_right [expr {[bias::column $xrep $nrep $pitch_hv $nrep] + 0.2}]
    bias::rect m3 [expr {[bias::column $xtail 20 $pitch_lv 0] - 0.2}] 4.7 $rep_right 5.9
    bias::rect m3 0 6.4 $width 8.4
    bias::rect m3 [expr {[bias::column $xtref 4 $pitch_lv 0] - 0.2}] 8.9 7.3 10.1
    bias::rect m3 $rep_left 8.9 [expr {$xrtop + 2.2}] 11.0
    bias::rect m3 $rep_left 11.0 $rep_right 13.02
    bias::rect m3 [expr {[bias::column $xtref 4 $pitch_lv 0] - 0.1}] 12.62 \
        [expr {[bias::column $xtail 20 $pitch_lv 20] + 0.1}] 13.02

    # XTREF: drains tail_ref, sources VSS
    for {set k 0} {$k <= 4} {incr k} {
        set x [bias::column $xtref 4 $pitch_lv $k]
        if {$k % 2 == 0} {bias::tap $x 8.9 10.1} else {bias::tap $x 3.1 4.2}
    }
    # XTAIL: drains tail, sources VSS
    for {set k 0} {$k <= 20} {incr k} {
        set x [bias::column $xtail 20 $pitch_lv $k]
        if {$k % 2 == 0} {bias::tap $x 4.7 5.9} else {bias::tap $x 3.1 4.2}
    }
    # XREP and XSINK
    for {set k 0} {$k <= $nrep} {incr k} {
        set x [bias::column $xrep $nrep $pitch_hv $k]
        if {$k % 2 == 1} {
            bias::tap $x 4.7 5.9
        } elseif {($k / 2) % 2 == 0} {
            bias::tap $x 6.4 8.4
        } else {
            bias::tap $x 8.9 12.0
        }
    }
    # gates: ON on XTREF and XTAIL, rep on the replica
    foreach {x nf pitch} [list $xtref 4 $pitch_lv $xtail 20 $pitch_lv] {
        bias::via via2 [bias::column $x $nf $pitch 0] [expr {$yn + 5.12}] \
            [bias::column $x $nf $pitch $nf] [expr {$yn + 5.32}]
    }
    bias::via via2 [bias::column $xrep $nrep $pitch_hv 0] [expr {$yn + 5.12}] \
        [bias::column $xrep $nrep $pitch_hv $nrep] [expr {$yn + 5.32}]

    # PMOS tracks: mirror 16.3-18.3, rep 18.8-20.9, VDDR 21.4 to the rail
    set nm 12
    set mirror_left [expr {[bias::column $xmirror $nm $pitch_mirror 0] - 0.2}]
    set mirror_right [expr {[bias::column $xmirror $nm $pitch_mirror $nm] + 0.2}]
    set strap_left [expr {$xmirror + (1 - 5.5) * $pitch_mirror - 0.39}]
    set strap_right [expr {$xmirror + (10 - 5.5) * $pitch_mirror + 0.39}]
    bias::rect m3 [expr {[bias::column $xoff 4 $pitch_lv 0] - 0.2}] 16.3 $strap_right 18.3
    bias::rect m3 $strap_left 15.3 $strap_right 16.3
    bias::rect m3 [expr {[bias::column $xmirror $nm $pitch_mirror 2] - 0.2}] 18.8 25.0 20.9
    bias::rect m3 $top_left 21.4 4.3 $height
    bias::rect m3 $mirror_left 21.4 $mirror_right $height

    # XOFF: drains mirror, sources VDDR, gate ON from below
    for {set k 0} {$k <= 4} {incr k} {
        set x [bias::column $xoff 4 $pitch_lv $k]
        if {$k % 2 == 0} {bias::tap $x 16.3 18.3} else {bias::tap $x 21.4 25.3}
    }
    bias::rect m3 [expr {[bias::column $xoff 4 $pitch_lv 0] - 0.1}] [expr {$yp - 5.42}] \
        [expr {[bias::column $xoff 4 $pitch_lv 4] + 0.1}] [expr {$yp - 5.02}]
    bias::via via2 [bias::column $xoff 4 $pitch_lv 0] [expr {$yp - 5.32}] \
        [bias::column $xoff 4 $pitch_lv 4] [expr {$yp - 5.12}]

    # mirror row: drain 6 is XREFD, drains 2 4 8 10 are XLEG, the rest VDDR
    for {set k 0} {$k <= $nm} {incr k} {
        set x [bias::column $xmirror $nm $pitch_mirror $k]
        if {$k == 6} {
            bias::tap $x 16.3 18.3
        } elseif {$k in {2 4 8 10}} {
            bias::tap $x 18.8 20.9
        } else {
            bias::tap $x 21.4 25.3
        }
    }
    bias::rect m2 $strap_left [expr {$yp - 5.32}] $strap_right [expr {$yp - 5.12}]
    for {set finger 1} {$finger <= 10} {incr finger} {
        set x [expr {$xmirror + ($finger - 5.5) * $pitch_mirror}]
        bias::via via2 [expr {$x - 0.15}] [expr {$yp - 5.32}] [expr {$x + 0.15}] [expr {$yp - 5.12}]
    }
    foreach finger {0 11} {
        set x [expr {$xmirror + ($finger - 5.5) * $pitch_mirror}]
        bias::via via2 [expr {$x - 0.15}] [expr {$yp + 5.12}] [expr {$x + 0.15}] [expr {$yp + 5.32}]
    }

    # XRREF: bottom head on mirror, top head down to tail_ref in Metal4
    set head_bottom [expr {$yp - 4.0 - 0.24}]
    set head_top [expr {$yp + 4.0 + 0.24}]
    bias::via via2 [expr {$xrref - 0.5}] [expr {$head_bottom - 0.1}] [expr {$xrref + 0.5}] [expr {$head_bottom + 0.1}]
    bias::stack $xrref $head_top
    bias::rect m4 [expr {$xrref - 0.3}] 9.0 [expr {$xrref + 0.3}] [expr {$head_top + 0.3}]
    bias::via via3 [expr {$xrref - 0.1}] 9.3 [expr {$xrref + 0.1}] 9.7

    # ON: Metal4 from the NMOS gates past XOFF's gate to the top edge
    set on_left [expr {$xoff - 1.0}]
    set on_right [expr {$xoff + 1.0}]
    bias::rect m4 $on_left 12.62 $on_right $height
    bias::via via3 [expr {$xoff - 0.8}] 12.72 [expr {$xoff + 0.8}] 12.92
    bias::via via3 [expr {$xoff - 0.8}] [expr {$yp - 5.32}] [expr {$xoff + 0.8}] [expr {$yp - 5.12}]

    # rep: Metal4 from the PMOS rep track down to the replica's
    bias::rect m4 24.2 9.0 24.8 20.8
    bias::via via3 24.4 19.2 24.6 20.5
    bias::via via3 24.4 11.4 24.6 12.6

    # XRTOP: middle segment from VB to rep, dummies to VSS
    set top_head [expr {$yrtop + $lrtop / 2 + 0.24}]
    set bottom_head [expr {$yrtop - $lrtop / 2 - 0.24}]
    bias::via via2 [expr {$xrtop - 1.5}] [expr {$top_head - 0.1}] [expr {$xrtop + 1.5}] [expr {$top_head + 0.1}]
    bias::via via2 [expr {$xrtop - 1.5}] [expr {$bottom_head - 0.1}] [expr {$xrtop + 1.5}] [expr {$bottom_head + 0.1}]
    foreach x [list [expr {$xrtop - 4.48}] [expr {$xrtop + 4.48}]] {
        bias::rect m2 [expr {$x - 0.5}] 3.3 [expr {$x + 0.5}] [expr {$top_head + 0.185}]
        bias::via via2 [expr {$x - 0.3}] 3.4 [expr {$x + 0.3}] 4.0
    }

    # XRBOT: rows 1 to 5 in series by Metal1 at alternate ends, row 1 left
    # end on VB, row 5 right end on tail; rows 0 and 6 are dummies on VSS
    set left_head [expr {$xrbot - 39.78 / 2 - 0.24}]
    set right_head [expr {$xrbot + 39.78 / 2 + 0.24}]
    foreach {row end} {1 right 2 left 3 right 4 left} {
        set x [expr {$end eq "left" ? $left_head : $right_head}]
        set y [expr {$yrbot + ($row - 3) * 1.48}]
        bias::rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 1.48}]
    }
    set y1 [expr {$yrbot - 2 * 1.48}]
    bias::stack $left_head $y1
    bias::rect m4 [expr {$left_head - 0.3}] 6.6 [expr {$left_head + 0.3}] [expr {$y1 + 0.3}]
    bias::via via3 [expr {$left_head - 0.1}] 7.0 [expr {$left_head + 0.1}] 7.8
    set y5 [expr {$yrbot + 2 * 1.48}]
    bias::stack $right_head $y5
    bias::rect m4 [expr {$right_head - 0.3}] 4.8 [expr {$right_head + 0.3}] [expr {$y5 + 0.3}]
    bias::via via3 [expr {$right_head - 0.1}] 5.0 [expr {$right_head + 0.1}] 5.6
    foreach row {0 6} {
        set y [expr {$yrbot + ($row - 3) * 1.48}]
        bias::rect m2 [expr {$left_head - 0.185}] [expr {$y - 0.2}] [expr {$right_head + 0.185}] [expr {$y + 0.2}]
        bias::stack $xrbot $y
    }
    bias::rect m4 [expr {$xrbot - 0.3}] 0.5 [expr {$xrbot + 0.3}] [expr {$yrbot + 3 * 1.48 + 0.3}]
    bias::via via3 [expr {$xrbot - 0.1}] 1.0 [expr {$xrbot + 0.1}] 3.8

    # ports
    bias::pin VSS m3 0 0 $width 4.2
    bias::pin VB m3 0 6.4 $width 8.4
    bias::pin VDDR m3 $top_left 26.5 $top_right $height
    bias::pin ON m4 $on_left 26.5 $on_right $height

    select top cell
    save pa_bias_ref
}

bias::draw_ref

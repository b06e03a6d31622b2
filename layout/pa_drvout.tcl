# pa_drvout: last driver inverter beside the coupling MIM array
units microns
load pa_drvout
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {inst x y} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# floorplan
set xd 26.0
set yn 69.5
set yp 81.64
set xcap 48.0
set capw 150.4
set caph 151.0
set fingers 76
set pitch 0.51
set x0 [expr {$xd - ($fingers / 2) * $pitch}]
set xend [expr {$xd + ($fingers / 2) * $pitch}]

# devices
set pmos [magic::gencell_create sg13_lv_pmos sg13g2 \
    {w 11.84 l 0.13 nf 76 m 1 guard 1 conn_gates 1 doports 0}]
place $pmos $xd $yp
set nmos [magic::gencell_create sg13_lv_nmos sg13g2 \
    {w 5 l 0.13 nf 76 m 1 guard 1 conn_gates 1 doports 0}]
place $nmos $xd $yn
set cc [magic::gencell_create cap_cmim sg13g2 {w 28.4 l 28.4 nx 5 ny 5 doports 0}]
place $cc [expr {$xcap + $capw / 2}] [expr {$caph / 2}]

# source and drain bands over the finger stripes
# The drains take the halves that face each other, so one DRV plate covers both.
set bands [list \
    $yp 0.3 5.74 1 \
    $yp -5.74 -0.3 0 \
    $yn 0.3 2.32 0 \
    $yn -2.32 -0.3 1]
foreach {yc lo hi odd} $bands {
    set y1 [expr {$yc + $lo}]
    set y2 [expr {$yc + $hi}]
    rect m3 [expr {$x0 - 0.12}] $y1 [expr {$xend + 0.12}] $y2
    rect m4 [expr {$x0 - 0.12}] $y1 [expr {$xend + 0.12}] $y2
    for {set k $odd} {$k <= $fingers} {incr k 2} {
        set xs [expr {$x0 + $k * $pitch}]
        rect via2 [expr {$xs - 0.1}] [expr {$y1 + 0.06}] [expr {$xs + 0.1}] [expr {$y2 - 0.06}]
    }
    rect via3 [expr {$x0 - 0.06}] [expr {$y1 + 0.06}] [expr {$xend + 0.06}] [expr {$y2 - 0.06}]
}

# guard rings tied to VDRV and VSS on their left sides
foreach {yc lo hi} [list $yp 0.3 5.74 $yn -2.32 -0.3] {
    set y1 [expr {$yc + $lo}]
    set y2 [expr {$yc + $hi}]
    rect m1 [expr {$xd - 21.2}] $y1 [expr {$xd - 19.81}] $y2
    rect m2 [expr {$xd - 21.2}] $y1 [expr {$xd - 19.85}] $y2
    rect via1 [expr {$xd - 21.1}] [expr {$y1 + 0.06}] [expr {$xd - 19.93}] [expr {$y2 - 0.06}]
    rect via2 [expr {$xd - 21.1}] [expr {$y1 + 0.06}] [expr {$xd - 19.93}] [expr {$y2 - 0.06}]
}

# VDRV and VSS out to the left edge
set vdrv [list 0 [expr {$yp + 0.3}] [expr {$x0 - 0.12}] [expr {$yp + 5.74}]]
set vss [list 0 [expr {$yn - 5.5}] [expr {$xd - 21.3}] [expr {$yn - 0.3}]]
foreach layer {m3 m4} {
    rect $layer {*}$vdrv
    rect $layer {*}$vss
    rect $layer 0 [expr {$yn - 2.32}] [expr {$x0 - 0.12}] [expr {$yn - 0.3}]
}

# DRV plate from the drain bands into the bottom plates
set drv [list [expr {$x0 - 0.12}] [expr {$yn + 0.3}] $xcap [expr {$yp - 0.3}]]
rect m4 [expr {$x0 - 0.12}] [expr {$yn + 0.3}] [expr {$xend + 0.12}] [expr {$yp - 0.3}]
rect m5 {*}$drv
rect via4 [expr {$x0 - 0.06}] [expr {$yn + 0.36}] [expr {$xend + 0.06}] [expr {$yp - 0.36}]

# gate rows strapped to the IN bar on the left edge
rect m2 0 [expr {$yn - 4.9}] $xend [expr {$yn - 2.64}]
rect m2 0 [expr {$yn + 2.64}] $xend [expr {$yp - 6.04}]
rect m2 0 [expr {$yp + 6.04}] $xend [expr {$yp + 8.3}]
set in [list 0 [expr {$yn - 4.9}] 3.0 [expr {$yp + 8.3}]]
rect m2 {*}$in

# Cc plates merged over the array
rect m5 $xcap 0.3 [expr {$xcap + $capw}] [expr {$caph - 0.3}]
rect m6 $xcap 0 [expr {$xcap + $capw}] $caph
set g [list [expr {$xcap + $capw - 10}] 0 [expr {$xcap + $capw}] $caph]

# ports
pin IN metal2 {*}$in
pin DRV metal5 {*}$drv
pin G metal6 {*}$g
pin VDRV metal3 {*}$vdrv
pin VSS metal3 {*}$vss
select clear

# pa_core: driver and Cc at the left, switch row beside them, bias over the switch
namespace eval core {}

proc core::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc core::pin {name layer x1 y1 x2 y2} {
    core::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc core::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    select clear
}

load pa_core
box values 0 0 0 0

# floorplan
set gap 6.0
set switch_x [expr {198.4 + $gap}]
set bias_y [expr {25.3 + $gap}]
core::place pa_drvout 0 0
core::place pa_switch $switch_x 0
core::place pa_bias $switch_x $bias_y

# G: Cc's top plate over to the gate bus on TopMetal1, the bus up to Rg on Metal4
core::rect m6 188.4 19.5 [expr {$switch_x + 8.0}] 25.3
core::rect via5 [expr {$switch_x + 1.0}] 19.9 [expr {$switch_x + 7.6}] 24.9
set rg_x [expr {$switch_x + 11.5}]
core::rect m4 $rg_x 17.3 [expr {$rg_x + 3.0}] [expr {$bias_y + 12.56}]

# VB: clamp source out into the gap, up beside the bias, into its VB pin
set vb_x [expr {198.4 + 2.0}]
core::rect m3 $vb_x 6.4 [expr {$switch_x + 2.5}] 10.7
core::rect via3 [expr {$vb_x + 0.3}] 6.7 [expr {$vb_x + 2.7}] 10.4
core::rect m4 $vb_x 6.4 [expr {$vb_x + 3.0}] [expr {$bias_y + 16.0}]
core::rect m4 $vb_x [expr {$bias_y + 10.0}] [expr {$switch_x + 3.5}] [expr {$bias_y + 16.0}]

# VSS: bus below the core on Metal4, up the left to the driver, up the right to the bias
set bus_y1 -8.0
set bus_y2 -2.0
set bias_vss_x [expr {$switch_x + 493.5}]
core::rect m4 -10.0 $bus_y1 [expr {$bias_vss_x + 4.0}] $bus_y2
core::rect m4 $switch_x $bus_y2 [expr {$switch_x + 348.3}] 2.0
core::rect m4 -10.0 $bus_y1 -4.0 69.2
core::rect m4 -10.0 64.0 4.7 69.2
core::rect m4 $bias_vss_x $bus_y1 [expr {$bias_vss_x + 4.0}] [expr {$bias_y + 4.2}]
core::rect via3 [expr {$bias_vss_x + 0.3}] [expr {$bias_y + 0.3}] [expr {$bias_vss_x + 3.7}] [expr {$bias_y + 3.9}]

# ports
core::pin VSS m4 -10.0 $bus_y1 -4.0 $bus_y2
core::pin DRVIN m2 0 64.6 3.0 89.94
core::pin VDRV m3 0 81.94 6.5 87.38
core::pin G m6 188.4 19.5 [expr {$switch_x + 8.0}] 25.3
core::pin VB m4 $vb_x 6.4 [expr {$vb_x + 3.0}] [expr {$bias_y + 16.0}]
core::pin D m7 [expr {$switch_x + 345.845}] 6.4 [expr {$switch_x + 348.345}] 15.6
core::pin VDDD m4 [expr {$switch_x + 516.0}] [expr {$bias_y + 44.0}] [expr {$switch_x + 519.0}] [expr {$bias_y + 83.1}]
core::pin BIAS_EN m4 [expr {$switch_x + 539.0}] [expr {$bias_y + 65.0}] [expr {$switch_x + 541.0}] [expr {$bias_y + 83.1}]

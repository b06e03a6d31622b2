# pa_core: switch at the bottom left, driver and Cc beside it, bias above both
namespace eval core {}

proc core::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc core::pin {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    core::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    port class $class
    port use $use
    select clear
}

proc core::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    select clear
}

load pa_core
box values 0 0 0 0

# Floorplan
# The driver is mirrored so that Cc, whose top plate is G, faces the
# switch's gate spine and its input and rail face the right edge.
set driver_x 116.0
set driver_width 198.4
set right [expr {5 * $bias::ref_width + 6.0}]
core::place pa_switch 0 0
core::place pa_bias 0 0
box values 0 0 0 0
set use [getcell pa_drvout child 0 0 parent 0 0]
select cell $use
sideways
select cell $use
move to ${driver_x}um 0um
select clear
set driver_right [expr {$driver_x + $driver_width}]

# G: gate spine's TopMetal1 into Cc's top plate
# The bridge is three teeth, one at each gate bus, because spine and bridge
# together are wider than 30 um and Magic draws no slits (Slt.c).
foreach {y1 y2} {20.3 46.3 52.2 78.2 84.1 110.1} {
    core::rect m6 95.0 $y1 [expr {$driver_x + 1.0}] $y2
}

# VSS: the bottom bus from the switch under Cc to the right edge, the
# driver's NMOS down to it
foreach layer {m2 m3 m4} {
    core::rect $layer 95.0 0 $right 4.7
}
foreach via {via2 via3} {
    core::rect $via 95.3 0.3 [expr {$right - 0.3}] 4.4
}
core::rect m4 [expr {$driver_right - 4.4}] 0 [expr {$driver_right - 0.4}] 66.0

# DRVIN and VDRV out to the right edge
core::rect m2 [expr {$driver_right - 1.0}] 75.0 $right 77.0
core::rect m3 [expr {$driver_right - 1.0}] 81.94 $right 87.38

# Bias ground: the switch's outer VSS fingers up on TopMetal2 to XMAIN's
# VSS rail, where pa_bias has its Metal5 ground plate. The left pad stays
# 1.7 um above the D plate over the clamp.
core::rect m7 76.6 93.0 95.0 133.7
core::rect m6 77.0 121.0 94.6 133.5
core::rect via6 77.5 121.5 94.1 133.1
core::rect via5 77.4 130.1 94.2 133.1
core::rect m7 30.0 93.0 48.3 133.7
core::rect m6 34.0 127.2 48.0 133.5
core::rect via6 34.4 127.7 47.6 133.1
core::rect via5 34.4 130.1 47.6 133.1

# VB: the clamp's source up into XMAIN's VB track
core::rect m4 30.0 125.0 33.0 137.9
core::rect via3 30.3 136.2 32.7 137.6

# ports
# G and VB are probe pins: nothing outside the core connects them
core::pin D m7 0 0 2.0 125.5 inout analog
core::pin VSS m7 30.0 0 95.0 2.0 inout ground
core::pin G m6 $driver_x 0 [expr {$driver_x + 10.0}] 2.0 output analog
core::pin VB m3 0 135.9 1.0 137.9 output analog
core::pin DRVIN m2 [expr {$right - 2.0}] 75.0 $right 77.0 input signal
core::pin VDRV m3 [expr {$right - 2.0}] 81.94 $right 87.38 inout power
set core_top [expr {215.0 + 83.1}]
core::pin VDDD m4 4.0 [expr {$core_top - 3.0}] 7.0 $core_top inout power
core::pin BIAS_EN m4 9.0 [expr {$core_top - 3.0}] 11.0 $core_top input signal

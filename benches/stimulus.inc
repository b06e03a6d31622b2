* Supplies and MCU-side sources, each through 50 ohm with real edges
.param per={1/900e6} tclk={1/48e6}
* EN is launched en_delay after clock edge 2, 1 to 5 ns by the port table
.param t_rst=30n en_delay=1n t_en={1n+2*tclk+en_delay}

VPA vddpa 0 {vdd}
VDD vddd 0 {vddd}

* carrier 80 ps 10-90 % (rf_edge is the whole ramp), clock 200 ps
.param rf_edge=100p
VRF rfsrc 0 pulse(0 {vddd} 0 {rf_edge} {rf_edge} {per/2-rf_edge} {per})
RRF rfsrc rfin 50
VCLK clksrc 0 pulse(0 {vddd} 1n 250p 250p {tclk/2-250p} {tclk})
RCLK clksrc clk 50

XPA rfin en clk rst_n rfout vddpa vddd 0 goolark
RL rfout 0 50

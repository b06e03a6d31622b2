Goolark wake window: the bias's boost window and VB after BIAS_EN, core alone
.include ../cells/pa_core.sp
.param vdd=0.9 vddd=1.2
.options method=gear reltol=1e-3

* drain at VDDPA, driver input high so that DRV holds Cc's plate low
VPA d 0 {vdd}
VDD vddd 0 {vddd}
VDR vdrv 0 {vddd}
VIN drvin 0 {vddd}
VBE bias_en 0 pwl(0 0 2n 0 2.25n {vddd})
XCORE vddd vdrv bias_en drvin d g vb 0 pa_core

.control
set num_threads=1
save v(vb) v(bias_en) v(xcore.xbias.wake)
tran 20p 80n 0 20p

* window from BIAS_EN's rise, VB against its final value
let half = vecmax(v(bias_en))/2
meas tran t_bias_en when v(bias_en)=$&half rise=1
meas tran t_wake_on when v(xcore.xbias.wake)=$&half rise=1
meas tran t_wake_off when v(xcore.xbias.wake)=$&half fall=1
meas tran vb_final find v(vb) at=79n
let t_edge = t_bias_en + 15.8e-9
meas tran vb_edge find v(vb) at=$&t_edge
let window_start_ns = 1e9*(t_wake_on - t_bias_en)
let window_end_ns = 1e9*(t_wake_off - t_bias_en)
let vb_edge_mv = 1e3*(vb_edge - vb_final)
print window_start_ns window_end_ns vb_edge_mv
.endc
.end

* Drain peaks of the burst, from EN rising to EN falling, and of the stop after
* it, and the drain's peak while the switch's gate is above its threshold
.control
let vswr_en_level = vecmax(v(en))/2
meas tran t_vswr_on when v(en)=$&vswr_en_level rise=1
meas tran t_vswr_off when v(en)=$&vswr_en_level fall=1 td=$&t_vswr_on
let vswr_stop = time[length(time)-1]
let vswr_vdg = v(xpa.d) - v(xpa.g)
meas tran vd_burst_v max v(xpa.d) from=$&t_vswr_on to=$&t_vswr_off
meas tran vdg_burst_v max vswr_vdg from=$&t_vswr_on to=$&t_vswr_off
meas tran vd_stop_v max v(xpa.d) from=$&t_vswr_off to=$&vswr_stop
print vd_burst_v vdg_burst_v vd_stop_v

* threshold as in the wake bench: the gate of the threshold copy where it
* carries 1 uA per um of the switch's width
let vswr_copy = -i(vvtd)
meas tran t_vswr_vth when vswr_copy=3e-3 rise=1
meas tran vth_switch_v find v(vtg) at=$&t_vswr_vth
let vswr_conducts = (v(xpa.g) - v(xpa.vssc)) gt vth_switch_v
let vswr_vd_on = v(xpa.d)*vswr_conducts
meas tran vd_conduct_v max vswr_vd_on
print vth_switch_v vd_conduct_v
.endc

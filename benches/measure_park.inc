* Park margin: the switch threshold against VB at the first drive edge. The
* threshold is the gate voltage of the threshold copy (the switch's 3000 um,
* drain at VDDPA, gate ramped) where it carries 1 uA per um of width.
.control
* DRV_EN's first rise after EN, since the registers can pulse it at power-up
let park_en_level = vecmax(v(en))/2
meas tran t_park_en when v(en)=$&park_en_level rise=1
let drv_level = vecmax(v(xpa.drv_en))/2
meas tran t_drive when v(xpa.drv_en)=$&drv_level rise=1 td=$&t_park_en
meas tran vb_drive_v find v(xpa.vb) at=$&t_drive
let i_threshold = -i(vvtd)
meas tran t_threshold when i_threshold=3e-3 rise=1
meas tran vth_switch_v find v(vtg) at=$&t_threshold
let park_margin_mv = 1000*(vth_switch_v - vb_drive_v)
print vb_drive_v vth_switch_v park_margin_mv
.endc

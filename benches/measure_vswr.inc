* Drain peak of the burst, from EN rising to EN falling, and of the stop after it
.control
let vswr_en_level = vecmax(v(en))/2
meas tran t_vswr_on when v(en)=$&vswr_en_level rise=1
meas tran t_vswr_off when v(en)=$&vswr_en_level fall=1 td=$&t_vswr_on
let vswr_stop = time[length(time)-1]
meas tran vd_burst_v max v(xpa.d) from=$&t_vswr_on to=$&t_vswr_off
meas tran vd_stop_v max v(xpa.d) from=$&t_vswr_off to=$&vswr_stop
print vd_burst_v vd_stop_v
.endc

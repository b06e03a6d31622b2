* Power-down current over the last 83.33 ns of the run (75 carrier, 4 clock periods)
.control
let off_stop = time[length(time)-1]
let off_from = off_stop - 83.3333e-9
let i_pa_t = -i(vpa)
let i_dd_t = -i(vdd)
meas tran i_pa avg i_pa_t from=$&off_from to=$&off_stop
meas tran i_dd avg i_dd_t from=$&off_from to=$&off_stop
let idd_off_vddpa_ua = 1e6*i_pa
let idd_off_vddd_ua = 1e6*i_dd
let idd_off_ua = idd_off_vddpa_ua + idd_off_vddd_ua
print idd_off_ua idd_off_vddpa_ua idd_off_vddd_ua
.endc

* Average, RMS and peak of the core's D and VSS pin currents over the last 20 carrier periods
.control
let density_period = 1/900e6
let density_stop = time[length(time)-1]
let density_from = density_stop - 20*density_period

* into the core at D, out of it at VSS
meas tran id_avg avg i(vid) from=$&density_from to=$&density_stop
meas tran id_rms rms i(vid) from=$&density_from to=$&density_stop
meas tran id_max max i(vid) from=$&density_from to=$&density_stop
* switch current from the deck's probe (in volts, one per ampere)
meas tran isw_avg avg v(switch_probe) from=$&density_from to=$&density_stop
meas tran isw_rms rms v(switch_probe) from=$&density_from to=$&density_stop
meas tran isw_max max v(switch_probe) from=$&density_from to=$&density_stop
meas tran is_avg avg i(vis) from=$&density_from to=$&density_stop
meas tran is_rms rms i(vis) from=$&density_from to=$&density_stop
meas tran is_max max i(vis) from=$&density_from to=$&density_stop

let id_avg_ma = 1e3*id_avg
let id_rms_ma = 1e3*id_rms
let id_peak_ma = 1e3*id_max
let is_avg_ma = 1e3*is_avg
let is_rms_ma = 1e3*is_rms
let is_peak_ma = 1e3*is_max
let isw_avg_ma = 1e3*isw_avg
let isw_rms_ma = 1e3*isw_rms
let isw_peak_ma = 1e3*isw_max
print id_avg_ma id_rms_ma id_peak_ma is_avg_ma is_rms_ma is_peak_ma isw_avg_ma isw_rms_ma isw_peak_ma
.endc

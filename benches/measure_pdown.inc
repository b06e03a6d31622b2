* Power-down current over the last 83.33 ns of the run (75 carrier, 4 clock periods)
.control
let off_stop = time[length(time)-1]
let off_from = off_stop - 83.3333e-9
let i_pa_t = -i(vpa)
let i_dd_t = -i(vdd)
meas tran i_pa avg i_pa_t from=$&off_from to=$&off_stop
meas tran i_dd avg i_dd_t from=$&off_from to=$&off_stop

* After a burst the predriver's rail discharges for some 70 ns after it goes
* off and VDDD draws tens of uA meanwhile. A window that starts in that tail
* is not power-down.
let off_half = off_stop - 41.6667e-9
meas tran i_dd_early avg i_dd_t from=$&off_from to=$&off_half
meas tran i_dd_late avg i_dd_t from=$&off_half to=$&off_stop
let idd_off_drift_ua = 1e6*(i_dd_early - i_dd_late)
if idd_off_drift_ua > 0.05
  echo "Error: pdown: VDDD's current falls by $&idd_off_drift_ua uA across the measured window, so power-down has not settled"
end
let idd_off_vddpa_ua = 1e6*i_pa
let idd_off_vddd_ua = 1e6*i_dd
let idd_off_ua = idd_off_vddpa_ua + idd_off_vddd_ua
print idd_off_ua idd_off_vddpa_ua idd_off_vddd_ua idd_off_drift_ua
.endc

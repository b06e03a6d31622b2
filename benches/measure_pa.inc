* Steady-burst figures over the last 20 carrier periods of the run
.control
let tone_period = 1/900e6
let tone_stop = time[length(time)-1]
let tone_from = tone_stop - 20*tone_period

* powers
let p_out_t = v(rfout)*v(rfout)/50
let p_pa_t = -v(vddpa)*i(vpa)
let p_dd_t = -v(vddd)*i(vdd)
let p_in_t = -v(rfin)*i(vrf)
meas tran p_out avg p_out_t from=$&tone_from to=$&tone_stop
meas tran p_pa avg p_pa_t from=$&tone_from to=$&tone_stop
meas tran p_dd avg p_dd_t from=$&tone_from to=$&tone_stop
meas tran p_in avg p_in_t from=$&tone_from to=$&tone_stop

* The bias and the driver rail settle for some 70 ns after EN. A window that
* starts before they have would read VDDD's power several mW high.
let tone_half = tone_from + 10*tone_period
meas tran p_dd_early avg p_dd_t from=$&tone_from to=$&tone_half
meas tran p_dd_late avg p_dd_t from=$&tone_half to=$&tone_stop
let pdd_drift_pct = 100*(p_dd_late - p_dd_early)/p_dd
if abs(pdd_drift_pct) > 2
  echo "Error: pa: VDDD's power moves by $&pdd_drift_pct % across the measured window, so it is not settled"
end

* first three harmonics at the port
let phase_t = 2*pi*time/tone_period
let c1_t = v(rfout)*cos(phase_t)
let s1_t = v(rfout)*sin(phase_t)
let c2_t = v(rfout)*cos(2*phase_t)
let s2_t = v(rfout)*sin(2*phase_t)
let c3_t = v(rfout)*cos(3*phase_t)
let s3_t = v(rfout)*sin(3*phase_t)
meas tran c1 avg c1_t from=$&tone_from to=$&tone_stop
meas tran s1 avg s1_t from=$&tone_from to=$&tone_stop
meas tran c2 avg c2_t from=$&tone_from to=$&tone_stop
meas tran s2 avg s2_t from=$&tone_from to=$&tone_stop
meas tran c3 avg c3_t from=$&tone_from to=$&tone_stop
meas tran s3 avg s3_t from=$&tone_from to=$&tone_stop

* drain stress
let vdg_t = v(xpa.d) - v(xpa.g)
meas tran vd_peak_v max v(xpa.d) from=$&tone_from to=$&tone_stop
meas tran vdg_peak_v max vdg_t from=$&tone_from to=$&tone_stop
* gate to ground, since the core bench saves no vssc: while the switch
* conducts, its source sits a few mV above ground, so this reads high
meas tran vgs_peak_v max v(xpa.g) from=$&tone_from to=$&tone_stop
meas tran g_high max v(xpa.g) from=$&tone_from to=$&tone_stop
meas tran g_low min v(xpa.g) from=$&tone_from to=$&tone_stop

* drain where the gate rises through mid-swing (zero-voltage turn-on) and
* where it falls (end of the on-phase), worst of each over the window
let g_mid = (g_high + g_low)/2
let vd_turnon_v = -1
let vd_on_max_v = -1
let k = 0
while k < 19
  let t_start = tone_from + k*tone_period
  unlet t_rise
  unlet vd_turn
  unlet t_fall
  unlet vd_on
  meas tran t_rise when v(xpa.g)=$&g_mid rise=1 td=$&t_start
  meas tran vd_turn find v(xpa.d) at=$&t_rise
  meas tran t_fall when v(xpa.g)=$&g_mid fall=1 td=$&t_start
  meas tran vd_on find v(xpa.d) at=$&t_fall
  if vd_turn > vd_turnon_v
    let vd_turnon_v = vd_turn
  end
  if vd_on > vd_on_max_v
    let vd_on_max_v = vd_on
  end
  let k = k + 1
end

* figures
let pout_dbm = 10*log10(p_out/1e-3)
let de_pct = 100*p_out/p_pa
let pae_pct = 100*(p_out - p_in)/(p_pa + p_dd)
let pdc_mw = 1e3*(p_pa + p_dd)
let hd2_dbc = 10*log10((c2*c2 + s2*s2)/(c1*c1 + s1*s1))
let hd3_dbc = 10*log10((c3*c3 + s3*s3)/(c1*c1 + s1*s1))
let ppa_mw = 1e3*p_pa
let pdd_mw = 1e3*p_dd
print pout_dbm de_pct pae_pct pdc_mw ppa_mw pdd_mw pdd_drift_pct hd2_dbc hd3_dbc vd_peak_v vdg_peak_v vgs_peak_v vd_turnon_v vd_on_max_v g_high
.endc

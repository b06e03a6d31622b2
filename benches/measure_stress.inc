* Switch stress over the whole run, mode changes included; its source and
* bulk are on VSS, so the gate-to-source peak is also its gate-to-bulk peak
.control
let vdg_t = v(xpa.d) - v(xpa.g)
meas tran vd_peak_v max v(xpa.d)
meas tran vdg_peak_v max vdg_t
meas tran vgs_peak_v max v(xpa.g)
print vd_peak_v vdg_peak_v vgs_peak_v
.endc

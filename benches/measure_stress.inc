* Switch stress over the whole run, mode changes included. The switch's
* source and bulk are the core's VSS (vssc), which the drawn ground path
* lifts a few mV off ground, so the gate-to-source peak is taken against it
* and is also the gate-to-bulk peak.
.control
let vdg_t = v(xpa.d) - v(xpa.g)
let vgs_t = v(xpa.g) - v(xpa.vssc)
meas tran vd_peak_v max v(xpa.d)
meas tran vdg_peak_v max vdg_t
meas tran vgs_peak_v max vgs_t
print vd_peak_v vdg_peak_v vgs_peak_v
.endc

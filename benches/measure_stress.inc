* Drain stress over the whole run, mode changes included
.control
let vdg_t = v(xpa.d) - v(xpa.g)
meas tran vd_peak_v max v(xpa.d)
meas tran vdg_peak_v max vdg_t
print vd_peak_v vdg_peak_v
.endc

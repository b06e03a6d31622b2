* Output power of the burst over the 10 carrier periods before RST_N falls
.control
let burst_period = 1/900e6
let rst_level = vecmax(v(rst_n))/2
meas tran t_rst_rise when v(rst_n)=$&rst_level rise=1
meas tran t_rst_fall when v(rst_n)=$&rst_level fall=1 td=$&t_rst_rise
let burst_to = t_rst_fall - 1e-9
let burst_from = burst_to - 10*burst_period
let p_out_t = v(rfout)*v(rfout)/50
meas tran p_burst avg p_out_t from=$&burst_from to=$&burst_to
let pout_dbm = 10*log10(p_burst/1e-3)
print pout_dbm
.endc

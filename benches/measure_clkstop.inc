* Output power over the 10 carrier periods before EN falls, and the time from
* EN's fall to the predriver rail's last fall through half its peak
.control
let en_level = vecmax(v(en))/2
meas tran t_en_fall when v(en)=$&en_level fall=last
let burst_to = t_en_fall - 1e-9
let burst_from = burst_to - 10/900e6
let p_out_t = v(rfout)*v(rfout)/50
meas tran p_burst avg p_out_t from=$&burst_from to=$&burst_to
let pout_dbm = 10*log10(p_burst/1e-3)

let pre_level = vecmax(v(xpa.vpre))/2
meas tran t_pre_fall when v(xpa.vpre)=$&pre_level fall=last
let pre_off_ns = 1e9*(t_pre_fall - t_en_fall)
if pre_off_ns < 0
  echo "Error: clkstop: the predriver rail fell $&pre_off_ns ns after EN, so the stop was not seen"
end
print pout_dbm pre_off_ns
.endc

* Time from EN's fall to the predriver rail's last fall through half its peak
.control
let en_level = vecmax(v(en))/2
meas tran t_en_fall when v(en)=$&en_level fall=last
let pre_level = vecmax(v(xpa.vpre))/2
meas tran t_pre_fall when v(xpa.vpre)=$&pre_level fall=last
let pre_off_ns = 1e9*(t_pre_fall - t_en_fall)
if pre_off_ns < 0
  echo "Error: clkstop: the predriver rail fell $&pre_off_ns ns after EN, so the stop was not seen"
end
print pre_off_ns
.endc

* Wake-up from the output envelope, park bias and drain stress over the whole run
.control
let wake_period = 1/900e6
let en_level = vecmax(v(en))/2
meas tran t_en_rise when v(en)=$&en_level rise=1
meas tran t_en_fall when v(en)=$&en_level fall=1 td=$&t_en_rise

* output power of each carrier period after EN rises
let p_out_t = v(rfout)*v(rfout)/50
let periods = floor((t_en_fall - t_en_rise)/wake_period)
let period_power = vector(periods)
let k = 0
while k < periods
  let t_start = t_en_rise + k*wake_period
  let t_end = t_start + wake_period
  meas tran p_period avg p_out_t from=$&t_start to=$&t_end
  let period_power[k] = p_period
  let k = k + 1
end

* settled power: the last 10 periods before EN falls
let settled = mean(period_power[periods-10,periods-1])
let last_out = -1
let k = 0
while k < periods
  let ratio_db = 10*log10(period_power[k]/settled + 1e-30)
  if abs(ratio_db) > 1
    let last_out = k
  end
  let k = k + 1
end
let wake_ns = 1e9*(last_out + 2)*wake_period

* park bias just before the earliest first drive edge. The gate still lags VB
* through Rg and Cc here, so the switch is not parked yet, and the VDDPA
* current over these 10 ns mostly shows the feed network settling.
let t_park = t_en_rise + 15e-9
let t_park_from = t_park - 10e-9
let i_pa_t = -i(vpa)
meas tran vb_park_v find v(xpa.vb) at=$&t_park
meas tran i_park avg i_pa_t from=$&t_park_from to=$&t_park
let i_park_ua = 1e6*i_park

print i_park_ua vb_park_v

* A wake-up starts from an output far below the settled one. If the first
* period after EN is not below the band, the PA was already on or never
* started, and no wake-up time is printed, so the row fails.
let first_db = 10*log10(period_power[0]/settled + 1e-30)
if first_db < -1
  print wake_ns
else
  echo "no wake-up time: the first period after EN is already within 1 dB of the settled output"
end
.endc
.include measure_stress.inc

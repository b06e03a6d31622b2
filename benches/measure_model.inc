* Stepped-supply figures: the last five carrier periods of each supply level,
* and the output power of each carrier period after the drive is released
.control
let tone_period = 1/900e6
let p_out_t = v(rfout)*v(rfout)/50
let p_pa_t = -v(vddpa)*i(vpa)

* levels
let level = 0
while level < 4
  let window_to = t_level_0_s + level*t_step_s
  let window_from = window_to - 5*tone_period
  meas tran p_out avg p_out_t from=$&window_from to=$&window_to
  meas tran p_pa avg p_pa_t from=$&window_from to=$&window_to
  meas tran v_pa avg v(vddpa) from=$&window_from to=$&window_to
  let pout_dbm = 10*log10(p_out/1e-3)
  let de_pct = 100*p_out/p_pa
  echo "pout_dbm_$&level = $&pout_dbm"
  echo "de_pct_$&level = $&de_pct"
  echo "vddpa_v_$&level = $&v_pa"
  unlet p_out
  unlet p_pa
  unlet v_pa
  let level = level + 1
end

* wake-up envelope, from the clock edge that sets DRV_EN
meas tran clk_high max v(clk) from=0 to=5n
let clk_mid = clk_high/2
meas tran t_release when v(clk)=$&clk_mid rise=4
let period = 0
while period < 20
  let period_from = t_release + period*tone_period
  let period_to = period_from + tone_period
  meas tran p_period avg p_out_t from=$&period_from to=$&period_to
  let p_period_dbm = 10*log10(p_period/1e-3 + 1e-12)
  echo "wake_dbm_$&period = $&p_period_dbm"
  unlet p_period
  let period = period + 1
end
let t_release_ns = 1e9*t_release
print t_release_ns

* stop envelope, from BIAS_EN falling
if t_off_s < 1
  meas tran bias_high max v(xpa.bias_en) from=0 to=$&t_off_s
  let bias_mid = bias_high/2
  meas tran t_bias_off when v(xpa.bias_en)=$&bias_mid fall=1
  let t_bias_off_ns = 1e9*t_bias_off
  print t_bias_off_ns
  let period = 0
  while period < 36
    let period_from = t_bias_off + period*tone_period
    let period_to = period_from + tone_period
    meas tran p_period avg p_out_t from=$&period_from to=$&period_to
    let p_period_dbm = 10*log10(p_period/1e-3 + 1e-12)
    echo "stop_dbm_$&period = $&p_period_dbm"
    unlet p_period
    let period = period + 1
  end
end
.endc

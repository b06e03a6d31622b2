* Average supply current and power of each block over the closing window
.control
let power_stop = time[length(time)-1]
if burst = 1
  let power_from = power_stop - 20/900e6
else
  let power_from = power_stop - 83.3333e-9
end

* supplies
let i_vddpa_t = -i(vpa)
let i_vddd_t = -i(vdd)
meas tran i_vddpa avg i_vddpa_t from=$&power_from to=$&power_stop
meas tran i_vddd avg i_vddd_t from=$&power_from to=$&power_stop

* blocks on VDDD: sequencer, driver headers with their rails, core (the bias)
meas tran i_seq avg i(viseq) from=$&power_from to=$&power_stop
meas tran i_drv avg i(visup) from=$&power_from to=$&power_stop
meas tran i_bias avg i(vicore) from=$&power_from to=$&power_stop

* driver rails: predriver on VPRE, last stage on VDRV
meas tran i_predrv avg i(vipre) from=$&power_from to=$&power_stop
meas tran i_drvout avg i(viout) from=$&power_from to=$&power_stop

* bias headers: the main copy, the boost copies, and the rest (enable
* buffers, wake logic, boost driver) as the remainder
if inner = 1
  let i_main_t = @n.xcore.xbias.xrail.nsg13_hv_pmos[ids]
  let i_boost_t = @n.xcore.xbias.xrailb.nsg13_hv_pmos[ids]
  meas tran i_main avg i_main_t from=$&power_from to=$&power_stop
  meas tran i_boost avg i_boost_t from=$&power_from to=$&power_stop
end

let vddd_v = mean(v(vddd))
let vddpa_v = mean(v(vddpa))
if burst = 1
  let p_vddpa_mw = 1e3*vddpa_v*i_vddpa
  let p_vddd_mw = 1e3*vddd_v*i_vddd
  let p_seq_mw = 1e3*vddd_v*i_seq
  let p_drv_mw = 1e3*vddd_v*i_drv
  let p_predrv_mw = 1e3*vddd_v*i_predrv
  let p_drvout_mw = 1e3*vddd_v*i_drvout
  let p_bias_mw = 1e3*vddd_v*i_bias
  print p_vddpa_mw p_vddd_mw p_seq_mw p_drv_mw p_predrv_mw p_drvout_mw p_bias_mw
  if inner = 1
    let p_bias_main_mw = 1e3*vddd_v*i_main
    let p_bias_boost_mw = 1e3*vddd_v*i_boost
    let p_bias_logic_mw = p_bias_mw - p_bias_main_mw - p_bias_boost_mw
    print p_bias_main_mw p_bias_boost_mw p_bias_logic_mw
  end
else
  let off_vddpa_ua = 1e6*i_vddpa
  let off_vddd_ua = 1e6*i_vddd
  let off_ua = off_vddpa_ua + off_vddd_ua
  let off_seq_ua = 1e6*i_seq
  let off_drv_ua = 1e6*i_drv
  let off_bias_ua = 1e6*i_bias
  print off_ua off_vddpa_ua off_vddd_ua off_seq_ua off_drv_ua off_bias_ua
  if inner = 1
    let off_bias_main_ua = 1e6*i_main
    let off_bias_boost_ua = 1e6*i_boost
    print off_bias_main_ua off_bias_boost_ua
  end
end
.endc

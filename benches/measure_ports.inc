* Charge drawn by each input over one rising edge, as a capacitance to VDDD,
* and each supply's current in the wake window and in the burst
.control
let carrier = 1/900e6
let clock = 1/48e6
let level = vecmax(v(rst_n))
let half = level/2

* edges: RST_N and EN from their sources, CLK and RFIN in power-down
* (before EN) and in the burst (the run's last clock and carrier edges)
meas tran t_rst when v(rst_n)=$&half rise=1
meas tran t_en when v(en)=$&half rise=1
meas tran t_drive when v(xpa.drv_en)=$&half rise=1
let t_end = time[length(time)-1]
let t_clk_off = 1e-9 + clock
let t_clk_on = 1e-9 + floor((t_end - 1e-9)/clock - 0.5)*clock
let t_rf_off = floor(t_clk_off/carrier)*carrier
let t_rf_on = floor(t_end/carrier - 1)*carrier
if t_clk_off > t_en - 5e-9
  echo "Error: ports: no clock edge in power-down before EN"
  quit 1
end
if t_rf_on < t_drive + 20*carrier
  echo "Error: ports: the run ends before the burst has settled"
  quit 1
end

let from_rst = t_rst - 0.5e-9
let to_rst = from_rst + 5e-9
let from_en = t_en - 0.5e-9
let to_en = from_en + 5e-9
let to_clk_off = t_clk_off + 5e-9
let to_clk_on = t_clk_on + 5e-9
let to_rf_off = t_rf_off + carrier/2
let to_rf_on = t_rf_on + carrier/2
let i_rst = -i(vrst)
let i_en = -i(ven)
let i_clk = -i(vclk)
let i_rf = -i(vrf)
meas tran q_rst integ i_rst from=$&from_rst to=$&to_rst
meas tran q_en integ i_en from=$&from_en to=$&to_en
meas tran q_clk_off integ i_clk from=$&t_clk_off to=$&to_clk_off
meas tran q_clk_on integ i_clk from=$&t_clk_on to=$&to_clk_on
meas tran q_rf_off integ i_rf from=$&t_rf_off to=$&to_rf_off
meas tran q_rf_on integ i_rf from=$&t_rf_on to=$&to_rf_on

* supply currents
let i_pa = -i(vpa)
let i_dd = -i(vdd)
let burst_from = t_end - 20*carrier
meas tran i_pa_wake avg i_pa from=$&t_en to=$&t_drive
meas tran i_dd_wake avg i_dd from=$&t_en to=$&t_drive
meas tran i_pa_burst avg i_pa from=$&burst_from to=$&t_end
meas tran i_dd_burst avg i_dd from=$&burst_from to=$&t_end

let c_rst_n_pf = 1e12*q_rst/level
let c_en_pf = 1e12*q_en/level
let c_clk_off_pf = 1e12*q_clk_off/level
let c_clk_on_pf = 1e12*q_clk_on/level
let c_rfin_off_pf = 1e12*q_rf_off/level
let c_rfin_on_pf = 1e12*q_rf_on/level
let wake_window_ns = 1e9*(t_drive - t_en)
let ipa_wake_ma = 1e3*i_pa_wake
let idd_wake_ma = 1e3*i_dd_wake
let ipa_burst_ma = 1e3*i_pa_burst
let idd_burst_ma = 1e3*i_dd_burst
print c_rst_n_pf c_en_pf c_clk_off_pf c_clk_on_pf c_rfin_off_pf c_rfin_on_pf wake_window_ns ipa_wake_ma idd_wake_ma ipa_burst_ma idd_burst_ma
.endc

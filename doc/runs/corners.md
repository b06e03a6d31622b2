# Corner and crossing runs

Written by scripts/corners.tcl (make corners) on commit 49c2d7a. Every figure is from the schematic, simulated by ngspice.
Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error. A run with seed=N takes the kit's mismatch models with that seed, and en_delay=5n launches EN 5 ns after the clock edge instead of 1 ns, for the earliest first drive edge.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | t_rise 1.386e-07, vd_turn 1.06, t_fall 1.381e-07, vd_on 0.06699, pout_dbm 12.96, de_pct 56.48, pae_pct 39.89, pdc_mw 49.56, ppa_mw 35.02, pdd_mw 14.54, pdd_drift_pct 0.02042, hd2_dbc -34.49, hd3_dbc -30.18, vd_peak_v 2.663, vdg_peak_v 2.032, vgs_peak_v 1.549, vd_turnon_v 1.066, vd_on_max_v 0.06782, g_high 1.549 |
| wake | typ |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.621, i_park_ua -39.27, wake_ns 31.11, vd_peak_v 2.679, vdg_peak_v 2.048, vgs_peak_v 1.546, t_park_en 4.379e-08, t_drive 6.416e-08, vb_drive_v 0.6222, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 50.26 |
| wake | typ | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.621, i_park_ua -39.31, wake_ns 26.67, vd_peak_v 2.677, vdg_peak_v 2.046, vgs_peak_v 1.549, t_park_en 4.779e-08, t_drive 6.416e-08, vb_drive_v 0.6215, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 51.03 |
| pa | slow_hot |  | t_rise 1.387e-07, vd_turn 0.715, t_fall 1.382e-07, vd_on 0.1391, pout_dbm 11.8, de_pct 51.09, pae_pct 36.41, pdc_mw 41.57, ppa_mw 29.64, pdd_mw 11.92, pdd_drift_pct 0.004026, hd2_dbc -32.57, hd3_dbc -29.82, vd_peak_v 2.568, vdg_peak_v 1.919, vgs_peak_v 1.544, vd_turnon_v 0.7165, vd_on_max_v 0.141, g_high 1.544 |
| wake | slow_hot |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.636, i_park_ua -28.68, wake_ns 32.22, vd_peak_v 2.581, vdg_peak_v 1.932, vgs_peak_v 1.547, t_park_en 4.379e-08, t_drive 6.435e-08, vb_drive_v 0.644, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 65.2 |
| wake | slow_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.636, i_park_ua -28.69, wake_ns 27.78, vd_peak_v 2.581, vdg_peak_v 1.932, vgs_peak_v 1.547, t_park_en 4.779e-08, t_drive 6.435e-08, vb_drive_v 0.6412, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 68.05 |
| pa | slow_cold |  | t_rise 1.387e-07, vd_turn 0.6608, t_fall 1.382e-07, vd_on 0.08433, pout_dbm 12.47, de_pct 54.74, pae_pct 39.54, pdc_mw 44.62, ppa_mw 32.25, pdd_mw 12.37, pdd_drift_pct -0.06347, hd2_dbc -32.41, hd3_dbc -30.34, vd_peak_v 2.705, vdg_peak_v 1.976, vgs_peak_v 1.625, vd_turnon_v 0.675, vd_on_max_v 0.08463, g_high 1.625 |
| wake | slow_cold |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.7141, i_park_ua -24.82, wake_ns 32.22, vd_peak_v 2.723, vdg_peak_v 1.993, vgs_peak_v 1.642, t_park_en 4.379e-08, t_drive 6.432e-08, vb_drive_v 0.7174, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 61.34 |
| wake | slow_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.7141, i_park_ua -24.79, wake_ns 27.78, vd_peak_v 2.723, vdg_peak_v 1.993, vgs_peak_v 1.642, t_park_en 4.779e-08, t_drive 6.432e-08, vb_drive_v 0.7162, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 62.52 |
| pa | fast_hot |  | t_rise 1.386e-07, vd_turn 1.429, t_fall 1.38e-07, vd_on 0.05514, pout_dbm 13.25, de_pct 56.87, pae_pct 38.69, pdc_mw 54.61, ppa_mw 37.17, pdd_mw 17.44, pdd_drift_pct 0.009173, hd2_dbc -34.83, hd3_dbc -30.26, vd_peak_v 2.6, vdg_peak_v 2.067, vgs_peak_v 1.467, vd_turnon_v 1.434, vd_on_max_v 0.05519, g_high 1.467 |
| wake | fast_hot |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5271, i_park_ua -29.6, wake_ns 30, vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.461, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5282, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.51 |
| wake | fast_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5271, i_park_ua -29.66, wake_ns 25.56, vd_peak_v 2.621, vdg_peak_v 2.098, vgs_peak_v 1.463, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5274, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 36.25 |
| pa | ff_cold |  | t_rise 1.386e-07, vd_turn 1.451, t_fall 1.38e-07, vd_on 0.02853, pout_dbm 13.78, de_pct 60.37, pae_pct 41.64, pdc_mw 57.32, ppa_mw 39.55, pdd_mw 17.77, pdd_drift_pct 0.01148, hd2_dbc -34.58, hd3_dbc -30.66, vd_peak_v 2.705, vdg_peak_v 2.102, vgs_peak_v 1.537, vd_turnon_v 1.453, vd_on_max_v 0.02854, g_high 1.537 |
| wake | ff_cold |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5905, i_park_ua -39.9, wake_ns 30, vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.533, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5911, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.63 |
| wake | ff_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5905, i_park_ua -39.92, wake_ns 26.67, vd_peak_v 2.722, vdg_peak_v 2.121, vgs_peak_v 1.533, t_park_en 4.779e-08, t_drive 6.402e-08, vb_drive_v 0.5907, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 43.06 |
| pa | ff_hot_low |  | t_rise 1.386e-07, vd_turn 1.261, t_fall 1.38e-07, vd_on 0.06456, pout_dbm 12.13, de_pct 56.32, pae_pct 38.22, pdc_mw 42.67, ppa_mw 28.98, pdd_mw 13.7, pdd_drift_pct 0.0157, hd2_dbc -34.9, hd3_dbc -30.15, vd_peak_v 2.301, vdg_peak_v 1.775, vgs_peak_v 1.372, vd_turnon_v 1.262, vd_on_max_v 0.06456, g_high 1.372 |
| wake | ff_hot_low |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5222, i_park_ua -40.48, wake_ns 30, vd_peak_v 2.316, vdg_peak_v 1.801, vgs_peak_v 1.367, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.5235, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 42.37 |
| wake | ff_hot_low | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5222, i_park_ua -40.44, wake_ns 25.56, vd_peak_v 2.322, vdg_peak_v 1.807, vgs_peak_v 1.367, t_park_en 4.779e-08, t_drive 6.411e-08, vb_drive_v 0.5227, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 43.22 |
| pa | ss_hot_typcap |  | t_rise 1.387e-07, vd_turn 0.9677, t_fall 1.382e-07, vd_on 0.1239, pout_dbm 11.94, de_pct 53.89, pae_pct 38.07, pdc_mw 41.03, ppa_mw 29, pdd_mw 12.03, pdd_drift_pct 0.01256, hd2_dbc -34.46, hd3_dbc -29.83, vd_peak_v 2.43, vdg_peak_v 1.782, vgs_peak_v 1.526, vd_turnon_v 0.968, vd_on_max_v 0.1254, g_high 1.526 |
| wake | ss_hot_typcap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6442, i_park_ua -30.8, wake_ns 32.22, vd_peak_v 2.447, vdg_peak_v 1.798, vgs_peak_v 1.528, t_park_en 4.379e-08, t_drive 6.435e-08, vb_drive_v 0.6483, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 60.94 |
| wake | ss_hot_typcap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6442, i_park_ua -30.81, wake_ns 27.78, vd_peak_v 2.447, vdg_peak_v 1.798, vgs_peak_v 1.53, t_park_en 4.779e-08, t_drive 6.435e-08, vb_drive_v 0.6465, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 62.68 |
| pa | ff_hot_wcscap |  | t_rise 1.386e-07, vd_turn 0.8986, t_fall 1.38e-07, vd_on 0.07359, pout_dbm 13.06, de_pct 52.12, pae_pct 36.28, pdc_mw 55.69, ppa_mw 38.79, pdd_mw 16.9, pdd_drift_pct 0.02048, hd2_dbc -32.84, hd3_dbc -29.79, vd_peak_v 2.909, vdg_peak_v 2.38, vgs_peak_v 1.51, vd_turnon_v 0.9011, vd_on_max_v 0.07383, g_high 1.51 |
| wake | ff_hot_wcscap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5142, i_park_ua -40.7, wake_ns 30, vd_peak_v 2.932, vdg_peak_v 2.411, vgs_peak_v 1.503, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.516, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 47.7 |
| wake | ff_hot_wcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5142, i_park_ua -40.73, wake_ns 26.67, vd_peak_v 2.94, vdg_peak_v 2.42, vgs_peak_v 1.504, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5148, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 48.83 |
| pa | ss_hot_bcscap |  | t_rise 1.387e-07, vd_turn 1.178, t_fall 1.382e-07, vd_on 0.1098, pout_dbm 11.91, de_pct 56.13, pae_pct 39, pdc_mw 39.75, ppa_mw 27.64, pdd_mw 12.11, pdd_drift_pct 0.01824, hd2_dbc -34.52, hd3_dbc -30.02, vd_peak_v 2.294, vdg_peak_v 1.649, vgs_peak_v 1.504, vd_turnon_v 1.187, vd_on_max_v 0.1103, g_high 1.504 |
| wake | ss_hot_bcscap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6502, i_park_ua -33.21, wake_ns 31.11, vd_peak_v 2.313, vdg_peak_v 1.666, vgs_peak_v 1.505, t_park_en 4.379e-08, t_drive 6.434e-08, vb_drive_v 0.6527, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 56.51 |
| wake | ss_hot_bcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6502, i_park_ua -33.21, wake_ns 27.78, vd_peak_v 2.313, vdg_peak_v 1.666, vgs_peak_v 1.508, t_park_en 4.779e-08, t_drive 6.434e-08, vb_drive_v 0.6514, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 57.87 |
| pdown | fast_hot |  | idd_off_ua 0.2473, idd_off_vddpa_ua 0.01831, idd_off_vddd_ua 0.229, idd_off_drift_ua -0.01642 |
| pdown | ff_hot_low |  | idd_off_ua 0.2303, idd_off_vddpa_ua 0.01756, idd_off_vddd_ua 0.2128, idd_off_drift_ua -0.01485 |
| pdown_clkstop | fast_hot |  | vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, idd_off_ua 0.3508, idd_off_vddpa_ua 0.1216, idd_off_vddd_ua 0.2291, idd_off_drift_ua -0.02592, t_en_fall 1.688e-07, t_pre_fall 2.37e-07, pre_off_ns 68.24 |
| pdown_clkstop | typ | settle=350n | vd_peak_v 2.679, vdg_peak_v 2.048, vgs_peak_v 1.546, idd_off_ua 0.06005, idd_off_vddpa_ua 0.05682, idd_off_vddd_ua 0.003235, idd_off_drift_ua -0.01952, t_en_fall 1.688e-07, t_pre_fall 2.504e-07, pre_off_ns 81.64 |
| pdown_clkstop | slow_hot | settle=350n | vd_peak_v 2.581, vdg_peak_v 1.931, vgs_peak_v 1.547, idd_off_ua 0.5994, idd_off_vddpa_ua 0.5961, idd_off_vddd_ua 0.003256, idd_off_drift_ua -0.01629, t_en_fall 1.688e-07, t_pre_fall 2.754e-07, pre_off_ns 106.7 |
| pdown_clkstop | slow_cold | settle=350n | vd_peak_v 2.722, vdg_peak_v 1.992, vgs_peak_v 1.642, idd_off_ua 0.5367, idd_off_vddpa_ua 0.5428, idd_off_vddd_ua -0.006097, idd_off_drift_ua -0.01825, t_en_fall 1.688e-07, t_pre_fall 2.747e-07, pre_off_ns 105.9 |
| pdown_clkstop | ff_cold | settle=350n | vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.533, idd_off_ua 0.006195, idd_off_vddpa_ua 0.0003808, idd_off_vddd_ua 0.005814, idd_off_drift_ua -0.02246, t_en_fall 1.688e-07, t_pre_fall 2.326e-07, pre_off_ns 63.76 |
| wake | fast_hot | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5271, i_park_ua -29.6, wake_ns 30, vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5282, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.51 |
| reset | fast_hot | reset_phase=0 | vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.463, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.26 |
| wake | fast_hot | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5271, i_park_ua -29.6, wake_ns 30, vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5282, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.51 |
| reset | fast_hot | reset_phase=1 | vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.463, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.25 |
| wake | fast_hot | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5271, i_park_ua -29.6, wake_ns 30, vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.461, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5282, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.51 |
| reset | fast_hot | reset_phase=2 | vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.25 |
| wake | fast_hot | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5271, i_park_ua -29.6, wake_ns 30, vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.461, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5282, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.51 |
| reset | fast_hot | reset_phase=3 | vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.26 |
| wake | fast_hot | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5271, i_park_ua -29.6, wake_ns 30, vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.461, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5282, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.51 |
| reset | fast_hot | reset_phase=4 | vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.26 |
| wake | fast_hot | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5271, i_park_ua -29.6, wake_ns 30, vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5282, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.51 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.26 |
| wake | fast_hot | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5271, i_park_ua -29.6, wake_ns 30, vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5282, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.51 |
| reset | fast_hot | reset_phase=6 | vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.25 |
| wake | fast_hot | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5271, i_park_ua -29.6, wake_ns 30, vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5282, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.51 |
| reset | fast_hot | reset_phase=7 | vd_peak_v 2.617, vdg_peak_v 2.093, vgs_peak_v 1.462, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.26 |
| wake | ff_cold | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5905, i_park_ua -39.9, wake_ns 30, vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.533, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5911, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.63 |
| reset | ff_cold | reset_phase=0 | vd_peak_v 2.72, vdg_peak_v 2.122, vgs_peak_v 1.533, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.79 |
| wake | ff_cold | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5905, i_park_ua -39.9, wake_ns 30, vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.533, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5911, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.63 |
| reset | ff_cold | reset_phase=1 | vd_peak_v 2.72, vdg_peak_v 2.122, vgs_peak_v 1.533, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.78 |
| wake | ff_cold | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5905, i_park_ua -39.9, wake_ns 30, vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.533, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5911, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.63 |
| reset | ff_cold | reset_phase=2 | vd_peak_v 2.72, vdg_peak_v 2.122, vgs_peak_v 1.533, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.78 |
| wake | ff_cold | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5905, i_park_ua -39.9, wake_ns 30, vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.532, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5911, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.63 |
| reset | ff_cold | reset_phase=3 | vd_peak_v 2.72, vdg_peak_v 2.122, vgs_peak_v 1.533, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.78 |
| wake | ff_cold | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5905, i_park_ua -39.9, wake_ns 30, vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.532, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5911, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.63 |
| reset | ff_cold | reset_phase=4 | vd_peak_v 2.72, vdg_peak_v 2.122, vgs_peak_v 1.533, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.79 |
| wake | ff_cold | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5905, i_park_ua -39.9, wake_ns 30, vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.532, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5911, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.63 |
| reset | ff_cold | reset_phase=5 | vd_peak_v 2.72, vdg_peak_v 2.122, vgs_peak_v 1.533, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.78 |
| wake | ff_cold | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5905, i_park_ua -39.9, wake_ns 30, vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.533, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5911, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.63 |
| reset | ff_cold | reset_phase=6 | vd_peak_v 2.72, vdg_peak_v 2.122, vgs_peak_v 1.533, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.78 |
| wake | ff_cold | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5905, i_park_ua -39.9, wake_ns 30, vd_peak_v 2.721, vdg_peak_v 2.122, vgs_peak_v 1.533, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5911, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.63 |
| reset | ff_cold | reset_phase=7 | vd_peak_v 2.72, vdg_peak_v 2.122, vgs_peak_v 1.534, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.78 |
| wake | typ | seed=1 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6206, i_park_ua -39.17, wake_ns 26.67, vd_peak_v 2.678, vdg_peak_v 2.047, vgs_peak_v 1.547, t_park_en 4.779e-08, t_drive 6.416e-08, vb_drive_v 0.621, t_threshold 9.587e-08, vth_switch_v 0.6728, park_margin_mv 51.8 |
| wake | typ | seed=2 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6211, i_park_ua -39.82, wake_ns 26.67, vd_peak_v 2.681, vdg_peak_v 2.049, vgs_peak_v 1.547, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.6215, t_threshold 9.568e-08, vth_switch_v 0.6721, park_margin_mv 50.56 |
| wake | typ | seed=3 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6218, i_park_ua -39.02, wake_ns 26.67, vd_peak_v 2.676, vdg_peak_v 2.045, vgs_peak_v 1.549, t_park_en 4.779e-08, t_drive 6.415e-08, vb_drive_v 0.6223, t_threshold 9.576e-08, vth_switch_v 0.6724, park_margin_mv 50.14 |
| wake | typ | seed=4 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6202, i_park_ua -38.71, wake_ns 26.67, vd_peak_v 2.682, vdg_peak_v 2.055, vgs_peak_v 1.547, t_park_en 4.779e-08, t_drive 6.415e-08, vb_drive_v 0.6206, t_threshold 9.595e-08, vth_switch_v 0.6731, park_margin_mv 52.51 |
| wake | typ | seed=5 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.621, i_park_ua -39.83, wake_ns 26.67, vd_peak_v 2.677, vdg_peak_v 2.046, vgs_peak_v 1.549, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.6214, t_threshold 9.596e-08, vth_switch_v 0.6732, park_margin_mv 51.73 |
| wake | typ | seed=6 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6204, i_park_ua -39.29, wake_ns 26.67, vd_peak_v 2.678, vdg_peak_v 2.047, vgs_peak_v 1.549, t_park_en 4.779e-08, t_drive 6.416e-08, vb_drive_v 0.6209, t_threshold 9.567e-08, vth_switch_v 0.6721, park_margin_mv 51.19 |
| wake | typ | seed=7 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6207, i_park_ua -39.65, wake_ns 26.67, vd_peak_v 2.679, vdg_peak_v 2.048, vgs_peak_v 1.548, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.6211, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 51.38 |
| wake | typ | seed=8 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6209, i_park_ua -39.67, wake_ns 26.67, vd_peak_v 2.68, vdg_peak_v 2.049, vgs_peak_v 1.548, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.6213, t_threshold 9.568e-08, vth_switch_v 0.6721, park_margin_mv 50.79 |
| wake | typ | seed=9 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6208, i_park_ua -39.36, wake_ns 26.67, vd_peak_v 2.674, vdg_peak_v 2.043, vgs_peak_v 1.548, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.6213, t_threshold 9.582e-08, vth_switch_v 0.6727, park_margin_mv 51.39 |
| wake | typ | seed=10 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6197, i_park_ua -38.79, wake_ns 26.67, vd_peak_v 2.684, vdg_peak_v 2.054, vgs_peak_v 1.547, t_park_en 4.779e-08, t_drive 6.416e-08, vb_drive_v 0.6201, t_threshold 9.604e-08, vth_switch_v 0.6735, park_margin_mv 53.4 |
| wake | fast_hot | seed=1 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5266, i_park_ua -30, wake_ns 25.56, vd_peak_v 2.622, vdg_peak_v 2.1, vgs_peak_v 1.461, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5269, t_threshold 6.788e-08, vth_switch_v 0.564, park_margin_mv 37.05 |
| wake | fast_hot | seed=2 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5271, i_park_ua -30.32, wake_ns 25.56, vd_peak_v 2.625, vdg_peak_v 2.101, vgs_peak_v 1.461, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5275, t_threshold 6.766e-08, vth_switch_v 0.5631, park_margin_mv 35.59 |
| wake | fast_hot | seed=3 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5281, i_park_ua -29.37, wake_ns 25.56, vd_peak_v 2.619, vdg_peak_v 2.096, vgs_peak_v 1.464, t_park_en 4.779e-08, t_drive 6.402e-08, vb_drive_v 0.5285, t_threshold 6.776e-08, vth_switch_v 0.5635, park_margin_mv 35.06 |
| wake | fast_hot | seed=4 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.526, i_park_ua -28.66, wake_ns 25.56, vd_peak_v 2.626, vdg_peak_v 2.106, vgs_peak_v 1.461, t_park_en 4.779e-08, t_drive 6.403e-08, vb_drive_v 0.5263, t_threshold 6.801e-08, vth_switch_v 0.5645, park_margin_mv 38.13 |
| wake | fast_hot | seed=5 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.527, i_park_ua -30.82, wake_ns 25.56, vd_peak_v 2.621, vdg_peak_v 2.098, vgs_peak_v 1.463, t_park_en 4.779e-08, t_drive 6.405e-08, vb_drive_v 0.5274, t_threshold 6.801e-08, vth_switch_v 0.5645, park_margin_mv 37.08 |
| wake | fast_hot | seed=6 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5263, i_park_ua -28.33, wake_ns 25.56, vd_peak_v 2.621, vdg_peak_v 2.098, vgs_peak_v 1.462, t_park_en 4.779e-08, t_drive 6.403e-08, vb_drive_v 0.5267, t_threshold 6.766e-08, vth_switch_v 0.5631, park_margin_mv 36.41 |
| wake | fast_hot | seed=7 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5267, i_park_ua -29.32, wake_ns 25.56, vd_peak_v 2.622, vdg_peak_v 2.1, vgs_peak_v 1.463, t_park_en 4.779e-08, t_drive 6.405e-08, vb_drive_v 0.5271, t_threshold 6.778e-08, vth_switch_v 0.5636, park_margin_mv 36.54 |
| wake | fast_hot | seed=8 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5269, i_park_ua -30.22, wake_ns 25.56, vd_peak_v 2.625, vdg_peak_v 2.101, vgs_peak_v 1.463, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5273, t_threshold 6.766e-08, vth_switch_v 0.5631, park_margin_mv 35.86 |
| wake | fast_hot | seed=9 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5269, i_park_ua -29.66, wake_ns 25.56, vd_peak_v 2.617, vdg_peak_v 2.095, vgs_peak_v 1.463, t_park_en 4.779e-08, t_drive 6.405e-08, vb_drive_v 0.5273, t_threshold 6.786e-08, vth_switch_v 0.5639, park_margin_mv 36.63 |
| wake | fast_hot | seed=10 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5254, i_park_ua -30.03, wake_ns 25.56, vd_peak_v 2.627, vdg_peak_v 2.106, vgs_peak_v 1.461, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5258, t_threshold 6.814e-08, vth_switch_v 0.565, park_margin_mv 39.2 |
| switch_iv | typ | vg_on=1.549 | id_100mv 0.09725, id_200mv 0.1732, id_100mv_ma 97.25, id_200mv_ma 173.2, ron_ohm 1.028 |
| switch_iv | slow_hot | vg_on=1.544 | id_100mv 0.0698, id_200mv 0.1241, id_100mv_ma 69.8, id_200mv_ma 124.1, ron_ohm 1.433 |
| switch_iv | slow_cold | vg_on=1.625 | id_100mv 0.1218, id_200mv 0.2104, id_100mv_ma 121.8, id_200mv_ma 210.4, ron_ohm 0.8213 |
| switch_iv | fast_hot | vg_on=1.467 | id_100mv 0.08162, id_200mv 0.1472, id_100mv_ma 81.62, id_200mv_ma 147.2, ron_ohm 1.225 |

## Park margin at the first drive edge

Over 54 wake runs the park margin is 35.1 mV (wake fast_hot seed=3 en_delay=5n) to 68.0 mV (wake slow_hot en_delay=5n), against the window of 20 to 80 mV.

## Operating points

How ngspice found the operating point of each run, from its log. The reader refuses a run that needed the transient fallback.

- pa typ: dynamic gmin stepping
- wake typ: dynamic gmin stepping
- wake typ en_delay=5n: dynamic gmin stepping
- pa slow_hot: dynamic gmin stepping
- wake slow_hot: dynamic gmin stepping
- wake slow_hot en_delay=5n: dynamic gmin stepping
- pa slow_cold: dynamic gmin stepping
- wake slow_cold: dynamic gmin stepping
- wake slow_cold en_delay=5n: dynamic gmin stepping
- pa fast_hot: dynamic gmin stepping
- wake fast_hot: dynamic gmin stepping
- wake fast_hot en_delay=5n: dynamic gmin stepping
- pa ff_cold: dynamic gmin stepping
- wake ff_cold: dynamic gmin stepping
- wake ff_cold en_delay=5n: dynamic gmin stepping
- pa ff_hot_low: dynamic gmin stepping
- wake ff_hot_low: dynamic gmin stepping
- wake ff_hot_low en_delay=5n: dynamic gmin stepping
- pa ss_hot_typcap: dynamic gmin stepping
- wake ss_hot_typcap: dynamic gmin stepping
- wake ss_hot_typcap en_delay=5n: dynamic gmin stepping
- pa ff_hot_wcscap: dynamic gmin stepping
- wake ff_hot_wcscap: dynamic gmin stepping
- wake ff_hot_wcscap en_delay=5n: dynamic gmin stepping
- pa ss_hot_bcscap: dynamic gmin stepping
- wake ss_hot_bcscap: dynamic gmin stepping
- wake ss_hot_bcscap en_delay=5n: dynamic gmin stepping
- pdown fast_hot: dynamic gmin stepping
- pdown ff_hot_low: dynamic gmin stepping
- pdown_clkstop fast_hot: dynamic gmin stepping
- pdown_clkstop typ settle=350n: dynamic gmin stepping
- pdown_clkstop slow_hot settle=350n: dynamic gmin stepping
- pdown_clkstop slow_cold settle=350n: dynamic gmin stepping
- pdown_clkstop ff_cold settle=350n: dynamic gmin stepping
- wake fast_hot stop_phase=0: dynamic gmin stepping
- reset fast_hot reset_phase=0: dynamic gmin stepping
- wake fast_hot stop_phase=1: dynamic gmin stepping
- reset fast_hot reset_phase=1: dynamic gmin stepping
- wake fast_hot stop_phase=2: dynamic gmin stepping
- reset fast_hot reset_phase=2: dynamic gmin stepping
- wake fast_hot stop_phase=3: dynamic gmin stepping
- reset fast_hot reset_phase=3: dynamic gmin stepping
- wake fast_hot stop_phase=4: dynamic gmin stepping
- reset fast_hot reset_phase=4: dynamic gmin stepping
- wake fast_hot stop_phase=5: dynamic gmin stepping
- reset fast_hot reset_phase=5: dynamic gmin stepping
- wake fast_hot stop_phase=6: dynamic gmin stepping
- reset fast_hot reset_phase=6: dynamic gmin stepping
- wake fast_hot stop_phase=7: dynamic gmin stepping
- reset fast_hot reset_phase=7: dynamic gmin stepping
- wake ff_cold stop_phase=0: dynamic gmin stepping
- reset ff_cold reset_phase=0: dynamic gmin stepping
- wake ff_cold stop_phase=1: dynamic gmin stepping
- reset ff_cold reset_phase=1: dynamic gmin stepping
- wake ff_cold stop_phase=2: dynamic gmin stepping
- reset ff_cold reset_phase=2: dynamic gmin stepping
- wake ff_cold stop_phase=3: dynamic gmin stepping
- reset ff_cold reset_phase=3: dynamic gmin stepping
- wake ff_cold stop_phase=4: dynamic gmin stepping
- reset ff_cold reset_phase=4: dynamic gmin stepping
- wake ff_cold stop_phase=5: dynamic gmin stepping
- reset ff_cold reset_phase=5: dynamic gmin stepping
- wake ff_cold stop_phase=6: dynamic gmin stepping
- reset ff_cold reset_phase=6: dynamic gmin stepping
- wake ff_cold stop_phase=7: dynamic gmin stepping
- reset ff_cold reset_phase=7: dynamic gmin stepping
- wake typ seed=1 en_delay=5n: dynamic gmin stepping
- wake typ seed=2 en_delay=5n: dynamic gmin stepping
- wake typ seed=3 en_delay=5n: dynamic gmin stepping
- wake typ seed=4 en_delay=5n: dynamic gmin stepping
- wake typ seed=5 en_delay=5n: dynamic gmin stepping
- wake typ seed=6 en_delay=5n: dynamic gmin stepping
- wake typ seed=7 en_delay=5n: dynamic gmin stepping
- wake typ seed=8 en_delay=5n: dynamic gmin stepping
- wake typ seed=9 en_delay=5n: dynamic gmin stepping
- wake typ seed=10 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=1 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=2 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=3 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=4 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=5 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=6 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=7 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=8 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=9 en_delay=5n: dynamic gmin stepping
- wake fast_hot seed=10 en_delay=5n: dynamic gmin stepping
- switch_iv typ vg_on=1.549: direct
- switch_iv slow_hot vg_on=1.544: direct
- switch_iv slow_cold vg_on=1.625: direct
- switch_iv fast_hot vg_on=1.467: direct

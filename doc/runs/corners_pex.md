# Corner and crossing runs, extracted core

Written by scripts/corners.tcl (make pex) on commit ea34fb6. Every figure is from the extracted core (build/gds/pa_core.gds, Magic, capacitance only) with the rest of the PA as schematic, simulated by ngspice.
Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error. A run with seed=N takes the kit's mismatch models with that seed, and en_delay=5n launches EN 5 ns after the clock edge instead of 1 ns, for the earliest first drive edge.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | t_rise 1.031e-07, vd_turn 1.088, t_fall 1.036e-07, vd_on 0.07083, pout_dbm 12.93, de_pct 58.71, pae_pct 35.49, pdc_mw 55.25, hd2_dbc -36.03, vd_peak_v 2.444, vdg_peak_v 1.818, vgs_peak_v 1.529, vd_turnon_v 1.095, vd_on_max_v 0.07185, g_high 1.529 |
| wake | typ |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6212, i_park_ua -38.2, wake_ns 30, vd_peak_v 2.459, vdg_peak_v 1.842, vgs_peak_v 1.523, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.6224, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 50.11 |
| wake | typ | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6212, i_park_ua -38.11, wake_ns 26.67, vd_peak_v 2.459, vdg_peak_v 1.842, vgs_peak_v 1.521, t_park_en 4.779e-08, t_drive 6.411e-08, vb_drive_v 0.6216, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 50.88 |
| pa | slow_hot |  | t_rise 1.032e-07, vd_turn 0.7776, t_fall 1.037e-07, vd_on 0.1484, pout_dbm 11.69, de_pct 53.65, pae_pct 30.05, pdc_mw 49.03, hd2_dbc -34.43, vd_peak_v 2.326, vdg_peak_v 1.685, vgs_peak_v 1.512, vd_turnon_v 0.7789, vd_on_max_v 0.1496, g_high 1.512 |
| wake | slow_hot |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6365, i_park_ua -29.26, wake_ns 32.22, vd_peak_v 2.326, vdg_peak_v 1.685, vgs_peak_v 1.51, t_park_en 4.379e-08, t_drive 6.428e-08, vb_drive_v 0.6441, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 65.11 |
| wake | slow_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6365, i_park_ua -29.27, wake_ns 27.78, vd_peak_v 2.326, vdg_peak_v 1.684, vgs_peak_v 1.511, t_park_en 4.779e-08, t_drive 6.428e-08, vb_drive_v 0.6412, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 68 |
| pa | slow_cold |  | t_rise 1.032e-07, vd_turn 0.7571, t_fall 1.037e-07, vd_on 0.08751, pout_dbm 12.36, de_pct 57.49, pae_pct 32.66, pdc_mw 52.67, hd2_dbc -33.98, vd_peak_v 2.457, vdg_peak_v 1.735, vgs_peak_v 1.586, vd_turnon_v 0.7571, vd_on_max_v 0.08852, g_high 1.586 |
| wake | slow_cold |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.7143, i_park_ua -25.42, wake_ns 32.22, vd_peak_v 2.62, vdg_peak_v 1.894, vgs_peak_v 1.603, t_park_en 4.379e-08, t_drive 6.425e-08, vb_drive_v 0.7175, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 61.25 |
| wake | slow_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.7143, i_park_ua -25.43, wake_ns 27.78, vd_peak_v 2.622, vdg_peak_v 1.894, vgs_peak_v 1.603, t_park_en 4.779e-08, t_drive 6.425e-08, vb_drive_v 0.7163, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 62.44 |
| pa | fast_hot |  | t_rise 1.03e-07, vd_turn 1.429, t_fall 1.036e-07, vd_on 0.06042, pout_dbm 13.26, de_pct 58.9, pae_pct 38.94, pdc_mw 54.41, hd2_dbc -36.22, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.443, vd_turnon_v 1.452, vd_on_max_v 0.06325, g_high 1.443 |
| wake | fast_hot |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5273, i_park_ua -28.51, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.29 |
| wake | fast_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5273, i_park_ua -28.57, wake_ns 25.56, vd_peak_v 2.434, vdg_peak_v 1.922, vgs_peak_v 1.44, t_park_en 4.779e-08, t_drive 6.399e-08, vb_drive_v 0.5276, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 36.04 |
| pa | ff_cold |  | t_rise 1.03e-07, vd_turn 1.462, t_fall 1.036e-07, vd_on 0.02958, pout_dbm 13.79, de_pct 62.24, pae_pct 41.67, pdc_mw 57.41, hd2_dbc -35.79, vd_peak_v 2.524, vdg_peak_v 1.928, vgs_peak_v 1.519, vd_turnon_v 1.48, vd_on_max_v 0.03023, g_high 1.519 |
| wake | ff_cold |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5907, i_park_ua -39.09, wake_ns 30, vd_peak_v 2.654, vdg_peak_v 2.069, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.48 |
| wake | ff_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5907, i_park_ua -39.12, wake_ns 25.56, vd_peak_v 2.654, vdg_peak_v 2.069, vgs_peak_v 1.511, t_park_en 4.779e-08, t_drive 6.398e-08, vb_drive_v 0.5909, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.9 |
| pa | ff_hot_low |  | t_rise 1.031e-07, vd_turn 1.26, t_fall 1.036e-07, vd_on 0.06929, pout_dbm 12.14, de_pct 58.2, pae_pct 37.05, pdc_mw 44.17, hd2_dbc -36.4, vd_peak_v 2.151, vdg_peak_v 1.641, vgs_peak_v 1.353, vd_turnon_v 1.276, vd_on_max_v 0.07153, g_high 1.353 |
| wake | ff_hot_low |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5224, i_park_ua -39.66, wake_ns 30, vd_peak_v 2.151, vdg_peak_v 1.641, vgs_peak_v 1.346, t_park_en 4.379e-08, t_drive 6.406e-08, vb_drive_v 0.5237, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 42.2 |
| wake | ff_hot_low | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5224, i_park_ua -39.73, wake_ns 25.56, vd_peak_v 2.148, vdg_peak_v 1.638, vgs_peak_v 1.346, t_park_en 4.779e-08, t_drive 6.406e-08, vb_drive_v 0.5228, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 43.03 |
| pa | ss_hot_typcap |  | t_rise 1.032e-07, vd_turn 0.9784, t_fall 1.037e-07, vd_on 0.1338, pout_dbm 11.91, de_pct 55.76, pae_pct 32.04, pdc_mw 48.45, hd2_dbc -36.29, vd_peak_v 2.223, vdg_peak_v 1.583, vgs_peak_v 1.501, vd_turnon_v 0.9784, vd_on_max_v 0.1356, g_high 1.501 |
| wake | ss_hot_typcap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6445, i_park_ua -31.46, wake_ns 32.22, vd_peak_v 2.225, vdg_peak_v 1.584, vgs_peak_v 1.494, t_park_en 4.379e-08, t_drive 6.427e-08, vb_drive_v 0.6484, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 60.83 |
| wake | ss_hot_typcap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6445, i_park_ua -31.46, wake_ns 27.78, vd_peak_v 2.226, vdg_peak_v 1.585, vgs_peak_v 1.494, t_park_en 4.779e-08, t_drive 6.427e-08, vb_drive_v 0.6466, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 62.59 |
| pa | ff_hot_wcscap |  | t_rise 1.03e-07, vd_turn 0.9674, t_fall 1.036e-07, vd_on 0.07701, pout_dbm 12.96, de_pct 55.52, pae_pct 33.32, pdc_mw 59.36, hd2_dbc -34.57, vd_peak_v 2.662, vdg_peak_v 2.152, vgs_peak_v 1.489, vd_turnon_v 0.987, vd_on_max_v 0.07895, g_high 1.489 |
| wake | ff_hot_wcscap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5144, i_park_ua -40.22, wake_ns 30, vd_peak_v 2.662, vdg_peak_v 2.152, vgs_peak_v 1.479, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5162, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 47.5 |
| wake | ff_hot_wcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5144, i_park_ua -40.25, wake_ns 25.56, vd_peak_v 2.658, vdg_peak_v 2.147, vgs_peak_v 1.479, t_park_en 4.779e-08, t_drive 6.4e-08, vb_drive_v 0.515, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 48.64 |
| pa | ss_hot_bcscap |  | t_rise 1.032e-07, vd_turn 1.181, t_fall 1.037e-07, vd_on 0.1188, pout_dbm 11.95, de_pct 57.25, pae_pct 34.09, pdc_mw 45.89, hd2_dbc -36.35, vd_peak_v 2.121, vdg_peak_v 1.48, vgs_peak_v 1.48, vd_turnon_v 1.181, vd_on_max_v 0.1198, g_high 1.48 |
| wake | ss_hot_bcscap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6504, i_park_ua -33.96, wake_ns 31.11, vd_peak_v 2.146, vdg_peak_v 1.509, vgs_peak_v 1.474, t_park_en 4.379e-08, t_drive 6.427e-08, vb_drive_v 0.6528, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 56.4 |
| wake | ss_hot_bcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6504, i_park_ua -33.93, wake_ns 27.78, vd_peak_v 2.146, vdg_peak_v 1.509, vgs_peak_v 1.474, t_park_en 4.779e-08, t_drive 6.427e-08, vb_drive_v 0.6515, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 57.76 |
| pdown | fast_hot |  | idd_off_ua 0.2368, idd_off_vddpa_ua 0.01831, idd_off_vddd_ua 0.2185 |
| pdown | ff_hot_low |  | idd_off_ua 0.2212, idd_off_vddpa_ua 0.01757, idd_off_vddd_ua 0.2037 |
| wake | fast_hot | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5273, i_park_ua -28.51, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.29 |
| reset | fast_hot | reset_phase=0 | vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.25 |
| wake | fast_hot | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5273, i_park_ua -28.51, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.29 |
| reset | fast_hot | reset_phase=1 | vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.24 |
| wake | fast_hot | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5273, i_park_ua -28.51, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.29 |
| reset | fast_hot | reset_phase=2 | vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.24 |
| wake | fast_hot | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5273, i_park_ua -28.51, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.29 |
| reset | fast_hot | reset_phase=3 | vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.24 |
| wake | fast_hot | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5273, i_park_ua -28.51, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.29 |
| reset | fast_hot | reset_phase=4 | vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.25 |
| wake | fast_hot | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5273, i_park_ua -28.51, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.29 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.24 |
| wake | fast_hot | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5273, i_park_ua -28.51, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.29 |
| reset | fast_hot | reset_phase=6 | vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.24 |
| wake | fast_hot | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5273, i_park_ua -28.51, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.29 |
| reset | fast_hot | reset_phase=7 | vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.24 |
| wake | ff_cold | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5907, i_park_ua -39.09, wake_ns 30, vd_peak_v 2.593, vdg_peak_v 2.034, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.48 |
| reset | ff_cold | reset_phase=0 | vd_peak_v 2.591, vdg_peak_v 2.032, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.77 |
| wake | ff_cold | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5907, i_park_ua -39.09, wake_ns 30, vd_peak_v 2.645, vdg_peak_v 2.075, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.48 |
| reset | ff_cold | reset_phase=1 | vd_peak_v 2.643, vdg_peak_v 2.073, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.77 |
| wake | ff_cold | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5907, i_park_ua -39.09, wake_ns 30, vd_peak_v 2.654, vdg_peak_v 2.069, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.48 |
| reset | ff_cold | reset_phase=2 | vd_peak_v 2.656, vdg_peak_v 2.072, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.76 |
| wake | ff_cold | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5907, i_park_ua -39.09, wake_ns 30, vd_peak_v 2.529, vdg_peak_v 1.928, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.48 |
| reset | ff_cold | reset_phase=3 | vd_peak_v 2.542, vdg_peak_v 1.928, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.77 |
| wake | ff_cold | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5907, i_park_ua -39.09, wake_ns 30, vd_peak_v 2.524, vdg_peak_v 1.928, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.48 |
| reset | ff_cold | reset_phase=4 | vd_peak_v 2.524, vdg_peak_v 1.928, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.77 |
| wake | ff_cold | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5907, i_park_ua -39.09, wake_ns 30, vd_peak_v 2.524, vdg_peak_v 1.928, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.48 |
| reset | ff_cold | reset_phase=5 | vd_peak_v 2.524, vdg_peak_v 1.928, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.77 |
| wake | ff_cold | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5907, i_park_ua -39.09, wake_ns 30, vd_peak_v 2.524, vdg_peak_v 1.928, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.48 |
| reset | ff_cold | reset_phase=6 | vd_peak_v 2.524, vdg_peak_v 1.928, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.76 |
| wake | ff_cold | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5907, i_park_ua -39.09, wake_ns 30, vd_peak_v 2.524, vdg_peak_v 1.928, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.48 |
| reset | ff_cold | reset_phase=7 | vd_peak_v 2.524, vdg_peak_v 1.928, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.77 |
| wake | typ | seed=1 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6212, i_park_ua -37.75, wake_ns 30, vd_peak_v 2.439, vdg_peak_v 1.812, vgs_peak_v 1.52, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.6224, t_threshold 9.594e-08, vth_switch_v 0.6731, park_margin_mv 50.67 |
| wake | typ | seed=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6206, i_park_ua -38.55, wake_ns 30, vd_peak_v 2.441, vdg_peak_v 1.816, vgs_peak_v 1.522, t_park_en 4.379e-08, t_drive 6.412e-08, vb_drive_v 0.6218, t_threshold 9.587e-08, vth_switch_v 0.6728, park_margin_mv 51 |
| wake | typ | seed=3 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.62, i_park_ua -38.5, wake_ns 30, vd_peak_v 2.486, vdg_peak_v 1.885, vgs_peak_v 1.521, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6212, t_threshold 9.586e-08, vth_switch_v 0.6728, park_margin_mv 51.57 |
| wake | typ | seed=4 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6208, i_park_ua -38.05, wake_ns 30, vd_peak_v 2.52, vdg_peak_v 1.915, vgs_peak_v 1.521, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.622, t_threshold 9.596e-08, vth_switch_v 0.6732, park_margin_mv 51.15 |
| wake | typ | seed=5 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6202, i_park_ua -38.12, wake_ns 30, vd_peak_v 2.468, vdg_peak_v 1.848, vgs_peak_v 1.52, t_park_en 4.379e-08, t_drive 6.412e-08, vb_drive_v 0.6214, t_threshold 9.548e-08, vth_switch_v 0.6713, park_margin_mv 49.91 |
| wake | typ | seed=6 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6216, i_park_ua -38.61, wake_ns 30, vd_peak_v 2.446, vdg_peak_v 1.82, vgs_peak_v 1.522, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6228, t_threshold 9.593e-08, vth_switch_v 0.6731, park_margin_mv 50.23 |
| wake | typ | seed=7 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6209, i_park_ua -37.78, wake_ns 30, vd_peak_v 2.505, vdg_peak_v 1.896, vgs_peak_v 1.523, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.6221, t_threshold 9.584e-08, vth_switch_v 0.6727, park_margin_mv 50.63 |
| wake | typ | seed=8 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6204, i_park_ua -38.04, wake_ns 30, vd_peak_v 2.494, vdg_peak_v 1.884, vgs_peak_v 1.521, t_park_en 4.379e-08, t_drive 6.412e-08, vb_drive_v 0.6216, t_threshold 9.588e-08, vth_switch_v 0.6729, park_margin_mv 51.26 |
| wake | typ | seed=9 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6204, i_park_ua -37.99, wake_ns 30, vd_peak_v 2.493, vdg_peak_v 1.89, vgs_peak_v 1.522, t_park_en 4.379e-08, t_drive 6.412e-08, vb_drive_v 0.6216, t_threshold 9.587e-08, vth_switch_v 0.6728, park_margin_mv 51.25 |
| wake | typ | seed=10 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6213, i_park_ua -38.35, wake_ns 30, vd_peak_v 2.512, vdg_peak_v 1.904, vgs_peak_v 1.523, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.6225, t_threshold 9.582e-08, vth_switch_v 0.6726, park_margin_mv 50.12 |
| wake | fast_hot | seed=1 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5274, i_park_ua -29.01, wake_ns 28.89, vd_peak_v 2.437, vdg_peak_v 1.923, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5285, t_threshold 6.799e-08, vth_switch_v 0.5644, park_margin_mv 35.9 |
| wake | fast_hot | seed=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5266, i_park_ua -29.47, wake_ns 30, vd_peak_v 2.439, vdg_peak_v 1.925, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5277, t_threshold 6.791e-08, vth_switch_v 0.5641, park_margin_mv 36.45 |
| wake | fast_hot | seed=3 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5259, i_park_ua -28.13, wake_ns 30, vd_peak_v 2.442, vdg_peak_v 1.93, vgs_peak_v 1.441, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.527, t_threshold 6.788e-08, vth_switch_v 0.564, park_margin_mv 36.98 |
| wake | fast_hot | seed=4 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5269, i_park_ua -27.7, wake_ns 30, vd_peak_v 2.451, vdg_peak_v 1.938, vgs_peak_v 1.439, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.528, t_threshold 6.802e-08, vth_switch_v 0.5645, park_margin_mv 36.49 |
| wake | fast_hot | seed=5 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5261, i_park_ua -29.05, wake_ns 30, vd_peak_v 2.448, vdg_peak_v 1.935, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5272, t_threshold 6.742e-08, vth_switch_v 0.5622, park_margin_mv 35.03 |
| wake | fast_hot | seed=6 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5278, i_park_ua -27.83, wake_ns 30, vd_peak_v 2.446, vdg_peak_v 1.932, vgs_peak_v 1.441, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5289, t_threshold 6.799e-08, vth_switch_v 0.5644, park_margin_mv 35.5 |
| wake | fast_hot | seed=7 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5269, i_park_ua -29.24, wake_ns 30, vd_peak_v 2.438, vdg_peak_v 1.924, vgs_peak_v 1.441, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5279, t_threshold 6.787e-08, vth_switch_v 0.5639, park_margin_mv 35.99 |
| wake | fast_hot | seed=8 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5264, i_park_ua -29.44, wake_ns 30, vd_peak_v 2.443, vdg_peak_v 1.929, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5275, t_threshold 6.791e-08, vth_switch_v 0.5641, park_margin_mv 36.64 |
| wake | fast_hot | seed=9 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5263, i_park_ua -29.11, wake_ns 28.89, vd_peak_v 2.438, vdg_peak_v 1.926, vgs_peak_v 1.441, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5274, t_threshold 6.791e-08, vth_switch_v 0.5641, park_margin_mv 36.74 |
| wake | fast_hot | seed=10 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5274, i_park_ua -28.32, wake_ns 28.89, vd_peak_v 2.446, vdg_peak_v 1.931, vgs_peak_v 1.441, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5285, t_threshold 6.785e-08, vth_switch_v 0.5638, park_margin_mv 35.31 |
| vswr | fast_hot | load_phase=0 | vd_peak_v 3.103, vdg_peak_v 2.591, vgs_peak_v 1.405, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.179, vd_stop_v 3.103 |
| vswr | fast_hot | load_phase=45 | vd_peak_v 2.435, vdg_peak_v 1.662, vgs_peak_v 1.369, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.41, vd_stop_v 2.435 |
| vswr | fast_hot | load_phase=90 | vd_peak_v 2.495, vdg_peak_v 1.846, vgs_peak_v 1.372, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.495, vd_stop_v 2.423 |
| vswr | fast_hot | load_phase=135 | vd_peak_v 2.455, vdg_peak_v 1.943, vgs_peak_v 1.423, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.455, vd_stop_v 2.331 |
| vswr | fast_hot | load_phase=180 | vd_peak_v 2.779, vdg_peak_v 2.238, vgs_peak_v 1.442, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.779, vd_stop_v 2.651 |
| vswr | fast_hot | load_phase=225 | vd_peak_v 3.035, vdg_peak_v 2.507, vgs_peak_v 1.441, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 3.035, vd_stop_v 2.997 |
| vswr | fast_hot | load_phase=270 | vd_peak_v 3.423, vdg_peak_v 2.8, vgs_peak_v 1.442, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 3.158, vd_stop_v 3.423 |
| vswr | fast_hot | load_phase=315 | vd_peak_v 4.215, vdg_peak_v 3.698, vgs_peak_v 1.443, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.828, vd_stop_v 4.215 |
| gap | fast_hot | gap_periods=1 | t_gap_first 4.379e-08, t_gap_fall 1.271e-07, t_gap_back 1.48e-07, gap_ns 20.83, gap_pout_dbm 13.22, gap_first_db -10.26, gap_return_ns 51.11, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.441 |
| gap | fast_hot | gap_periods=2 | t_gap_first 4.379e-08, t_gap_fall 1.271e-07, t_gap_back 1.688e-07, gap_ns 41.67, gap_pout_dbm 13.27, gap_first_db -95.01, gap_return_ns 30, vd_peak_v 2.443, vdg_peak_v 1.93, vgs_peak_v 1.44 |
| gap | slow_cold | gap_periods=1 | t_gap_first 4.379e-08, t_gap_fall 1.271e-07, t_gap_back 1.48e-07, gap_ns 20.83, gap_pout_dbm 12.39, gap_first_db -14.12, gap_return_ns 51.11, vd_peak_v 2.632, vdg_peak_v 1.905, vgs_peak_v 1.603 |
| gap | slow_cold | gap_periods=2 | t_gap_first 4.379e-08, t_gap_fall 1.271e-07, t_gap_back 1.688e-07, gap_ns 41.67, gap_pout_dbm 12.33, gap_first_db -79.68, gap_return_ns 30, vd_peak_v 2.632, vdg_peak_v 1.905, vgs_peak_v 1.603 |
| wake | typ | sequencer=routed | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6215, i_park_ua -37.4, wake_ns 31.11, vd_peak_v 2.501, vdg_peak_v 1.898, vgs_peak_v 1.521, t_park_en 4.379e-08, t_drive 6.431e-08, vb_drive_v 0.6225, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 49.97 |
| reset | typ | sequencer=routed | vd_peak_v 2.502, vdg_peak_v 1.897, vgs_peak_v 1.521, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 12.9 |
| switch_iv | typ | vg_on=1.529 | id_100mv 0.09511, id_200mv 0.1689, id_100mv_ma 95.11, id_200mv_ma 168.9, ron_ohm 1.051 |
| switch_iv | slow_hot | vg_on=1.512 | id_100mv 0.06712, id_200mv 0.1187, id_100mv_ma 67.12, id_200mv_ma 118.7, ron_ohm 1.49 |
| switch_iv | slow_cold | vg_on=1.586 | id_100mv 0.1163, id_200mv 0.1995, id_100mv_ma 116.3, id_200mv_ma 199.5, ron_ohm 0.8602 |
| switch_iv | fast_hot | vg_on=1.443 | id_100mv 0.07948, id_200mv 0.1428, id_100mv_ma 79.48, id_200mv_ma 142.8, ron_ohm 1.258 |

## Park margin at the first drive edge

Over 55 wake runs the park margin is 35.0 mV (wake fast_hot seed=5) to 68.0 mV (wake slow_hot en_delay=5n), against the window of 20 to 80 mV.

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
- wake typ seed=1: dynamic gmin stepping
- wake typ seed=2: dynamic gmin stepping
- wake typ seed=3: dynamic gmin stepping
- wake typ seed=4: dynamic gmin stepping
- wake typ seed=5: dynamic gmin stepping
- wake typ seed=6: dynamic gmin stepping
- wake typ seed=7: dynamic gmin stepping
- wake typ seed=8: dynamic gmin stepping
- wake typ seed=9: dynamic gmin stepping
- wake typ seed=10: dynamic gmin stepping
- wake fast_hot seed=1: dynamic gmin stepping
- wake fast_hot seed=2: dynamic gmin stepping
- wake fast_hot seed=3: dynamic gmin stepping
- wake fast_hot seed=4: dynamic gmin stepping
- wake fast_hot seed=5: dynamic gmin stepping
- wake fast_hot seed=6: dynamic gmin stepping
- wake fast_hot seed=7: dynamic gmin stepping
- wake fast_hot seed=8: dynamic gmin stepping
- wake fast_hot seed=9: dynamic gmin stepping
- wake fast_hot seed=10: dynamic gmin stepping
- vswr fast_hot load_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=45: dynamic gmin stepping
- vswr fast_hot load_phase=90: dynamic gmin stepping
- vswr fast_hot load_phase=135: dynamic gmin stepping
- vswr fast_hot load_phase=180: dynamic gmin stepping
- vswr fast_hot load_phase=225: dynamic gmin stepping
- vswr fast_hot load_phase=270: dynamic gmin stepping
- vswr fast_hot load_phase=315: dynamic gmin stepping
- gap fast_hot gap_periods=1: dynamic gmin stepping
- gap fast_hot gap_periods=2: dynamic gmin stepping
- gap slow_cold gap_periods=1: dynamic gmin stepping
- gap slow_cold gap_periods=2: dynamic gmin stepping
- wake typ sequencer=routed: dynamic gmin stepping
- reset typ sequencer=routed: dynamic gmin stepping
- switch_iv typ vg_on=1.529: direct
- switch_iv slow_hot vg_on=1.512: direct
- switch_iv slow_cold vg_on=1.586: direct
- switch_iv fast_hot vg_on=1.443: direct

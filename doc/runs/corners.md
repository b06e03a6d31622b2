# Corner and crossing runs

Written by scripts/corners.tcl (make corners) on commit ea34fb6. Every figure is from the schematic, simulated by ngspice.
Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error. A run with seed=N takes the kit's mismatch models with that seed, and en_delay=5n launches EN 5 ns after the clock edge instead of 1 ns, for the earliest first drive edge.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | t_rise 1.031e-07, vd_turn 1.061, t_fall 1.036e-07, vd_on 0.06081, pout_dbm 12.96, de_pct 57.2, pae_pct 35.28, pdc_mw 56.04, hd2_dbc -35.07, vd_peak_v 2.577, vdg_peak_v 1.946, vgs_peak_v 1.545, vd_turnon_v 1.068, vd_on_max_v 0.06207, g_high 1.545 |
| wake | typ |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6213, i_park_ua -37.48, wake_ns 30, vd_peak_v 2.577, vdg_peak_v 1.946, vgs_peak_v 1.539, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.6224, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 50.06 |
| wake | typ | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6213, i_park_ua -37.38, wake_ns 26.67, vd_peak_v 2.576, vdg_peak_v 1.946, vgs_peak_v 1.54, t_park_en 4.779e-08, t_drive 6.411e-08, vb_drive_v 0.6217, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 50.81 |
| pa | slow_hot |  | t_rise 1.032e-07, vd_turn 0.7262, t_fall 1.037e-07, vd_on 0.1291, pout_dbm 11.8, de_pct 52.06, pae_pct 30.61, pdc_mw 49.46, hd2_dbc -33.22, vd_peak_v 2.473, vdg_peak_v 1.825, vgs_peak_v 1.534, vd_turnon_v 0.7291, vd_on_max_v 0.1309, g_high 1.534 |
| wake | slow_hot |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.638, i_park_ua -28.7, wake_ns 32.22, vd_peak_v 2.473, vdg_peak_v 1.825, vgs_peak_v 1.533, t_park_en 4.379e-08, t_drive 6.428e-08, vb_drive_v 0.6442, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 65.02 |
| wake | slow_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.638, i_park_ua -28.72, wake_ns 27.78, vd_peak_v 2.473, vdg_peak_v 1.825, vgs_peak_v 1.533, t_park_en 4.779e-08, t_drive 6.428e-08, vb_drive_v 0.6417, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 67.51 |
| pa | slow_cold |  | t_rise 1.032e-07, vd_turn 0.6839, t_fall 1.037e-07, vd_on 0.07594, pout_dbm 12.47, de_pct 55.82, pae_pct 33.2, pdc_mw 53.15, hd2_dbc -32.95, vd_peak_v 2.609, vdg_peak_v 1.882, vgs_peak_v 1.612, vd_turnon_v 0.6873, vd_on_max_v 0.07661, g_high 1.612 |
| wake | slow_cold |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.715, i_park_ua -25.08, wake_ns 32.22, vd_peak_v 2.709, vdg_peak_v 1.977, vgs_peak_v 1.629, t_park_en 4.379e-08, t_drive 6.425e-08, vb_drive_v 0.7175, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 61.2 |
| wake | slow_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.715, i_park_ua -25.09, wake_ns 27.78, vd_peak_v 2.709, vdg_peak_v 1.975, vgs_peak_v 1.629, t_park_en 4.779e-08, t_drive 6.425e-08, vb_drive_v 0.7165, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 62.25 |
| pa | fast_hot |  | t_rise 1.03e-07, vd_turn 1.42, t_fall 1.036e-07, vd_on 0.05091, pout_dbm 13.23, de_pct 57.76, pae_pct 38.87, pdc_mw 54.15, hd2_dbc -35.41, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.46, vd_turnon_v 1.442, vd_on_max_v 0.05395, g_high 1.46 |
| wake | fast_hot |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5274, i_park_ua -25.85, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| wake | fast_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5274, i_park_ua -25.92, wake_ns 25.56, vd_peak_v 2.55, vdg_peak_v 2.036, vgs_peak_v 1.457, t_park_en 4.779e-08, t_drive 6.399e-08, vb_drive_v 0.5277, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.97 |
| pa | ff_cold |  | t_rise 1.03e-07, vd_turn 1.448, t_fall 1.036e-07, vd_on 0.02392, pout_dbm 13.76, de_pct 61, pae_pct 41.23, pdc_mw 57.61, hd2_dbc -35.16, vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.536, vd_turnon_v 1.463, vd_on_max_v 0.02523, g_high 1.536 |
| wake | ff_cold |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5907, i_park_ua -37.26, wake_ns 30, vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| wake | ff_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5907, i_park_ua -37.29, wake_ns 25.56, vd_peak_v 2.632, vdg_peak_v 2.035, vgs_peak_v 1.529, t_park_en 4.779e-08, t_drive 6.398e-08, vb_drive_v 0.5909, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.87 |
| pa | ff_hot_low |  | t_rise 1.031e-07, vd_turn 1.247, t_fall 1.036e-07, vd_on 0.05894, pout_dbm 12.13, de_pct 57.1, pae_pct 36.68, pdc_mw 44.52, hd2_dbc -35.45, vd_peak_v 2.256, vdg_peak_v 1.745, vgs_peak_v 1.368, vd_turnon_v 1.265, vd_on_max_v 0.06139, g_high 1.368 |
| wake | ff_hot_low |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5225, i_park_ua -38.8, wake_ns 30, vd_peak_v 2.256, vdg_peak_v 1.745, vgs_peak_v 1.361, t_park_en 4.379e-08, t_drive 6.406e-08, vb_drive_v 0.5237, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 42.15 |
| wake | ff_hot_low | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5225, i_park_ua -38.86, wake_ns 25.56, vd_peak_v 2.251, vdg_peak_v 1.739, vgs_peak_v 1.361, t_park_en 4.779e-08, t_drive 6.406e-08, vb_drive_v 0.5229, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 42.97 |
| pa | ss_hot_typcap |  | t_rise 1.032e-07, vd_turn 0.947, t_fall 1.037e-07, vd_on 0.1142, pout_dbm 12, de_pct 54.64, pae_pct 32.26, pdc_mw 49.09, hd2_dbc -35.04, vd_peak_v 2.357, vdg_peak_v 1.71, vgs_peak_v 1.523, vd_turnon_v 0.9539, vd_on_max_v 0.1163, g_high 1.523 |
| wake | ss_hot_typcap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6451, i_park_ua -30.82, wake_ns 32.22, vd_peak_v 2.357, vdg_peak_v 1.71, vgs_peak_v 1.516, t_park_en 4.379e-08, t_drive 6.427e-08, vb_drive_v 0.6485, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 60.76 |
| wake | ss_hot_typcap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6451, i_park_ua -30.81, wake_ns 27.78, vd_peak_v 2.356, vdg_peak_v 1.71, vgs_peak_v 1.517, t_park_en 4.779e-08, t_drive 6.427e-08, vb_drive_v 0.6469, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 62.37 |
| pa | ff_hot_wcscap |  | t_rise 1.03e-07, vd_turn 0.9205, t_fall 1.036e-07, vd_on 0.06937, pout_dbm 13.01, de_pct 53.26, pae_pct 32.73, pdc_mw 61.05, hd2_dbc -33.6, vd_peak_v 2.809, vdg_peak_v 2.295, vgs_peak_v 1.506, vd_turnon_v 0.9348, vd_on_max_v 0.07087, g_high 1.506 |
| wake | ff_hot_wcscap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5146, i_park_ua -38.25, wake_ns 30, vd_peak_v 2.809, vdg_peak_v 2.295, vgs_peak_v 1.497, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5162, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 47.45 |
| wake | ff_hot_wcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5146, i_park_ua -38.28, wake_ns 25.56, vd_peak_v 2.805, vdg_peak_v 2.291, vgs_peak_v 1.497, t_park_en 4.779e-08, t_drive 6.4e-08, vb_drive_v 0.5151, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 48.55 |
| pa | ss_hot_bcscap |  | t_rise 1.032e-07, vd_turn 1.163, t_fall 1.037e-07, vd_on 0.101, pout_dbm 12.01, de_pct 56.6, pae_pct 34.4, pdc_mw 46.12, hd2_dbc -35.05, vd_peak_v 2.239, vdg_peak_v 1.596, vgs_peak_v 1.503, vd_turnon_v 1.164, vd_on_max_v 0.1015, g_high 1.503 |
| wake | ss_hot_bcscap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6507, i_park_ua -33.21, wake_ns 31.11, vd_peak_v 2.241, vdg_peak_v 1.597, vgs_peak_v 1.496, t_park_en 4.379e-08, t_drive 6.427e-08, vb_drive_v 0.6529, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 56.33 |
| wake | ss_hot_bcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6507, i_park_ua -33.18, wake_ns 27.78, vd_peak_v 2.241, vdg_peak_v 1.597, vgs_peak_v 1.497, t_park_en 4.779e-08, t_drive 6.427e-08, vb_drive_v 0.6516, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 57.63 |
| pdown | fast_hot |  | idd_off_ua 0.2364, idd_off_vddpa_ua 0.01831, idd_off_vddd_ua 0.2181 |
| pdown | ff_hot_low |  | idd_off_ua 0.2212, idd_off_vddpa_ua 0.01757, idd_off_vddd_ua 0.2037 |
| wake | fast_hot | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5274, i_park_ua -25.85, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=0 | vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.22 |
| wake | fast_hot | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5274, i_park_ua -25.85, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=1 | vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.22 |
| wake | fast_hot | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5274, i_park_ua -25.85, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=2 | vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5274, i_park_ua -25.85, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=3 | vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.22 |
| wake | fast_hot | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5274, i_park_ua -25.85, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=4 | vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.22 |
| wake | fast_hot | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5274, i_park_ua -25.85, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.22 |
| wake | fast_hot | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5274, i_park_ua -25.85, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=6 | vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5274, i_park_ua -25.85, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=7 | vd_peak_v 2.56, vdg_peak_v 2.045, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.22 |
| wake | ff_cold | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5907, i_park_ua -37.26, wake_ns 30, vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=0 | vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.74 |
| wake | ff_cold | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5907, i_park_ua -37.26, wake_ns 30, vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=1 | vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5907, i_park_ua -37.26, wake_ns 30, vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=2 | vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5907, i_park_ua -37.26, wake_ns 30, vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=3 | vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.74 |
| wake | ff_cold | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5907, i_park_ua -37.26, wake_ns 30, vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=4 | vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.74 |
| wake | ff_cold | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5907, i_park_ua -37.26, wake_ns 30, vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=5 | vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5907, i_park_ua -37.26, wake_ns 30, vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=6 | vd_peak_v 2.641, vdg_peak_v 2.044, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5907, i_park_ua -37.26, wake_ns 30, vd_peak_v 2.672, vdg_peak_v 2.078, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=7 | vd_peak_v 2.672, vdg_peak_v 2.079, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.74 |
| wake | typ | seed=1 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6212, i_park_ua -36.94, wake_ns 30, vd_peak_v 2.573, vdg_peak_v 1.945, vgs_peak_v 1.539, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.6223, t_threshold 9.561e-08, vth_switch_v 0.6718, park_margin_mv 49.49 |
| wake | typ | seed=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6199, i_park_ua -37.59, wake_ns 30, vd_peak_v 2.574, vdg_peak_v 1.945, vgs_peak_v 1.537, t_park_en 4.379e-08, t_drive 6.412e-08, vb_drive_v 0.6211, t_threshold 9.583e-08, vth_switch_v 0.6727, park_margin_mv 51.62 |
| wake | typ | seed=3 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6203, i_park_ua -37.31, wake_ns 30, vd_peak_v 2.574, vdg_peak_v 1.945, vgs_peak_v 1.537, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6215, t_threshold 9.578e-08, vth_switch_v 0.6725, park_margin_mv 51.02 |
| wake | typ | seed=4 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6217, i_park_ua -36.86, wake_ns 30, vd_peak_v 2.579, vdg_peak_v 1.948, vgs_peak_v 1.539, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6228, t_threshold 9.574e-08, vth_switch_v 0.6723, park_margin_mv 49.52 |
| wake | typ | seed=5 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6213, i_park_ua -37.45, wake_ns 31.11, vd_peak_v 2.584, vdg_peak_v 1.953, vgs_peak_v 1.54, t_park_en 4.379e-08, t_drive 6.412e-08, vb_drive_v 0.6225, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 50 |
| wake | typ | seed=6 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6204, i_park_ua -37.86, wake_ns 30, vd_peak_v 2.579, vdg_peak_v 1.949, vgs_peak_v 1.539, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6215, t_threshold 9.573e-08, vth_switch_v 0.6723, park_margin_mv 50.8 |
| wake | typ | seed=7 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6217, i_park_ua -36.92, wake_ns 30, vd_peak_v 2.576, vdg_peak_v 1.946, vgs_peak_v 1.54, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.6228, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 49.68 |
| wake | typ | seed=8 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6211, i_park_ua -36.86, wake_ns 30, vd_peak_v 2.576, vdg_peak_v 1.945, vgs_peak_v 1.541, t_park_en 4.379e-08, t_drive 6.412e-08, vb_drive_v 0.6222, t_threshold 9.581e-08, vth_switch_v 0.6726, park_margin_mv 50.39 |
| wake | typ | seed=9 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6201, i_park_ua -37.6, wake_ns 30, vd_peak_v 2.572, vdg_peak_v 1.943, vgs_peak_v 1.539, t_park_en 4.379e-08, t_drive 6.412e-08, vb_drive_v 0.6212, t_threshold 9.581e-08, vth_switch_v 0.6726, park_margin_mv 51.34 |
| wake | typ | seed=10 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6218, i_park_ua -37.41, wake_ns 30, vd_peak_v 2.578, vdg_peak_v 1.948, vgs_peak_v 1.54, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.623, t_threshold 9.589e-08, vth_switch_v 0.6729, park_margin_mv 49.95 |
| wake | fast_hot | seed=1 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5273, i_park_ua -25.01, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.043, vgs_peak_v 1.456, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5283, t_threshold 6.758e-08, vth_switch_v 0.5628, park_margin_mv 34.5 |
| wake | fast_hot | seed=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5257, i_park_ua -27.62, wake_ns 30, vd_peak_v 2.556, vdg_peak_v 2.042, vgs_peak_v 1.455, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5268, t_threshold 6.785e-08, vth_switch_v 0.5638, park_margin_mv 37.09 |
| wake | fast_hot | seed=3 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5262, i_park_ua -26.72, wake_ns 30, vd_peak_v 2.556, vdg_peak_v 2.042, vgs_peak_v 1.455, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5272, t_threshold 6.779e-08, vth_switch_v 0.5636, park_margin_mv 36.38 |
| wake | fast_hot | seed=4 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5278, i_park_ua -25.64, wake_ns 30, vd_peak_v 2.565, vdg_peak_v 2.051, vgs_peak_v 1.456, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5288, t_threshold 6.775e-08, vth_switch_v 0.5635, park_margin_mv 34.63 |
| wake | fast_hot | seed=5 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5274, i_park_ua -25.64, wake_ns 30, vd_peak_v 2.571, vdg_peak_v 2.057, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5285, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.17 |
| wake | fast_hot | seed=6 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5262, i_park_ua -25.24, wake_ns 30, vd_peak_v 2.56, vdg_peak_v 2.046, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5273, t_threshold 6.774e-08, vth_switch_v 0.5634, park_margin_mv 36.14 |
| wake | fast_hot | seed=7 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5278, i_park_ua -25.44, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.043, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5289, t_threshold 6.781e-08, vth_switch_v 0.5637, park_margin_mv 34.8 |
| wake | fast_hot | seed=8 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5271, i_park_ua -26.47, wake_ns 30, vd_peak_v 2.559, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.5281, t_threshold 6.783e-08, vth_switch_v 0.5638, park_margin_mv 35.66 |
| wake | fast_hot | seed=9 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5259, i_park_ua -26.22, wake_ns 30, vd_peak_v 2.553, vdg_peak_v 2.039, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.4e-08, vb_drive_v 0.527, t_threshold 6.782e-08, vth_switch_v 0.5637, park_margin_mv 36.72 |
| wake | fast_hot | seed=10 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5281, i_park_ua -25.64, wake_ns 30, vd_peak_v 2.563, vdg_peak_v 2.047, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5291, t_threshold 6.792e-08, vth_switch_v 0.5641, park_margin_mv 35.01 |
| switch_iv | typ | vg_on=1.545 | id_100mv 0.09683, id_200mv 0.1723, id_100mv_ma 96.83, id_200mv_ma 172.3, ron_ohm 1.033 |
| switch_iv | slow_hot | vg_on=1.534 | id_100mv 0.06897, id_200mv 0.1224, id_100mv_ma 68.97, id_200mv_ma 122.4, ron_ohm 1.45 |
| switch_iv | slow_cold | vg_on=1.612 | id_100mv 0.1199, id_200mv 0.2068, id_100mv_ma 119.9, id_200mv_ma 206.8, ron_ohm 0.8338 |
| switch_iv | fast_hot | vg_on=1.46 | id_100mv 0.081, id_200mv 0.1459, id_100mv_ma 81, id_200mv_ma 145.9, ron_ohm 1.235 |

## Park margin at the first drive edge

Over 54 wake runs the park margin is 34.5 mV (wake fast_hot seed=1) to 67.5 mV (wake slow_hot en_delay=5n), against the window of 20 to 80 mV.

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
- pa fast_hot: source stepping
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
- pdown fast_hot: source stepping
- pdown ff_hot_low: dynamic gmin stepping
- wake fast_hot stop_phase=0: dynamic gmin stepping
- reset fast_hot reset_phase=0: source stepping
- wake fast_hot stop_phase=1: dynamic gmin stepping
- reset fast_hot reset_phase=1: source stepping
- wake fast_hot stop_phase=2: dynamic gmin stepping
- reset fast_hot reset_phase=2: source stepping
- wake fast_hot stop_phase=3: dynamic gmin stepping
- reset fast_hot reset_phase=3: source stepping
- wake fast_hot stop_phase=4: dynamic gmin stepping
- reset fast_hot reset_phase=4: source stepping
- wake fast_hot stop_phase=5: dynamic gmin stepping
- reset fast_hot reset_phase=5: source stepping
- wake fast_hot stop_phase=6: dynamic gmin stepping
- reset fast_hot reset_phase=6: source stepping
- wake fast_hot stop_phase=7: dynamic gmin stepping
- reset fast_hot reset_phase=7: source stepping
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
- switch_iv typ vg_on=1.545: direct
- switch_iv slow_hot vg_on=1.534: direct
- switch_iv slow_cold vg_on=1.612: direct
- switch_iv fast_hot vg_on=1.46: direct

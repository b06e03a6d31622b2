# Corner and crossing runs

Written by scripts/corners.tcl (make corners) on commit adb8378. Every figure is from the schematic, simulated by ngspice.
Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error. A run with seed=N takes the kit's mismatch models with that seed, and en_delay=5n launches EN 5 ns after the clock edge instead of 1 ns, for the earliest first drive edge.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | t_rise 1.031e-07, vd_turn 1.089, t_fall 1.036e-07, vd_on 0.0599, pout_dbm 12.97, de_pct 57.22, pae_pct 35.33, pdc_mw 56.02, hd2_dbc -35.07, vd_peak_v 2.576, vdg_peak_v 1.945, vgs_peak_v 1.548, vd_turnon_v 1.096, vd_on_max_v 0.06138 |
| wake | typ |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6213, i_park_ua -37.46, wake_ns 30, vd_peak_v 2.576, vdg_peak_v 1.945, vgs_peak_v 1.541, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6224, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 50.06 |
| wake | typ | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.271e-07, vb_park_v 0.6213, i_park_ua -37.36, wake_ns 26.67, vd_peak_v 2.576, vdg_peak_v 1.945, vgs_peak_v 1.542, t_park_en 4.779e-08, t_drive 6.41e-08, vb_drive_v 0.6217, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 50.81 |
| pa | slow_hot |  | t_rise 1.032e-07, vd_turn 0.7456, t_fall 1.037e-07, vd_on 0.1301, pout_dbm 11.81, de_pct 52.11, pae_pct 30.66, pdc_mw 49.49, hd2_dbc -33.32, vd_peak_v 2.474, vdg_peak_v 1.826, vgs_peak_v 1.534, vd_turnon_v 0.7475, vd_on_max_v 0.1301 |
| wake | slow_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6381, i_park_ua -28.73, wake_ns 32.22, vd_peak_v 2.474, vdg_peak_v 1.826, vgs_peak_v 1.533, t_park_en 4.379e-08, t_drive 6.426e-08, vb_drive_v 0.6442, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 65.02 |
| wake | slow_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.271e-07, vb_park_v 0.6381, i_park_ua -28.75, wake_ns 27.78, vd_peak_v 2.473, vdg_peak_v 1.826, vgs_peak_v 1.533, t_park_en 4.779e-08, t_drive 6.426e-08, vb_drive_v 0.6417, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 67.5 |
| pa | slow_cold |  | t_rise 1.032e-07, vd_turn 0.7149, t_fall 1.037e-07, vd_on 0.07662, pout_dbm 12.48, de_pct 55.88, pae_pct 33.25, pdc_mw 53.18, hd2_dbc -33.03, vd_peak_v 2.609, vdg_peak_v 1.883, vgs_peak_v 1.612, vd_turnon_v 0.7165, vd_on_max_v 0.07698 |
| wake | slow_cold |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.7151, i_park_ua -25.09, wake_ns 32.22, vd_peak_v 2.609, vdg_peak_v 1.883, vgs_peak_v 1.63, t_park_en 4.379e-08, t_drive 6.423e-08, vb_drive_v 0.7175, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 61.2 |
| wake | slow_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.271e-07, vb_park_v 0.7151, i_park_ua -25.11, wake_ns 27.78, vd_peak_v 2.609, vdg_peak_v 1.883, vgs_peak_v 1.63, t_park_en 4.779e-08, t_drive 6.423e-08, vb_drive_v 0.7165, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 62.25 |
| pa | fast_hot |  | t_rise 1.03e-07, vd_turn 1.46, t_fall 1.036e-07, vd_on 0.04926, pout_dbm 13.23, de_pct 57.8, pae_pct 38.91, pdc_mw 54.02, hd2_dbc -35.3, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.46, vd_turnon_v 1.487, vd_on_max_v 0.05199 |
| wake | fast_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5274, i_park_ua -25.59, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| wake | fast_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.271e-07, vb_park_v 0.5274, i_park_ua -25.6, wake_ns 25.56, vd_peak_v 2.549, vdg_peak_v 2.035, vgs_peak_v 1.457, t_park_en 4.779e-08, t_drive 6.398e-08, vb_drive_v 0.5277, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.97 |
| pa | ff_cold |  | t_rise 1.03e-07, vd_turn 1.492, t_fall 1.036e-07, vd_on 0.02282, pout_dbm 13.75, de_pct 61.02, pae_pct 41.25, pdc_mw 57.51, hd2_dbc -35.05, vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.535, vd_turnon_v 1.508, vd_on_max_v 0.02428 |
| wake | ff_cold |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5907, i_park_ua -37.08, wake_ns 30, vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| wake | ff_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.271e-07, vb_park_v 0.5907, i_park_ua -37.04, wake_ns 25.56, vd_peak_v 2.629, vdg_peak_v 2.033, vgs_peak_v 1.529, t_park_en 4.779e-08, t_drive 6.398e-08, vb_drive_v 0.5909, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.87 |
| pa | ff_hot_low |  | t_rise 1.031e-07, vd_turn 1.281, t_fall 1.036e-07, vd_on 0.05711, pout_dbm 12.13, de_pct 57.13, pae_pct 36.71, pdc_mw 44.44, hd2_dbc -35.36, vd_peak_v 2.255, vdg_peak_v 1.744, vgs_peak_v 1.369, vd_turnon_v 1.297, vd_on_max_v 0.05916 |
| wake | ff_hot_low |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5225, i_park_ua -38.71, wake_ns 30, vd_peak_v 2.255, vdg_peak_v 1.744, vgs_peak_v 1.362, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5237, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 42.15 |
| wake | ff_hot_low | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.271e-07, vb_park_v 0.5225, i_park_ua -38.72, wake_ns 25.56, vd_peak_v 2.25, vdg_peak_v 1.738, vgs_peak_v 1.361, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5229, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 42.97 |
| pa | ss_hot_typcap |  | t_rise 1.032e-07, vd_turn 0.9708, t_fall 1.037e-07, vd_on 0.1142, pout_dbm 12, de_pct 54.68, pae_pct 32.3, pdc_mw 49.08, hd2_dbc -35.04, vd_peak_v 2.357, vdg_peak_v 1.711, vgs_peak_v 1.524, vd_turnon_v 0.9753, vd_on_max_v 0.1158 |
| wake | ss_hot_typcap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6452, i_park_ua -30.83, wake_ns 32.22, vd_peak_v 2.357, vdg_peak_v 1.711, vgs_peak_v 1.517, t_park_en 4.379e-08, t_drive 6.425e-08, vb_drive_v 0.6485, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 60.76 |
| wake | ss_hot_typcap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.271e-07, vb_park_v 0.6452, i_park_ua -30.83, wake_ns 27.78, vd_peak_v 2.357, vdg_peak_v 1.71, vgs_peak_v 1.517, t_park_en 4.779e-08, t_drive 6.425e-08, vb_drive_v 0.6469, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 62.36 |
| pa | ff_hot_wcscap |  | t_rise 1.03e-07, vd_turn 0.9426, t_fall 1.036e-07, vd_on 0.0665, pout_dbm 13.01, de_pct 53.3, pae_pct 32.8, pdc_mw 61.01, hd2_dbc -33.68, vd_peak_v 2.809, vdg_peak_v 2.295, vgs_peak_v 1.507, vd_turnon_v 0.9571, vd_on_max_v 0.0681 |
| wake | ff_hot_wcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5146, i_park_ua -38.04, wake_ns 30, vd_peak_v 2.809, vdg_peak_v 2.295, vgs_peak_v 1.498, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5162, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 47.45 |
| wake | ff_hot_wcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.271e-07, vb_park_v 0.5146, i_park_ua -38.06, wake_ns 25.56, vd_peak_v 2.805, vdg_peak_v 2.291, vgs_peak_v 1.498, t_park_en 4.779e-08, t_drive 6.399e-08, vb_drive_v 0.5151, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 48.55 |
| pa | ss_hot_bcscap |  | t_rise 1.032e-07, vd_turn 1.19, t_fall 1.037e-07, vd_on 0.09909, pout_dbm 12.01, de_pct 56.62, pae_pct 34.42, pdc_mw 46.09, hd2_dbc -34.97, vd_peak_v 2.239, vdg_peak_v 1.595, vgs_peak_v 1.503, vd_turnon_v 1.19, vd_on_max_v 0.1 |
| wake | ss_hot_bcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6507, i_park_ua -33.22, wake_ns 31.11, vd_peak_v 2.24, vdg_peak_v 1.596, vgs_peak_v 1.497, t_park_en 4.379e-08, t_drive 6.425e-08, vb_drive_v 0.6529, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 56.33 |
| wake | ss_hot_bcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.271e-07, vb_park_v 0.6507, i_park_ua -33.2, wake_ns 27.78, vd_peak_v 2.241, vdg_peak_v 1.596, vgs_peak_v 1.497, t_park_en 4.779e-08, t_drive 6.425e-08, vb_drive_v 0.6516, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 57.63 |
| pdown | fast_hot |  | idd_off_ua 0.1728, idd_off_vddpa_ua 0.01831, idd_off_vddd_ua 0.1545 |
| pdown | ff_hot_low |  | idd_off_ua 0.1641, idd_off_vddpa_ua 0.01757, idd_off_vddd_ua 0.1465 |
| wake | fast_hot | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5274, i_park_ua -25.59, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=0 | vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5274, i_park_ua -25.59, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=1 | vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5274, i_park_ua -25.59, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=2 | vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5274, i_park_ua -25.59, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=3 | vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5274, i_park_ua -25.59, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=4 | vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5274, i_park_ua -25.59, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5274, i_park_ua -25.59, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=6 | vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5274, i_park_ua -25.59, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5284, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 35.25 |
| reset | fast_hot | reset_phase=7 | vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.457, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.21 |
| wake | ff_cold | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5907, i_park_ua -37.08, wake_ns 30, vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=0 | vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5907, i_park_ua -37.08, wake_ns 30, vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=1 | vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5907, i_park_ua -37.08, wake_ns 30, vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=2 | vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5907, i_park_ua -37.08, wake_ns 30, vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=3 | vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5907, i_park_ua -37.08, wake_ns 30, vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=4 | vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5907, i_park_ua -37.08, wake_ns 30, vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=5 | vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5907, i_park_ua -37.08, wake_ns 30, vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=6 | vd_peak_v 2.638, vdg_peak_v 2.042, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.73 |
| wake | ff_cold | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5907, i_park_ua -37.08, wake_ns 30, vd_peak_v 2.668, vdg_peak_v 2.076, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5913, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 42.45 |
| reset | ff_cold | reset_phase=7 | vd_peak_v 2.649, vdg_peak_v 2.059, vgs_peak_v 1.53, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.73 |
| wake | typ | seed=1 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6202, i_park_ua -37.12, wake_ns 30, vd_peak_v 2.572, vdg_peak_v 1.942, vgs_peak_v 1.54, t_park_en 4.379e-08, t_drive 6.408e-08, vb_drive_v 0.6213, t_threshold 9.575e-08, vth_switch_v 0.6723, park_margin_mv 51.06 |
| wake | typ | seed=2 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.62, i_park_ua -37.7, wake_ns 30, vd_peak_v 2.574, vdg_peak_v 1.945, vgs_peak_v 1.541, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6211, t_threshold 9.605e-08, vth_switch_v 0.6735, park_margin_mv 52.44 |
| wake | typ | seed=3 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6214, i_park_ua -37.1, wake_ns 30, vd_peak_v 2.577, vdg_peak_v 1.947, vgs_peak_v 1.54, t_park_en 4.379e-08, t_drive 6.409e-08, vb_drive_v 0.6226, t_threshold 9.568e-08, vth_switch_v 0.6721, park_margin_mv 49.52 |
| wake | typ | seed=4 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6219, i_park_ua -37.51, wake_ns 30, vd_peak_v 2.568, vdg_peak_v 1.938, vgs_peak_v 1.543, t_park_en 4.379e-08, t_drive 6.409e-08, vb_drive_v 0.623, t_threshold 9.56e-08, vth_switch_v 0.6718, park_margin_mv 48.76 |
| wake | typ | seed=5 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6205, i_park_ua -37.96, wake_ns 30, vd_peak_v 2.576, vdg_peak_v 1.947, vgs_peak_v 1.541, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6216, t_threshold 9.571e-08, vth_switch_v 0.6722, park_margin_mv 50.61 |
| wake | typ | seed=6 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6208, i_park_ua -37.57, wake_ns 30, vd_peak_v 2.57, vdg_peak_v 1.94, vgs_peak_v 1.542, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.622, t_threshold 9.581e-08, vth_switch_v 0.6726, park_margin_mv 50.63 |
| wake | typ | seed=7 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6207, i_park_ua -37.45, wake_ns 30, vd_peak_v 2.576, vdg_peak_v 1.946, vgs_peak_v 1.54, t_park_en 4.379e-08, t_drive 6.409e-08, vb_drive_v 0.6219, t_threshold 9.598e-08, vth_switch_v 0.6732, park_margin_mv 51.4 |
| wake | typ | seed=8 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6211, i_park_ua -37.4, wake_ns 30, vd_peak_v 2.584, vdg_peak_v 1.953, vgs_peak_v 1.542, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6223, t_threshold 9.58e-08, vth_switch_v 0.6726, park_margin_mv 50.28 |
| wake | typ | seed=9 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6209, i_park_ua -36.95, wake_ns 30, vd_peak_v 2.574, vdg_peak_v 1.944, vgs_peak_v 1.542, t_park_en 4.379e-08, t_drive 6.409e-08, vb_drive_v 0.622, t_threshold 9.565e-08, vth_switch_v 0.672, park_margin_mv 49.93 |
| wake | typ | seed=10 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6206, i_park_ua -36.93, wake_ns 30, vd_peak_v 2.579, vdg_peak_v 1.949, vgs_peak_v 1.539, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6217, t_threshold 9.572e-08, vth_switch_v 0.6722, park_margin_mv 50.51 |
| wake | fast_hot | seed=1 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.526, i_park_ua -26.12, wake_ns 28.89, vd_peak_v 2.553, vdg_peak_v 2.039, vgs_peak_v 1.456, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5271, t_threshold 6.773e-08, vth_switch_v 0.5634, park_margin_mv 36.35 |
| wake | fast_hot | seed=2 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5257, i_park_ua -26, wake_ns 30, vd_peak_v 2.554, vdg_peak_v 2.041, vgs_peak_v 1.458, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5268, t_threshold 6.813e-08, vth_switch_v 0.565, park_margin_mv 38.19 |
| wake | fast_hot | seed=3 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5275, i_park_ua -27.09, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.456, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5286, t_threshold 6.764e-08, vth_switch_v 0.5631, park_margin_mv 34.47 |
| wake | fast_hot | seed=4 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5282, i_park_ua -25.41, wake_ns 28.89, vd_peak_v 2.55, vdg_peak_v 2.036, vgs_peak_v 1.458, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5293, t_threshold 6.757e-08, vth_switch_v 0.5628, park_margin_mv 33.5 |
| wake | fast_hot | seed=5 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5263, i_park_ua -23.86, wake_ns 30, vd_peak_v 2.557, vdg_peak_v 2.044, vgs_peak_v 1.456, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5274, t_threshold 6.769e-08, vth_switch_v 0.5632, park_margin_mv 35.87 |
| wake | fast_hot | seed=6 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5268, i_park_ua -25.77, wake_ns 30, vd_peak_v 2.549, vdg_peak_v 2.035, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5279, t_threshold 6.782e-08, vth_switch_v 0.5637, park_margin_mv 35.89 |
| wake | fast_hot | seed=7 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5267, i_park_ua -25.15, wake_ns 30, vd_peak_v 2.558, vdg_peak_v 2.044, vgs_peak_v 1.456, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5278, t_threshold 6.804e-08, vth_switch_v 0.5646, park_margin_mv 36.85 |
| wake | fast_hot | seed=8 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5272, i_park_ua -24.17, wake_ns 30, vd_peak_v 2.567, vdg_peak_v 2.053, vgs_peak_v 1.458, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5282, t_threshold 6.782e-08, vth_switch_v 0.5637, park_margin_mv 35.52 |
| wake | fast_hot | seed=9 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5268, i_park_ua -25.32, wake_ns 30, vd_peak_v 2.555, vdg_peak_v 2.042, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5279, t_threshold 6.764e-08, vth_switch_v 0.563, park_margin_mv 35.19 |
| wake | fast_hot | seed=10 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5265, i_park_ua -25.8, wake_ns 30, vd_peak_v 2.562, vdg_peak_v 2.048, vgs_peak_v 1.457, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5275, t_threshold 6.769e-08, vth_switch_v 0.5632, park_margin_mv 35.7 |

## Park margin at the first drive edge

Over 54 wake runs the park margin is 33.5 mV (wake fast_hot seed=4) to 67.5 mV (wake slow_hot en_delay=5n), against the window of 20 to 80 mV.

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
- pa ff_cold: source stepping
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
- reset ff_cold reset_phase=0: source stepping
- wake ff_cold stop_phase=1: dynamic gmin stepping
- reset ff_cold reset_phase=1: source stepping
- wake ff_cold stop_phase=2: dynamic gmin stepping
- reset ff_cold reset_phase=2: source stepping
- wake ff_cold stop_phase=3: dynamic gmin stepping
- reset ff_cold reset_phase=3: source stepping
- wake ff_cold stop_phase=4: dynamic gmin stepping
- reset ff_cold reset_phase=4: source stepping
- wake ff_cold stop_phase=5: dynamic gmin stepping
- reset ff_cold reset_phase=5: source stepping
- wake ff_cold stop_phase=6: dynamic gmin stepping
- reset ff_cold reset_phase=6: source stepping
- wake ff_cold stop_phase=7: dynamic gmin stepping
- reset ff_cold reset_phase=7: source stepping
- wake typ seed=1: dynamic gmin stepping
- wake typ seed=2: dynamic gmin stepping
- wake typ seed=3: dynamic gmin stepping
- wake typ seed=4: dynamic gmin stepping
- wake typ seed=5: dynamic gmin stepping
- wake typ seed=6: dynamic gmin stepping
- wake typ seed=7: dynamic gmin stepping
- wake typ seed=8: dynamic gmin stepping
- wake typ seed=9: source stepping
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

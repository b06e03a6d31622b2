# Corner and crossing runs, extracted core

Written by scripts/corners.tcl (make pex) on commit b5f6a91. Every figure is from the extracted core (build/gds/pa_core.gds, Magic, capacitance only) with the rest of the PA as schematic, simulated by ngspice.
Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | t_rise 1.031e-07, vd_turn 0.9788, t_fall 1.036e-07, vd_on 0.07079, pout_dbm 13.07, de_pct 59.57, pae_pct 40.77, pdc_mw 49.76, hd2_dbc -35.62, vd_peak_v 2.502, vdg_peak_v 1.865, vd_turnon_v 0.9919, vd_on_max_v 0.07114 |
| wake | typ |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6101, i_park_ua -39.35, wake_ns 30, vd_peak_v 2.57, vdg_peak_v 1.956, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6291, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 43.37 |
| pa | slow_hot |  | t_rise 1.032e-07, vd_turn 0.6963, t_fall 1.037e-07, vd_on 0.1611, pout_dbm 11.86, de_pct 54.45, pae_pct 33.61, pdc_mw 45.68, hd2_dbc -34.12, vd_peak_v 2.383, vdg_peak_v 1.723, vd_turnon_v 0.6963, vd_on_max_v 0.1615 |
| wake | slow_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4249, i_park_ua -15.87, wake_ns 32.22, vd_peak_v 2.395, vdg_peak_v 1.748, t_park_en 4.379e-08, t_drive 6.426e-08, vb_drive_v 0.6298, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 79.41 |
| pa | slow_cold |  | t_rise 1.032e-07, vd_turn 0.6338, t_fall 1.037e-07, vd_on 0.09593, pout_dbm 12.46, de_pct 57.95, pae_pct 34.37, pdc_mw 51.24, hd2_dbc -33.71, vd_peak_v 2.504, vdg_peak_v 1.772, vd_turnon_v 0.6338, vd_on_max_v 0.09593 |
| wake | slow_cold |  | FAILED: child process exited abnormally |
| pa | fast_hot |  | t_rise 1.03e-07, vd_turn 1.374, t_fall 1.036e-07, vd_on 0.04817, pout_dbm 13.4, de_pct 59.53, pae_pct 39.83, pdc_mw 54.92, hd2_dbc -35.64, vd_peak_v 2.478, vdg_peak_v 1.946, vd_turnon_v 1.377, vd_on_max_v 0.04852 |
| wake | fast_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5366, i_park_ua -50.15, wake_ns 30, vd_peak_v 2.479, vdg_peak_v 1.948, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5425, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.11 |
| pa | ff_cold |  | t_rise 1.03e-07, vd_turn 1.365, t_fall 1.036e-07, vd_on 0.01947, pout_dbm 13.88, de_pct 63.02, pae_pct 42.55, pdc_mw 57.4, hd2_dbc -35.32, vd_peak_v 2.569, vdg_peak_v 1.966, vd_turnon_v 1.365, vd_on_max_v 0.0201 |
| wake | ff_cold |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5967, i_park_ua -53.94, wake_ns 30, vd_peak_v 2.569, vdg_peak_v 1.966, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5994, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.36 |
| pa | ff_hot_low |  | t_rise 1.031e-07, vd_turn 1.209, t_fall 1.036e-07, vd_on 0.0628, pout_dbm 12.29, de_pct 59.02, pae_pct 39.3, pdc_mw 43.09, hd2_dbc -35.79, vd_peak_v 2.193, vdg_peak_v 1.669, vd_turnon_v 1.214, vd_on_max_v 0.06425 |
| wake | ff_hot_low |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5274, i_park_ua -45.31, wake_ns 30, vd_peak_v 2.194, vdg_peak_v 1.67, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5367, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 29.18 |
| pa | ss_hot_typcap |  | t_rise 1.032e-07, vd_turn 0.9074, t_fall 1.037e-07, vd_on 0.1422, pout_dbm 12.1, de_pct 56.59, pae_pct 36.81, pdc_mw 44.02, hd2_dbc -35.84, vd_peak_v 2.283, vdg_peak_v 1.625, vd_turnon_v 0.9078, vd_on_max_v 0.144 |
| wake | ss_hot_typcap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4639, i_park_ua -16.81, wake_ns 32.22, vd_peak_v 2.283, vdg_peak_v 1.625, t_park_en 4.379e-08, t_drive 6.425e-08, vb_drive_v 0.6447, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 64.57 |
| pa | ff_hot_wcscap |  | t_rise 1.03e-07, vd_turn 0.8746, t_fall 1.036e-07, vd_on 0.06896, pout_dbm 13.13, de_pct 56.58, pae_pct 37.95, pdc_mw 54.15, hd2_dbc -34.29, vd_peak_v 2.726, vdg_peak_v 2.198, vd_turnon_v 0.884, vd_on_max_v 0.07026 |
| wake | ff_hot_wcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5099, i_park_ua -51.18, wake_ns 30, vd_peak_v 2.727, vdg_peak_v 2.198, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5253, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 38.4 |
| pa | ss_hot_bcscap |  | t_rise 1.032e-07, vd_turn 1.115, t_fall 1.037e-07, vd_on 0.1249, pout_dbm 12.13, de_pct 58.36, pae_pct 39.7, pdc_mw 41.07, hd2_dbc -35.73, vd_peak_v 2.178, vdg_peak_v 1.525, vd_turnon_v 1.118, vd_on_max_v 0.1253 |
| wake | ss_hot_bcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4926, i_park_ua -17.75, wake_ns 32.22, vd_peak_v 2.178, vdg_peak_v 1.525, t_park_en 4.379e-08, t_drive 6.425e-08, vb_drive_v 0.6557, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 53.51 |
| pdown | fast_hot |  | idd_off_ua 0.1712, idd_off_vddpa_ua 0.01831, idd_off_vddd_ua 0.1529 |
| pdown | ff_hot_low |  | idd_off_ua 0.1617, idd_off_vddpa_ua 0.01757, idd_off_vddd_ua 0.1442 |
| wake | fast_hot | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5366, i_park_ua -50.15, wake_ns 30, vd_peak_v 2.479, vdg_peak_v 1.948, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5425, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.11 |
| reset | fast_hot | reset_phase=0 | vd_peak_v 2.479, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.4 |
| wake | fast_hot | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5366, i_park_ua -50.15, wake_ns 30, vd_peak_v 2.479, vdg_peak_v 1.948, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5425, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.11 |
| reset | fast_hot | reset_phase=1 | vd_peak_v 2.479, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.4 |
| wake | fast_hot | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5366, i_park_ua -50.15, wake_ns 30, vd_peak_v 2.479, vdg_peak_v 1.948, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5425, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.11 |
| reset | fast_hot | reset_phase=2 | vd_peak_v 2.479, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.39 |
| wake | fast_hot | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5366, i_park_ua -50.15, wake_ns 30, vd_peak_v 2.479, vdg_peak_v 1.948, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5425, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.11 |
| reset | fast_hot | reset_phase=3 | vd_peak_v 2.479, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.4 |
| wake | fast_hot | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5366, i_park_ua -50.15, wake_ns 30, vd_peak_v 2.479, vdg_peak_v 1.948, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5425, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.11 |
| reset | fast_hot | reset_phase=4 | vd_peak_v 2.479, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.4 |
| wake | fast_hot | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5366, i_park_ua -50.15, wake_ns 30, vd_peak_v 2.479, vdg_peak_v 1.948, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5425, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.11 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.479, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.4 |
| wake | fast_hot | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5366, i_park_ua -50.15, wake_ns 30, vd_peak_v 2.479, vdg_peak_v 1.948, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5425, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.11 |
| reset | fast_hot | reset_phase=6 | vd_peak_v 2.479, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.39 |
| wake | fast_hot | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5366, i_park_ua -50.15, wake_ns 30, vd_peak_v 2.479, vdg_peak_v 1.948, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5425, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.11 |
| reset | fast_hot | reset_phase=7 | vd_peak_v 2.479, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.4 |
| wake | ff_cold | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5967, i_park_ua -53.94, wake_ns 30, vd_peak_v 2.569, vdg_peak_v 1.966, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5994, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.36 |
| reset | ff_cold | reset_phase=0 | vd_peak_v 2.569, vdg_peak_v 1.966, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5967, i_park_ua -53.94, wake_ns 30, vd_peak_v 2.569, vdg_peak_v 1.966, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5994, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.36 |
| reset | ff_cold | reset_phase=1 | vd_peak_v 2.569, vdg_peak_v 1.966, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5967, i_park_ua -53.94, wake_ns 30, vd_peak_v 2.569, vdg_peak_v 1.966, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5994, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.36 |
| reset | ff_cold | reset_phase=2 | vd_peak_v 2.569, vdg_peak_v 1.966, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5967, i_park_ua -53.94, wake_ns 30, vd_peak_v 2.569, vdg_peak_v 2.006, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5994, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.36 |
| reset | ff_cold | reset_phase=3 | vd_peak_v 2.569, vdg_peak_v 1.966, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5967, i_park_ua -53.94, wake_ns 30, vd_peak_v 2.653, vdg_peak_v 2.084, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5994, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.36 |
| reset | ff_cold | reset_phase=4 | vd_peak_v 2.63, vdg_peak_v 2.066, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5967, i_park_ua -53.94, wake_ns 30, vd_peak_v 2.699, vdg_peak_v 2.116, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5994, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.36 |
| reset | ff_cold | reset_phase=5 | vd_peak_v 2.696, vdg_peak_v 2.118, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5967, i_park_ua -53.94, wake_ns 30, vd_peak_v 2.591, vdg_peak_v 1.966, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5994, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.36 |
| reset | ff_cold | reset_phase=6 | vd_peak_v 2.649, vdg_peak_v 2.039, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5967, i_park_ua -53.94, wake_ns 30, vd_peak_v 2.569, vdg_peak_v 1.966, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5994, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.36 |
| reset | ff_cold | reset_phase=7 | vd_peak_v 2.569, vdg_peak_v 1.966, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.86 |

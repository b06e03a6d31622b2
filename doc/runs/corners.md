# Corner and crossing runs

Written by scripts/corners.tcl (make corners) on commit b5f6a91. Every figure is from the schematic, simulated by ngspice.
Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | t_rise 1.031e-07, vd_turn 1.096, t_fall 1.036e-07, vd_on 0.05401, pout_dbm 13.03, de_pct 57.32, pae_pct 40.04, pdc_mw 50.2, hd2_dbc -35.43, vd_peak_v 2.545, vdg_peak_v 1.904, vd_turnon_v 1.106, vd_on_max_v 0.05454 |
| wake | typ |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6116, i_park_ua -39.95, wake_ns 30, vd_peak_v 2.545, vdg_peak_v 1.904, t_park_en 4.379e-08, t_drive 6.41e-08, vb_drive_v 0.6293, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 43.19 |
| pa | slow_hot |  | t_rise 1.032e-07, vd_turn 0.7598, t_fall 1.037e-07, vd_on 0.1183, pout_dbm 11.88, de_pct 52.42, pae_pct 33.43, pdc_mw 46.06, hd2_dbc -33.7, vd_peak_v 2.438, vdg_peak_v 1.776, vd_turnon_v 0.7611, vd_on_max_v 0.1186 |
| wake | slow_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4314, i_park_ua -15.67, wake_ns 32.22, vd_peak_v 2.439, vdg_peak_v 1.776, t_park_en 4.379e-08, t_drive 6.426e-08, vb_drive_v 0.6316, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 77.64 |
| pa | slow_cold |  | FAILED: child process exited abnormally |
| wake | slow_cold |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5105, i_park_ua -13.56, wake_ns 32.22, vd_peak_v 2.573, vdg_peak_v 1.833, t_park_en 4.379e-08, t_drive 6.423e-08, vb_drive_v 0.7066, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 72.12 |
| pa | fast_hot |  | t_rise 1.03e-07, vd_turn 1.462, t_fall 1.036e-07, vd_on 0.04287, pout_dbm 13.32, de_pct 57.56, pae_pct 39.18, pdc_mw 54.82, hd2_dbc -35.59, vd_peak_v 2.512, vdg_peak_v 1.98, vd_turnon_v 1.47, vd_on_max_v 0.04439 |
| wake | fast_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5369, i_park_ua -50.78, wake_ns 30, vd_peak_v 2.513, vdg_peak_v 1.981, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5426, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.02 |
| pa | ff_cold |  | t_rise 1.03e-07, vd_turn 1.495, t_fall 1.036e-07, vd_on 0.01913, pout_dbm 13.81, de_pct 60.84, pae_pct 41.87, pdc_mw 57.38, hd2_dbc -35.33, vd_peak_v 2.601, vdg_peak_v 1.997, vd_turnon_v 1.502, vd_on_max_v 0.01954 |
| wake | ff_cold |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5969, i_park_ua -55, wake_ns 30, vd_peak_v 2.601, vdg_peak_v 1.997, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5995, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.3 |
| pa | ff_hot_low |  | t_rise 1.031e-07, vd_turn 1.284, t_fall 1.036e-07, vd_on 0.05166, pout_dbm 12.23, de_pct 57.07, pae_pct 38.81, pdc_mw 42.99, hd2_dbc -35.65, vd_peak_v 2.227, vdg_peak_v 1.7, vd_turnon_v 1.291, vd_on_max_v 0.05279 |
| wake | ff_hot_low |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5279, i_park_ua -46.05, wake_ns 30, vd_peak_v 2.227, vdg_peak_v 1.7, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5368, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 29.07 |
| pa | ss_hot_typcap |  | t_rise 1.032e-07, vd_turn 0.9802, t_fall 1.037e-07, vd_on 0.1064, pout_dbm 12.1, de_pct 54.85, pae_pct 36.99, pdc_mw 43.8, hd2_dbc -35.43, vd_peak_v 2.334, vdg_peak_v 1.671, vd_turnon_v 0.9819, vd_on_max_v 0.1072 |
| wake | ss_hot_typcap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4672, i_park_ua -16.85, wake_ns 32.22, vd_peak_v 2.334, vdg_peak_v 1.671, t_park_en 4.379e-08, t_drive 6.425e-08, vb_drive_v 0.6456, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 63.6 |
| pa | ff_hot_wcscap |  | t_rise 1.03e-07, vd_turn 0.9668, t_fall 1.036e-07, vd_on 0.05867, pout_dbm 13.09, de_pct 53.75, pae_pct 37.07, pdc_mw 54.87, hd2_dbc -34.07, vd_peak_v 2.773, vdg_peak_v 2.241, vd_turnon_v 0.9783, vd_on_max_v 0.05999 |
| wake | ff_hot_wcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5106, i_park_ua -51.88, wake_ns 30, vd_peak_v 2.773, vdg_peak_v 2.241, t_park_en 4.379e-08, t_drive 6.399e-08, vb_drive_v 0.5255, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 38.21 |
| pa | ss_hot_bcscap |  | t_rise 1.032e-07, vd_turn 1.188, t_fall 1.037e-07, vd_on 0.09257, pout_dbm 12.12, de_pct 57, pae_pct 39.88, pdc_mw 40.79, hd2_dbc -35.34, vd_peak_v 2.224, vdg_peak_v 1.57, vd_turnon_v 1.191, vd_on_max_v 0.09315 |
| wake | ss_hot_bcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4858, i_park_ua -17.48, wake_ns 32.22, vd_peak_v 2.224, vdg_peak_v 1.57, t_park_en 4.379e-08, t_drive 6.425e-08, vb_drive_v 0.656, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 53.26 |
| pdown | fast_hot |  | idd_off_ua 0.1693, idd_off_vddpa_ua 0.01831, idd_off_vddd_ua 0.151 |
| pdown | ff_hot_low |  | idd_off_ua 0.1607, idd_off_vddpa_ua 0.01757, idd_off_vddd_ua 0.1431 |
| wake | fast_hot | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5369, i_park_ua -50.78, wake_ns 30, vd_peak_v 2.513, vdg_peak_v 1.981, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5426, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.02 |
| reset | fast_hot | reset_phase=0 | vd_peak_v 2.513, vdg_peak_v 1.981, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.32 |
| wake | fast_hot | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5369, i_park_ua -50.78, wake_ns 30, vd_peak_v 2.513, vdg_peak_v 1.981, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5426, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.02 |
| reset | fast_hot | reset_phase=1 | vd_peak_v 2.513, vdg_peak_v 1.981, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.31 |
| wake | fast_hot | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5369, i_park_ua -50.78, wake_ns 30, vd_peak_v 2.513, vdg_peak_v 1.981, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5426, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.02 |
| reset | fast_hot | reset_phase=2 | vd_peak_v 2.513, vdg_peak_v 1.981, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.31 |
| wake | fast_hot | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5369, i_park_ua -50.78, wake_ns 30, vd_peak_v 2.513, vdg_peak_v 1.981, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5426, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.02 |
| reset | fast_hot | reset_phase=3 | vd_peak_v 2.513, vdg_peak_v 1.981, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.31 |
| wake | fast_hot | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5369, i_park_ua -50.78, wake_ns 30, vd_peak_v 2.513, vdg_peak_v 1.981, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5426, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.02 |
| reset | fast_hot | reset_phase=4 | vd_peak_v 2.513, vdg_peak_v 1.981, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.32 |
| wake | fast_hot | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5369, i_park_ua -50.78, wake_ns 30, vd_peak_v 2.513, vdg_peak_v 1.981, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5426, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.02 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.513, vdg_peak_v 1.981, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.31 |
| wake | fast_hot | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5369, i_park_ua -50.78, wake_ns 30, vd_peak_v 2.513, vdg_peak_v 1.981, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5426, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.02 |
| reset | fast_hot | reset_phase=6 | vd_peak_v 2.513, vdg_peak_v 1.981, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.31 |
| wake | fast_hot | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5369, i_park_ua -50.78, wake_ns 30, vd_peak_v 2.513, vdg_peak_v 1.981, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5426, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.02 |
| reset | fast_hot | reset_phase=7 | vd_peak_v 2.513, vdg_peak_v 1.981, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.31 |
| wake | ff_cold | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5969, i_park_ua -55, wake_ns 30, vd_peak_v 2.601, vdg_peak_v 1.997, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5995, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.3 |
| reset | ff_cold | reset_phase=0 | vd_peak_v 2.601, vdg_peak_v 1.997, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.79 |
| wake | ff_cold | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5969, i_park_ua -55, wake_ns 30, vd_peak_v 2.601, vdg_peak_v 1.997, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5995, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.3 |
| reset | ff_cold | reset_phase=1 | vd_peak_v 2.601, vdg_peak_v 1.997, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.79 |
| wake | ff_cold | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5969, i_park_ua -55, wake_ns 30, vd_peak_v 2.601, vdg_peak_v 1.997, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5995, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.3 |
| reset | ff_cold | reset_phase=2 | vd_peak_v 2.601, vdg_peak_v 1.997, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.79 |
| wake | ff_cold | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5969, i_park_ua -55, wake_ns 30, vd_peak_v 2.634, vdg_peak_v 2.05, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5995, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.3 |
| reset | ff_cold | reset_phase=3 | vd_peak_v 2.618, vdg_peak_v 2.039, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.79 |
| wake | ff_cold | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5969, i_park_ua -55, wake_ns 30, vd_peak_v 2.684, vdg_peak_v 2.086, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5995, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.3 |
| reset | ff_cold | reset_phase=4 | vd_peak_v 2.675, vdg_peak_v 2.081, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.79 |
| wake | ff_cold | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5969, i_park_ua -55, wake_ns 30, vd_peak_v 2.601, vdg_peak_v 1.997, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5995, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.3 |
| reset | ff_cold | reset_phase=5 | vd_peak_v 2.641, vdg_peak_v 2.023, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.79 |
| wake | ff_cold | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5969, i_park_ua -55, wake_ns 30, vd_peak_v 2.601, vdg_peak_v 1.997, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5995, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.3 |
| reset | ff_cold | reset_phase=6 | vd_peak_v 2.601, vdg_peak_v 1.997, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.79 |
| wake | ff_cold | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5969, i_park_ua -55, wake_ns 30, vd_peak_v 2.601, vdg_peak_v 1.997, t_park_en 4.379e-08, t_drive 6.398e-08, vb_drive_v 0.5995, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 34.3 |
| reset | ff_cold | reset_phase=7 | vd_peak_v 2.601, vdg_peak_v 1.997, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.79 |

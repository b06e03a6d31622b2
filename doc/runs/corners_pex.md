# Corner and crossing runs, extracted core

Written by scripts/corners.tcl (make pex) on commit 8aba4b9 with uncommitted changes. Every figure is from the extracted core (build/gds/pa_core.gds, Magic, capacitance only) with the rest of the PA as schematic, simulated by ngspice.
Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | t_rise 1.031e-07, vd_turn 0.9754, t_fall 1.036e-07, vd_on 0.06999, pout_dbm 13.08, de_pct 58.79, pae_pct 40.46, pdc_mw 50.24, hd2_dbc -35.62, vd_peak_v 2.504, vdg_peak_v 1.854, vd_turnon_v 0.9826, vd_on_max_v 0.07031 |
| wake | typ |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6291, i_park_ua -39.82, wake_ns 31.11, vd_peak_v 2.575, vdg_peak_v 1.953, t_drive 6.41e-08, vb_drive_v 0.6431, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 29.4 |
| pa | slow_hot |  | t_rise 1.032e-07, vd_turn 0.6853, t_fall 1.037e-07, vd_on 0.1542, pout_dbm 11.88, de_pct 53.98, pae_pct 33.55, pdc_mw 45.9, hd2_dbc -34.11, vd_peak_v 2.385, vdg_peak_v 1.715, vd_turnon_v 0.6882, vd_on_max_v 0.1559 |
| wake | slow_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4326, i_park_ua -16.02, wake_ns 32.22, vd_peak_v 2.399, vdg_peak_v 1.745, t_drive 4.417e-10, vb_drive_v 2.882e-06, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 709.2 |
| pa | slow_cold |  | t_rise 1.032e-07, vd_turn 0.6202, t_fall 1.037e-07, vd_on 0.09195, pout_dbm 12.46, de_pct 57.16, pae_pct 34.2, pdc_mw 51.5, hd2_dbc -33.72, vd_peak_v 2.504, vdg_peak_v 1.762, vd_turnon_v 0.6202, vd_on_max_v 0.09344 |
| wake | slow_cold |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.513, i_park_ua -14.05, wake_ns 32.22, vd_peak_v 2.643, vdg_peak_v 1.901, t_drive 6.423e-08, vb_drive_v 0.7221, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 56.59 |
| pa | fast_hot |  | t_rise 1.03e-07, vd_turn 1.36, t_fall 1.036e-07, vd_on 0.0481, pout_dbm 13.41, de_pct 58.65, pae_pct 39.44, pdc_mw 55.56, hd2_dbc -35.63, vd_peak_v 2.477, vdg_peak_v 1.933, vd_turnon_v 1.372, vd_on_max_v 0.04814 |
| wake | fast_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5527, i_park_ua -50.08, wake_ns 30, vd_peak_v 2.478, vdg_peak_v 1.934, t_drive 6.398e-08, vb_drive_v 0.5571, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 6.569 |
| pa | ff_cold |  | t_rise 1.03e-07, vd_turn 1.34, t_fall 1.036e-07, vd_on 0.0198, pout_dbm 13.88, de_pct 61.75, pae_pct 41.92, pdc_mw 58.23, hd2_dbc -35.33, vd_peak_v 2.566, vdg_peak_v 1.948, vd_turnon_v 1.357, vd_on_max_v 0.0203 |
| wake | ff_cold |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.613, i_park_ua -54.47, wake_ns 30, vd_peak_v 2.566, vdg_peak_v 1.948, t_drive 6.398e-08, vb_drive_v 0.615, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 18.73 |
| pa | ff_hot_low |  | t_rise 1.031e-07, vd_turn 1.197, t_fall 1.036e-07, vd_on 0.06336, pout_dbm 12.3, de_pct 58.35, pae_pct 39.01, pdc_mw 43.53, hd2_dbc -35.76, vd_peak_v 2.194, vdg_peak_v 1.659, vd_turnon_v 1.208, vd_on_max_v 0.06358 |
| wake | ff_hot_low |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5421, i_park_ua -45.75, wake_ns 30, vd_peak_v 2.194, vdg_peak_v 1.66, t_drive 6.404e-08, vb_drive_v 0.549, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 16.9 |
| pa | ss_hot_typcap |  | t_rise 1.032e-07, vd_turn 0.8963, t_fall 1.037e-07, vd_on 0.14, pout_dbm 12.11, de_pct 56.16, pae_pct 36.79, pdc_mw 44.21, hd2_dbc -35.82, vd_peak_v 2.286, vdg_peak_v 1.618, vd_turnon_v 0.9045, vd_on_max_v 0.1414 |
| wake | ss_hot_typcap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4724, i_park_ua -16.92, wake_ns 32.22, vd_peak_v 2.286, vdg_peak_v 1.618, t_drive 6.425e-08, vb_drive_v 0.6591, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 50.15 |
| pa | ff_hot_wcscap |  | t_rise 1.03e-07, vd_turn 0.8751, t_fall 1.036e-07, vd_on 0.06824, pout_dbm 13.14, de_pct 55.77, pae_pct 37.56, pdc_mw 54.77, hd2_dbc -34.3, vd_peak_v 2.728, vdg_peak_v 2.187, vd_turnon_v 0.8821, vd_on_max_v 0.06977 |
| wake | ff_hot_wcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5315, i_park_ua -51.58, wake_ns 30, vd_peak_v 2.729, vdg_peak_v 2.188, t_drive 6.399e-08, vb_drive_v 0.5424, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 21.23 |
| pa | ss_hot_bcscap |  | t_rise 1.032e-07, vd_turn 1.112, t_fall 1.037e-07, vd_on 0.1231, pout_dbm 12.14, de_pct 58.02, pae_pct 39.57, pdc_mw 41.37, hd2_dbc -35.7, vd_peak_v 2.18, vdg_peak_v 1.52, vd_turnon_v 1.112, vd_on_max_v 0.1234 |
| wake | ss_hot_bcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4999, i_park_ua -17.78, wake_ns 32.22, vd_peak_v 2.18, vdg_peak_v 1.52, t_drive 4.391e-10, vb_drive_v 3.302e-06, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 709.2 |
| pdown | fast_hot |  | idd_off_ua 0.1714, idd_off_vddpa_ua 0.01832, idd_off_vddd_ua 0.153 |
| pdown | ff_hot_low |  | idd_off_ua 0.1619, idd_off_vddpa_ua 0.01758, idd_off_vddd_ua 0.1443 |
| wake | fast_hot | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5527, i_park_ua -50.08, wake_ns 30, vd_peak_v 2.478, vdg_peak_v 1.934, t_drive 6.398e-08, vb_drive_v 0.5571, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 6.569 |
| reset | fast_hot | reset_phase=0 | vd_peak_v 2.478, vdg_peak_v 1.934, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.41 |
| wake | fast_hot | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5527, i_park_ua -50.08, wake_ns 30, vd_peak_v 2.478, vdg_peak_v 1.934, t_drive 6.398e-08, vb_drive_v 0.5571, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 6.569 |
| reset | fast_hot | reset_phase=1 | vd_peak_v 2.478, vdg_peak_v 1.934, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.41 |
| wake | fast_hot | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5527, i_park_ua -50.08, wake_ns 30, vd_peak_v 2.478, vdg_peak_v 1.934, t_drive 6.398e-08, vb_drive_v 0.5571, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 6.569 |
| reset | fast_hot | reset_phase=2 | vd_peak_v 2.478, vdg_peak_v 1.934, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.4 |
| wake | fast_hot | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5527, i_park_ua -50.08, wake_ns 30, vd_peak_v 2.478, vdg_peak_v 1.934, t_drive 6.398e-08, vb_drive_v 0.5571, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 6.569 |
| reset | fast_hot | reset_phase=3 | vd_peak_v 2.478, vdg_peak_v 1.934, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.41 |
| wake | fast_hot | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5527, i_park_ua -50.08, wake_ns 30, vd_peak_v 2.478, vdg_peak_v 1.934, t_drive 6.398e-08, vb_drive_v 0.5571, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 6.569 |
| reset | fast_hot | reset_phase=4 | vd_peak_v 2.478, vdg_peak_v 1.934, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.41 |
| wake | fast_hot | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5527, i_park_ua -50.08, wake_ns 30, vd_peak_v 2.478, vdg_peak_v 1.934, t_drive 6.398e-08, vb_drive_v 0.5571, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 6.569 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.478, vdg_peak_v 1.934, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.41 |
| wake | fast_hot | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5527, i_park_ua -50.08, wake_ns 30, vd_peak_v 2.478, vdg_peak_v 1.934, t_drive 6.398e-08, vb_drive_v 0.5571, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 6.569 |
| reset | fast_hot | reset_phase=6 | vd_peak_v 2.478, vdg_peak_v 1.934, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.4 |
| wake | fast_hot | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5527, i_park_ua -50.08, wake_ns 30, vd_peak_v 2.478, vdg_peak_v 1.934, t_drive 6.398e-08, vb_drive_v 0.5571, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 6.569 |
| reset | fast_hot | reset_phase=7 | vd_peak_v 2.478, vdg_peak_v 1.934, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.41 |
| wake | ff_cold | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.613, i_park_ua -54.47, wake_ns 30, vd_peak_v 2.566, vdg_peak_v 1.948, t_drive 6.398e-08, vb_drive_v 0.615, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 18.73 |
| reset | ff_cold | reset_phase=0 | vd_peak_v 2.566, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.613, i_park_ua -54.47, wake_ns 30, vd_peak_v 2.566, vdg_peak_v 1.948, t_drive 6.398e-08, vb_drive_v 0.615, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 18.73 |
| reset | ff_cold | reset_phase=1 | vd_peak_v 2.566, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.613, i_park_ua -54.47, wake_ns 30, vd_peak_v 2.566, vdg_peak_v 1.948, t_drive 6.398e-08, vb_drive_v 0.615, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 18.73 |
| reset | ff_cold | reset_phase=2 | vd_peak_v 2.566, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.613, i_park_ua -54.47, wake_ns 30, vd_peak_v 2.603, vdg_peak_v 2.036, t_drive 6.398e-08, vb_drive_v 0.615, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 18.73 |
| reset | ff_cold | reset_phase=3 | vd_peak_v 2.566, vdg_peak_v 1.998, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.613, i_park_ua -54.47, wake_ns 30, vd_peak_v 2.671, vdg_peak_v 2.094, t_drive 6.398e-08, vb_drive_v 0.615, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 18.73 |
| reset | ff_cold | reset_phase=4 | vd_peak_v 2.653, vdg_peak_v 2.08, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.613, i_park_ua -54.47, wake_ns 30, vd_peak_v 2.71, vdg_peak_v 2.117, t_drive 6.398e-08, vb_drive_v 0.615, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 18.73 |
| reset | ff_cold | reset_phase=5 | vd_peak_v 2.708, vdg_peak_v 2.121, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.613, i_park_ua -54.47, wake_ns 30, vd_peak_v 2.591, vdg_peak_v 1.955, t_drive 6.398e-08, vb_drive_v 0.615, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 18.73 |
| reset | ff_cold | reset_phase=6 | vd_peak_v 2.655, vdg_peak_v 2.039, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.86 |
| wake | ff_cold | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.613, i_park_ua -54.47, wake_ns 30, vd_peak_v 2.566, vdg_peak_v 1.948, t_drive 6.398e-08, vb_drive_v 0.615, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 18.73 |
| reset | ff_cold | reset_phase=7 | vd_peak_v 2.566, vdg_peak_v 1.948, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.86 |

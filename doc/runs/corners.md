# Corner and crossing runs

Written by scripts/corners.tcl (make corners) on commit 01caf10. Every figure is from the schematic, simulated by ngspice.
Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | t_fall 1.036e-07, vd_on 0.05792, pout_dbm 13.28, de_pct 54.7, pae_pct 39.1, pdc_mw 54.38, hd2_dbc -38.71, vd_peak_v 2.323, vdg_peak_v 1.678, vd_on_max_v 0.05799 |
| wake | typ |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6302, wake_ns 30, i_park_ua -39.5, vd_peak_v 2.979, vdg_peak_v 2.337 |
| pa | slow_hot |  | t_fall 1.037e-07, vd_on 0.1246, pout_dbm 12.08, de_pct 50.74, pae_pct 33.09, pdc_mw 48.79, hd2_dbc -36.51, vd_peak_v 2.246, vdg_peak_v 1.58, vd_on_max_v 0.1248 |
| wake | slow_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.44, wake_ns 32.22, i_park_ua -15.69, vd_peak_v 2.711, vdg_peak_v 2.051 |
| pa | slow_cold |  | t_fall 1.037e-07, vd_on 0.07225, pout_dbm 12.75, de_pct 54.01, pae_pct 34.32, pdc_mw 54.79, hd2_dbc -36.05, vd_peak_v 2.361, vdg_peak_v 1.621, vd_on_max_v 0.07278 |
| wake | slow_cold |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5189, wake_ns 33.33, i_park_ua -12.46, vd_peak_v 3.057, vdg_peak_v 2.305 |
| pa | fast_hot |  | t_fall 1.036e-07, vd_on 0.04724, pout_dbm 13.46, de_pct 54.58, pae_pct 37.68, pdc_mw 58.88, hd2_dbc -39.56, vd_peak_v 2.273, vdg_peak_v 1.746, vd_on_max_v 0.04744 |
| wake | fast_hot |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5527, wake_ns 28.89, i_park_ua -41.85, vd_peak_v 2.369, vdg_peak_v 1.773 |
| pa | ff_cold |  | t_fall 1.036e-07, vd_on 0.02102, pout_dbm 14.02, de_pct 57.93, pae_pct 40.5, pdc_mw 62.31, hd2_dbc -39, vd_peak_v 2.366, vdg_peak_v 1.764, vd_on_max_v 0.02168 |
| wake | ff_cold |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6131, wake_ns 30, i_park_ua -49.71, vd_peak_v 2.967, vdg_peak_v 2.329 |
| pa | ff_hot_low |  | t_fall 1.036e-07, vd_on 0.05516, pout_dbm 12.36, de_pct 53.88, pae_pct 37.29, pdc_mw 46.13, hd2_dbc -39.75, vd_peak_v 2.012, vdg_peak_v 1.49, vd_on_max_v 0.05536 |
| wake | ff_hot_low |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5424, wake_ns 28.89, i_park_ua -41.92, vd_peak_v 2.209, vdg_peak_v 1.689 |
| pa | ss_hot_typcap |  | t_fall 1.037e-07, vd_on 0.1112, pout_dbm 12.25, de_pct 52.5, pae_pct 36.1, pdc_mw 46.46, hd2_dbc -38.82, vd_peak_v 2.129, vdg_peak_v 1.47, vd_on_max_v 0.1114 |
| wake | ss_hot_typcap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4771, wake_ns 33.33, i_park_ua -16.7, vd_peak_v 2.685, vdg_peak_v 2.02 |
| pa | ff_hot_wcscap |  | t_fall 1.036e-07, vd_on 0.06541, pout_dbm 13.37, de_pct 51.78, pae_pct 36.54, pdc_mw 59.47, hd2_dbc -36.83, vd_peak_v 2.552, vdg_peak_v 2.012, vd_on_max_v 0.06642 |
| wake | ff_hot_wcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5318, wake_ns 30, i_park_ua -46.04, vd_peak_v 2.647, vdg_peak_v 2.042 |
| pa | ss_hot_bcscap |  | t_fall 1.037e-07, vd_on 0.0958, pout_dbm 12.18, de_pct 53.92, pae_pct 38.33, pdc_mw 43.11, hd2_dbc -39.59, vd_peak_v 2.008, vdg_peak_v 1.364, vd_on_max_v 0.09626 |
| wake | ss_hot_bcscap |  | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.4956, wake_ns 32.22, i_park_ua -17.6, vd_peak_v 2.525, vdg_peak_v 1.86 |
| pdown | fast_hot |  | idd_off_ua 0.1695, idd_off_vddpa_ua 0.01831, idd_off_vddd_ua 0.1512 |
| pdown | ff_hot_low |  | idd_off_ua 0.1604, idd_off_vddpa_ua 0.01757, idd_off_vddd_ua 0.1429 |
| wake | fast_hot | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5527, wake_ns 28.89, i_park_ua -41.85, vd_peak_v 2.369, vdg_peak_v 1.773 |
| reset | fast_hot | reset_phase=0 | vd_peak_v 2.371, vdg_peak_v 1.8, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.49 |
| wake | fast_hot | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5527, wake_ns 28.89, i_park_ua -41.85, vd_peak_v 2.348, vdg_peak_v 1.746 |
| reset | fast_hot | reset_phase=1 | vd_peak_v 2.355, vdg_peak_v 1.752, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.49 |
| wake | fast_hot | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5527, wake_ns 28.89, i_park_ua -41.85, vd_peak_v 2.334, vdg_peak_v 1.746 |
| reset | fast_hot | reset_phase=2 | vd_peak_v 2.339, vdg_peak_v 1.746, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.49 |
| wake | fast_hot | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5527, wake_ns 28.89, i_park_ua -41.85, vd_peak_v 2.308, vdg_peak_v 1.746 |
| reset | fast_hot | reset_phase=3 | vd_peak_v 2.318, vdg_peak_v 1.746, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.49 |
| wake | fast_hot | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5527, wake_ns 28.89, i_park_ua -41.85, vd_peak_v 2.274, vdg_peak_v 1.746 |
| reset | fast_hot | reset_phase=4 | vd_peak_v 2.278, vdg_peak_v 1.746, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.49 |
| wake | fast_hot | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5527, wake_ns 28.89, i_park_ua -41.85, vd_peak_v 2.274, vdg_peak_v 1.746 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.275, vdg_peak_v 1.746, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.49 |
| wake | fast_hot | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5527, wake_ns 28.89, i_park_ua -41.85, vd_peak_v 2.275, vdg_peak_v 1.746 |
| reset | fast_hot | reset_phase=6 | vd_peak_v 2.275, vdg_peak_v 1.746, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.49 |
| wake | fast_hot | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5527, wake_ns 28.89, i_park_ua -41.85, vd_peak_v 2.325, vdg_peak_v 1.787 |
| reset | fast_hot | reset_phase=7 | vd_peak_v 2.299, vdg_peak_v 1.766, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.49 |
| wake | ff_cold | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.6131, wake_ns 30, i_park_ua -49.71, vd_peak_v 2.967, vdg_peak_v 2.329 |
| reset | ff_cold | reset_phase=0 | vd_peak_v 2.981, vdg_peak_v 2.353, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 14.03 |
| wake | ff_cold | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.6131, wake_ns 30, i_park_ua -49.71, vd_peak_v 2.767, vdg_peak_v 2.058 |
| reset | ff_cold | reset_phase=1 | vd_peak_v 2.837, vdg_peak_v 2.146, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 14.03 |
| wake | ff_cold | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6131, wake_ns 30, i_park_ua -49.71, vd_peak_v 2.639, vdg_peak_v 1.905 |
| reset | ff_cold | reset_phase=2 | vd_peak_v 2.67, vdg_peak_v 1.941, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 14.03 |
| wake | ff_cold | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.6131, wake_ns 30, i_park_ua -49.71, vd_peak_v 2.552, vdg_peak_v 1.804 |
| reset | ff_cold | reset_phase=3 | vd_peak_v 2.579, vdg_peak_v 1.835, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 14.03 |
| wake | ff_cold | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.6131, wake_ns 30, i_park_ua -49.71, vd_peak_v 2.454, vdg_peak_v 1.764 |
| reset | ff_cold | reset_phase=4 | vd_peak_v 2.484, vdg_peak_v 1.764, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 14.03 |
| wake | ff_cold | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.6131, wake_ns 30, i_park_ua -49.71, vd_peak_v 2.366, vdg_peak_v 1.764 |
| reset | ff_cold | reset_phase=5 | vd_peak_v 2.391, vdg_peak_v 1.764, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 14.03 |
| wake | ff_cold | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.6131, wake_ns 30, i_park_ua -49.71, vd_peak_v 2.567, vdg_peak_v 1.983 |
| reset | ff_cold | reset_phase=6 | vd_peak_v 2.457, vdg_peak_v 1.87, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 14.03 |
| wake | ff_cold | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.6131, wake_ns 30, i_park_ua -49.71, vd_peak_v 2.868, vdg_peak_v 2.254 |
| reset | ff_cold | reset_phase=7 | vd_peak_v 2.793, vdg_peak_v 2.192, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 14.03 |

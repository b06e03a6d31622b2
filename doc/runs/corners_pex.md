# Corner and crossing runs, extracted core

Written by scripts/corners.tcl (make pex) on commit 49c2d7a. Every figure is from the extracted core (build/gds/pa_core.gds, Magic, capacitance only) with the rest of the PA as schematic, simulated by ngspice.
Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error. A run with seed=N takes the kit's mismatch models with that seed, and en_delay=5n launches EN 5 ns after the clock edge instead of 1 ns, for the earliest first drive edge.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | t_rise 1.386e-07, vd_turn 1.119, t_fall 1.381e-07, vd_on 0.0773, pout_dbm 12.85, de_pct 57.55, pae_pct 39.06, pdc_mw 49.26, ppa_mw 33.46, pdd_mw 15.8, pdd_drift_pct 0.01607, hd2_dbc -36.46, hd3_dbc -32.33, vd_peak_v 2.421, vdg_peak_v 1.797, vgs_peak_v 1.533, vd_turnon_v 1.122, vd_on_max_v 0.0777, g_high 1.533 |
| wake | typ |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6226, i_park_ua -40.35, wake_ns 31.11, vd_peak_v 2.439, vdg_peak_v 1.812, vgs_peak_v 1.53, t_park_en 4.379e-08, t_drive 6.416e-08, vb_drive_v 0.6239, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 48.59 |
| wake | typ | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6226, i_park_ua -40.38, wake_ns 26.67, vd_peak_v 2.439, vdg_peak_v 1.813, vgs_peak_v 1.535, t_park_en 4.779e-08, t_drive 6.416e-08, vb_drive_v 0.6231, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 49.4 |
| pa | slow_hot |  | t_rise 1.387e-07, vd_turn 0.7777, t_fall 1.382e-07, vd_on 0.1531, pout_dbm 11.59, de_pct 52.86, pae_pct 35.57, pdc_mw 40.49, ppa_mw 27.26, pdd_mw 13.22, pdd_drift_pct -0.002269, hd2_dbc -34.82, hd3_dbc -32.29, vd_peak_v 2.312, vdg_peak_v 1.672, vgs_peak_v 1.525, vd_turnon_v 0.78, vd_on_max_v 0.1543, g_high 1.525 |
| wake | slow_hot |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.635, i_park_ua -29.17, wake_ns 32.22, vd_peak_v 2.329, vdg_peak_v 1.688, vgs_peak_v 1.528, t_park_en 4.379e-08, t_drive 6.435e-08, vb_drive_v 0.6454, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 63.84 |
| wake | slow_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.635, i_park_ua -29.18, wake_ns 27.78, vd_peak_v 2.329, vdg_peak_v 1.688, vgs_peak_v 1.529, t_park_en 4.779e-08, t_drive 6.435e-08, vb_drive_v 0.6419, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 67.34 |
| pa | slow_cold |  | t_rise 1.387e-07, vd_turn 0.7406, t_fall 1.382e-07, vd_on 0.09269, pout_dbm 12.24, de_pct 56.61, pae_pct 38.66, pdc_mw 43.29, ppa_mw 29.59, pdd_mw 13.7, pdd_drift_pct -0.0535, hd2_dbc -34.39, hd3_dbc -32.97, vd_peak_v 2.436, vdg_peak_v 1.714, vgs_peak_v 1.603, vd_turnon_v 0.7463, vd_on_max_v 0.09328, g_high 1.603 |
| wake | slow_cold |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.7138, i_park_ua -25.13, wake_ns 32.22, vd_peak_v 2.457, vdg_peak_v 1.734, vgs_peak_v 1.62, t_park_en 4.379e-08, t_drive 6.432e-08, vb_drive_v 0.7183, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 60.39 |
| wake | slow_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.7138, i_park_ua -25.1, wake_ns 27.78, vd_peak_v 2.457, vdg_peak_v 1.734, vgs_peak_v 1.62, t_park_en 4.779e-08, t_drive 6.432e-08, vb_drive_v 0.7169, t_threshold 1.231e-07, vth_switch_v 0.7787, park_margin_mv 61.8 |
| pa | fast_hot |  | t_rise 1.386e-07, vd_turn 1.458, t_fall 1.38e-07, vd_on 0.06706, pout_dbm 13.21, de_pct 57.2, pae_pct 37.87, pdc_mw 55.26, ppa_mw 36.6, pdd_mw 18.66, pdd_drift_pct 0.01093, hd2_dbc -36.6, hd3_dbc -32.17, vd_peak_v 2.394, vdg_peak_v 1.87, vgs_peak_v 1.446, vd_turnon_v 1.463, vd_on_max_v 0.06706, g_high 1.446 |
| wake | fast_hot |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5296, i_park_ua -31.62, wake_ns 30, vd_peak_v 2.406, vdg_peak_v 1.894, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5307, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 32.93 |
| wake | fast_hot | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5296, i_park_ua -31.68, wake_ns 25.56, vd_peak_v 2.411, vdg_peak_v 1.895, vgs_peak_v 1.445, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.53, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 33.7 |
| pa | ff_cold |  | t_rise 1.386e-07, vd_turn 1.488, t_fall 1.38e-07, vd_on 0.03472, pout_dbm 13.75, de_pct 60.68, pae_pct 40.78, pdc_mw 58.16, ppa_mw 39.1, pdd_mw 19.06, pdd_drift_pct 0.01091, hd2_dbc -36.02, hd3_dbc -32.7, vd_peak_v 2.496, vdg_peak_v 1.9, vgs_peak_v 1.516, vd_turnon_v 1.498, vd_on_max_v 0.03474, g_high 1.516 |
| wake | ff_cold |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5923, i_park_ua -41.39, wake_ns 30, vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.512, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5929, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 40.81 |
| wake | ff_cold | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5923, i_park_ua -41.42, wake_ns 26.67, vd_peak_v 2.513, vdg_peak_v 1.919, vgs_peak_v 1.519, t_park_en 4.779e-08, t_drive 6.402e-08, vb_drive_v 0.5925, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 41.25 |
| pa | ff_hot_low |  | t_rise 1.386e-07, vd_turn 1.286, t_fall 1.381e-07, vd_on 0.07597, pout_dbm 12.08, de_pct 56.57, pae_pct 37.32, pdc_mw 43.23, ppa_mw 28.53, pdd_mw 14.69, pdd_drift_pct 0.01524, hd2_dbc -36.9, hd3_dbc -32.01, vd_peak_v 2.114, vdg_peak_v 1.595, vgs_peak_v 1.357, vd_turnon_v 1.29, vd_on_max_v 0.07624, g_high 1.357 |
| wake | ff_hot_low |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5242, i_park_ua -41.09, wake_ns 30, vd_peak_v 2.127, vdg_peak_v 1.616, vgs_peak_v 1.351, t_park_en 4.379e-08, t_drive 6.411e-08, vb_drive_v 0.5255, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 40.34 |
| wake | ff_hot_low | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5242, i_park_ua -41.03, wake_ns 25.56, vd_peak_v 2.129, vdg_peak_v 1.618, vgs_peak_v 1.352, t_park_en 4.779e-08, t_drive 6.411e-08, vb_drive_v 0.5247, t_threshold 6.837e-08, vth_switch_v 0.5659, park_margin_mv 41.22 |
| pa | ss_hot_typcap |  | t_rise 1.387e-07, vd_turn 0.9833, t_fall 1.382e-07, vd_on 0.1412, pout_dbm 11.8, de_pct 55.13, pae_pct 37.15, pdc_mw 40.68, ppa_mw 27.43, pdd_mw 13.25, pdd_drift_pct 0.009661, hd2_dbc -36.86, hd3_dbc -32.08, vd_peak_v 2.199, vdg_peak_v 1.561, vgs_peak_v 1.506, vd_turnon_v 0.9893, vd_on_max_v 0.1431, g_high 1.506 |
| wake | ss_hot_typcap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6447, i_park_ua -31.37, wake_ns 32.22, vd_peak_v 2.22, vdg_peak_v 1.58, vgs_peak_v 1.508, t_park_en 4.379e-08, t_drive 6.435e-08, vb_drive_v 0.6497, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 59.52 |
| wake | ss_hot_typcap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6447, i_park_ua -31.38, wake_ns 27.78, vd_peak_v 2.22, vdg_peak_v 1.58, vgs_peak_v 1.51, t_park_en 4.779e-08, t_drive 6.435e-08, vb_drive_v 0.6477, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 61.5 |
| pa | ff_hot_wcscap |  | t_rise 1.386e-07, vd_turn 1.007, t_fall 1.38e-07, vd_on 0.08129, pout_dbm 12.89, de_pct 53.61, pae_pct 35.71, pdc_mw 54.48, ppa_mw 36.3, pdd_mw 18.18, pdd_drift_pct 0.01513, hd2_dbc -34.75, hd3_dbc -32.11, vd_peak_v 2.637, vdg_peak_v 2.113, vgs_peak_v 1.496, vd_turnon_v 1.01, vd_on_max_v 0.08154, g_high 1.496 |
| wake | ff_hot_wcscap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5165, i_park_ua -42.05, wake_ns 30, vd_peak_v 2.655, vdg_peak_v 2.139, vgs_peak_v 1.489, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5184, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 45.31 |
| wake | ff_hot_wcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5165, i_park_ua -42.08, wake_ns 25.56, vd_peak_v 2.662, vdg_peak_v 2.146, vgs_peak_v 1.492, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5172, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 46.5 |
| pa | ss_hot_bcscap |  | t_rise 1.387e-07, vd_turn 1.184, t_fall 1.382e-07, vd_on 0.1287, pout_dbm 11.81, de_pct 56.72, pae_pct 37.89, pdc_mw 40.04, ppa_mw 26.76, pdd_mw 13.27, pdd_drift_pct 0.01755, hd2_dbc -37.18, hd3_dbc -32.04, vd_peak_v 2.087, vdg_peak_v 1.453, vgs_peak_v 1.483, vd_turnon_v 1.19, vd_on_max_v 0.1291, g_high 1.483 |
| wake | ss_hot_bcscap |  | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.6513, i_park_ua -33.86, wake_ns 31.11, vd_peak_v 2.109, vdg_peak_v 1.472, vgs_peak_v 1.48, t_park_en 4.379e-08, t_drive 6.434e-08, vb_drive_v 0.6542, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 55.06 |
| wake | ss_hot_bcscap | en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6513, i_park_ua -33.86, wake_ns 27.78, vd_peak_v 2.109, vdg_peak_v 1.472, vgs_peak_v 1.486, t_park_en 4.779e-08, t_drive 6.434e-08, vb_drive_v 0.6527, t_threshold 1.052e-07, vth_switch_v 0.7092, park_margin_mv 56.5 |
| pdown | fast_hot |  | idd_off_ua 0.2475, idd_off_vddpa_ua 0.01832, idd_off_vddd_ua 0.2292, idd_off_drift_ua -0.01633 |
| pdown | ff_hot_low |  | idd_off_ua 0.2317, idd_off_vddpa_ua 0.01757, idd_off_vddd_ua 0.2141, idd_off_drift_ua -0.01501 |
| pdown_clkstop | fast_hot |  | vd_peak_v 2.406, vdg_peak_v 1.894, vgs_peak_v 1.441, idd_off_ua 0.3683, idd_off_vddpa_ua 0.1419, idd_off_vddd_ua 0.2263, idd_off_drift_ua -0.02753, t_en_fall 1.688e-07, t_pre_fall 2.37e-07, pre_off_ns 68.17 |
| pdown_clkstop | typ | settle=350n | vd_peak_v 2.439, vdg_peak_v 1.812, vgs_peak_v 1.53, idd_off_ua 0.0656, idd_off_vddpa_ua 0.06373, idd_off_vddd_ua 0.001871, idd_off_drift_ua -0.02085, t_en_fall 1.688e-07, t_pre_fall 2.503e-07, pre_off_ns 81.52 |
| pdown_clkstop | slow_hot | settle=350n | vd_peak_v 2.33, vdg_peak_v 1.687, vgs_peak_v 1.528, idd_off_ua 0.649, idd_off_vddpa_ua 0.6371, idd_off_vddd_ua 0.01197, idd_off_drift_ua 0.01302, t_en_fall 1.688e-07, t_pre_fall 2.754e-07, pre_off_ns 106.6 |
| pdown_clkstop | slow_cold | settle=350n | vd_peak_v 2.456, vdg_peak_v 1.734, vgs_peak_v 1.62, idd_off_ua 0.5622, idd_off_vddpa_ua 0.5751, idd_off_vddd_ua -0.01285, idd_off_drift_ua -0.02053, t_en_fall 1.688e-07, t_pre_fall 2.746e-07, pre_off_ns 105.8 |
| pdown_clkstop | ff_cold | settle=350n | vd_peak_v 2.509, vdg_peak_v 1.919, vgs_peak_v 1.513, idd_off_ua 0.006834, idd_off_vddpa_ua 0.0009624, idd_off_vddd_ua 0.005872, idd_off_drift_ua -0.02247, t_en_fall 1.688e-07, t_pre_fall 2.325e-07, pre_off_ns 63.68 |
| wake | fast_hot | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5296, i_park_ua -31.62, wake_ns 30, vd_peak_v 2.407, vdg_peak_v 1.894, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5307, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 32.93 |
| reset | fast_hot | reset_phase=0 | vd_peak_v 2.407, vdg_peak_v 1.893, vgs_peak_v 1.442, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.22 |
| wake | fast_hot | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5296, i_park_ua -31.62, wake_ns 30, vd_peak_v 2.406, vdg_peak_v 1.894, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5307, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 32.93 |
| reset | fast_hot | reset_phase=1 | vd_peak_v 2.406, vdg_peak_v 1.893, vgs_peak_v 1.442, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5296, i_park_ua -31.62, wake_ns 30, vd_peak_v 2.406, vdg_peak_v 1.894, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5307, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 32.93 |
| reset | fast_hot | reset_phase=2 | vd_peak_v 2.406, vdg_peak_v 1.893, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5296, i_park_ua -31.62, wake_ns 30, vd_peak_v 2.406, vdg_peak_v 1.894, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5307, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 32.93 |
| reset | fast_hot | reset_phase=3 | vd_peak_v 2.406, vdg_peak_v 1.893, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5296, i_park_ua -31.62, wake_ns 30, vd_peak_v 2.406, vdg_peak_v 1.894, vgs_peak_v 1.44, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5307, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 32.93 |
| reset | fast_hot | reset_phase=4 | vd_peak_v 2.406, vdg_peak_v 1.893, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.22 |
| wake | fast_hot | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5296, i_park_ua -31.62, wake_ns 30, vd_peak_v 2.406, vdg_peak_v 1.894, vgs_peak_v 1.441, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5307, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 32.93 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.406, vdg_peak_v 1.893, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5296, i_park_ua -31.62, wake_ns 30, vd_peak_v 2.407, vdg_peak_v 1.894, vgs_peak_v 1.441, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5307, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 32.93 |
| reset | fast_hot | reset_phase=6 | vd_peak_v 2.407, vdg_peak_v 1.893, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.21 |
| wake | fast_hot | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5296, i_park_ua -31.62, wake_ns 30, vd_peak_v 2.407, vdg_peak_v 1.894, vgs_peak_v 1.441, t_park_en 4.379e-08, t_drive 6.404e-08, vb_drive_v 0.5307, t_threshold 6.78e-08, vth_switch_v 0.5637, park_margin_mv 32.93 |
| reset | fast_hot | reset_phase=7 | vd_peak_v 2.407, vdg_peak_v 1.893, vgs_peak_v 1.441, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.21 |
| wake | ff_cold | stop_phase=0 | t_en_rise 4.379e-08, t_en_fall 1.271e-07, vb_park_v 0.5923, i_park_ua -41.39, wake_ns 30, vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5929, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 40.81 |
| reset | ff_cold | reset_phase=0 | vd_peak_v 2.509, vdg_peak_v 1.919, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 13.76 |
| wake | ff_cold | stop_phase=1 | t_en_rise 4.379e-08, t_en_fall 1.273e-07, vb_park_v 0.5923, i_park_ua -41.39, wake_ns 30, vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.512, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5929, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 40.81 |
| reset | ff_cold | reset_phase=1 | vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 13.76 |
| wake | ff_cold | stop_phase=2 | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.5923, i_park_ua -41.39, wake_ns 30, vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.512, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5929, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 40.81 |
| reset | ff_cold | reset_phase=2 | vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 13.75 |
| wake | ff_cold | stop_phase=3 | t_en_rise 4.379e-08, t_en_fall 1.275e-07, vb_park_v 0.5923, i_park_ua -41.39, wake_ns 30, vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.512, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5929, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 40.81 |
| reset | ff_cold | reset_phase=3 | vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 13.76 |
| wake | ff_cold | stop_phase=4 | t_en_rise 4.379e-08, t_en_fall 1.277e-07, vb_park_v 0.5923, i_park_ua -41.39, wake_ns 30, vd_peak_v 2.509, vdg_peak_v 1.919, vgs_peak_v 1.512, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5929, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 40.81 |
| reset | ff_cold | reset_phase=4 | vd_peak_v 2.509, vdg_peak_v 1.919, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 13.76 |
| wake | ff_cold | stop_phase=5 | t_en_rise 4.379e-08, t_en_fall 1.278e-07, vb_park_v 0.5923, i_park_ua -41.39, wake_ns 30, vd_peak_v 2.509, vdg_peak_v 1.919, vgs_peak_v 1.512, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5929, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 40.81 |
| reset | ff_cold | reset_phase=5 | vd_peak_v 2.509, vdg_peak_v 1.919, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 13.76 |
| wake | ff_cold | stop_phase=6 | t_en_rise 4.379e-08, t_en_fall 1.28e-07, vb_park_v 0.5923, i_park_ua -41.39, wake_ns 30, vd_peak_v 2.509, vdg_peak_v 1.919, vgs_peak_v 1.512, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5929, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 40.81 |
| reset | ff_cold | reset_phase=6 | vd_peak_v 2.509, vdg_peak_v 1.919, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 13.75 |
| wake | ff_cold | stop_phase=7 | t_en_rise 4.379e-08, t_en_fall 1.281e-07, vb_park_v 0.5923, i_park_ua -41.39, wake_ns 30, vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.513, t_park_en 4.379e-08, t_drive 6.402e-08, vb_drive_v 0.5929, t_threshold 8.582e-08, vth_switch_v 0.6338, park_margin_mv 40.81 |
| reset | ff_cold | reset_phase=7 | vd_peak_v 2.51, vdg_peak_v 1.919, vgs_peak_v 1.513, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 13.76 |
| wake | typ | seed=1 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6223, i_park_ua -40.63, wake_ns 26.67, vd_peak_v 2.44, vdg_peak_v 1.812, vgs_peak_v 1.535, t_park_en 4.779e-08, t_drive 6.416e-08, vb_drive_v 0.6227, t_threshold 9.574e-08, vth_switch_v 0.6723, park_margin_mv 49.6 |
| wake | typ | seed=2 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6223, i_park_ua -40.34, wake_ns 26.67, vd_peak_v 2.438, vdg_peak_v 1.813, vgs_peak_v 1.533, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.6228, t_threshold 9.568e-08, vth_switch_v 0.6721, park_margin_mv 49.31 |
| wake | typ | seed=3 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6232, i_park_ua -40.33, wake_ns 26.67, vd_peak_v 2.437, vdg_peak_v 1.809, vgs_peak_v 1.534, t_park_en 4.779e-08, t_drive 6.415e-08, vb_drive_v 0.6236, t_threshold 9.576e-08, vth_switch_v 0.6724, park_margin_mv 48.76 |
| wake | typ | seed=4 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6226, i_park_ua -39.56, wake_ns 26.67, vd_peak_v 2.44, vdg_peak_v 1.813, vgs_peak_v 1.534, t_park_en 4.779e-08, t_drive 6.415e-08, vb_drive_v 0.6231, t_threshold 9.546e-08, vth_switch_v 0.6712, park_margin_mv 48.19 |
| wake | typ | seed=5 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6217, i_park_ua -40.82, wake_ns 26.67, vd_peak_v 2.439, vdg_peak_v 1.814, vgs_peak_v 1.534, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.6222, t_threshold 9.571e-08, vth_switch_v 0.6722, park_margin_mv 49.98 |
| wake | typ | seed=6 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.622, i_park_ua -40.16, wake_ns 26.67, vd_peak_v 2.435, vdg_peak_v 1.811, vgs_peak_v 1.535, t_park_en 4.779e-08, t_drive 6.416e-08, vb_drive_v 0.6225, t_threshold 9.574e-08, vth_switch_v 0.6723, park_margin_mv 49.84 |
| wake | typ | seed=7 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6224, i_park_ua -40.39, wake_ns 26.67, vd_peak_v 2.438, vdg_peak_v 1.812, vgs_peak_v 1.533, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.6229, t_threshold 9.571e-08, vth_switch_v 0.6722, park_margin_mv 49.28 |
| wake | typ | seed=8 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6226, i_park_ua -40.53, wake_ns 26.67, vd_peak_v 2.444, vdg_peak_v 1.816, vgs_peak_v 1.533, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.623, t_threshold 9.577e-08, vth_switch_v 0.6725, park_margin_mv 49.42 |
| wake | typ | seed=9 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6224, i_park_ua -40.53, wake_ns 26.67, vd_peak_v 2.434, vdg_peak_v 1.807, vgs_peak_v 1.535, t_park_en 4.779e-08, t_drive 6.417e-08, vb_drive_v 0.6228, t_threshold 9.566e-08, vth_switch_v 0.672, park_margin_mv 49.15 |
| wake | typ | seed=10 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.6225, i_park_ua -39.89, wake_ns 26.67, vd_peak_v 2.445, vdg_peak_v 1.817, vgs_peak_v 1.534, t_park_en 4.779e-08, t_drive 6.416e-08, vb_drive_v 0.6229, t_threshold 9.583e-08, vth_switch_v 0.6727, park_margin_mv 49.75 |
| wake | fast_hot | seed=1 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5292, i_park_ua -31.26, wake_ns 25.56, vd_peak_v 2.412, vdg_peak_v 1.896, vgs_peak_v 1.445, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5296, t_threshold 6.774e-08, vth_switch_v 0.5634, park_margin_mv 33.81 |
| wake | fast_hot | seed=2 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5292, i_park_ua -34.09, wake_ns 25.56, vd_peak_v 2.41, vdg_peak_v 1.896, vgs_peak_v 1.443, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5296, t_threshold 6.765e-08, vth_switch_v 0.5631, park_margin_mv 33.51 |
| wake | fast_hot | seed=3 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5303, i_park_ua -31.81, wake_ns 25.56, vd_peak_v 2.408, vdg_peak_v 1.891, vgs_peak_v 1.445, t_park_en 4.779e-08, t_drive 6.402e-08, vb_drive_v 0.5307, t_threshold 6.777e-08, vth_switch_v 0.5635, park_margin_mv 32.82 |
| wake | fast_hot | seed=4 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5296, i_park_ua -30.97, wake_ns 25.56, vd_peak_v 2.412, vdg_peak_v 1.896, vgs_peak_v 1.444, t_park_en 4.779e-08, t_drive 6.403e-08, vb_drive_v 0.53, t_threshold 6.741e-08, vth_switch_v 0.5621, park_margin_mv 32.11 |
| wake | fast_hot | seed=5 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5285, i_park_ua -32.42, wake_ns 25.56, vd_peak_v 2.412, vdg_peak_v 1.898, vgs_peak_v 1.445, t_park_en 4.779e-08, t_drive 6.405e-08, vb_drive_v 0.5289, t_threshold 6.769e-08, vth_switch_v 0.5633, park_margin_mv 34.33 |
| wake | fast_hot | seed=6 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5288, i_park_ua -31.78, wake_ns 25.56, vd_peak_v 2.407, vdg_peak_v 1.892, vgs_peak_v 1.445, t_park_en 4.779e-08, t_drive 6.403e-08, vb_drive_v 0.5292, t_threshold 6.776e-08, vth_switch_v 0.5635, park_margin_mv 34.28 |
| wake | fast_hot | seed=7 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5294, i_park_ua -31.11, wake_ns 25.56, vd_peak_v 2.41, vdg_peak_v 1.894, vgs_peak_v 1.442, t_park_en 4.779e-08, t_drive 6.405e-08, vb_drive_v 0.5298, t_threshold 6.772e-08, vth_switch_v 0.5634, park_margin_mv 33.54 |
| wake | fast_hot | seed=8 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5295, i_park_ua -31.39, wake_ns 25.56, vd_peak_v 2.419, vdg_peak_v 1.902, vgs_peak_v 1.444, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5299, t_threshold 6.779e-08, vth_switch_v 0.5636, park_margin_mv 33.68 |
| wake | fast_hot | seed=9 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5293, i_park_ua -32.97, wake_ns 25.56, vd_peak_v 2.405, vdg_peak_v 1.889, vgs_peak_v 1.446, t_park_en 4.779e-08, t_drive 6.405e-08, vb_drive_v 0.5297, t_threshold 6.764e-08, vth_switch_v 0.563, park_margin_mv 33.31 |
| wake | fast_hot | seed=10 en_delay=5n | t_en_rise 4.779e-08, t_en_fall 1.274e-07, vb_park_v 0.5295, i_park_ua -31.35, wake_ns 25.56, vd_peak_v 2.418, vdg_peak_v 1.902, vgs_peak_v 1.444, t_park_en 4.779e-08, t_drive 6.404e-08, vb_drive_v 0.5299, t_threshold 6.787e-08, vth_switch_v 0.564, park_margin_mv 34.09 |
| vswr | fast_hot | load_phase=0 stop_phase=0 | vd_peak_v 2.356, vdg_peak_v 1.882, vgs_peak_v 1.386, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.171, vdg_burst_v 1.697, vd_stop_v 2.356, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.029 |
| vswr | fast_hot | load_phase=0 stop_phase=2 | vd_peak_v 2.354, vdg_peak_v 1.881, vgs_peak_v 1.386, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 2.171, vdg_burst_v 1.697, vd_stop_v 2.354, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.029 |
| vswr | fast_hot | load_phase=0 stop_phase=4 | vd_peak_v 2.357, vdg_peak_v 1.883, vgs_peak_v 1.386, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 2.171, vdg_burst_v 1.697, vd_stop_v 2.357, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.03 |
| vswr | fast_hot | load_phase=0 stop_phase=6 | vd_peak_v 2.358, vdg_peak_v 1.883, vgs_peak_v 1.386, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 2.171, vdg_burst_v 1.697, vd_stop_v 2.358, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.03 |
| vswr | ff_cold | load_phase=0 stop_phase=0 | vd_peak_v 2.839, vdg_peak_v 2.198, vgs_peak_v 1.451, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.314, vdg_burst_v 1.765, vd_stop_v 2.839, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 2.839 |
| vswr | fast_hot | load_phase=45 stop_phase=0 | vd_peak_v 2.416, vdg_peak_v 1.655, vgs_peak_v 1.378, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.416, vdg_burst_v 1.655, vd_stop_v 2.404, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.416 |
| vswr | fast_hot | load_phase=45 stop_phase=2 | vd_peak_v 2.416, vdg_peak_v 1.655, vgs_peak_v 1.378, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 2.416, vdg_burst_v 1.655, vd_stop_v 2.41, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.416 |
| vswr | fast_hot | load_phase=45 stop_phase=4 | vd_peak_v 2.416, vdg_peak_v 1.655, vgs_peak_v 1.378, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 2.416, vdg_burst_v 1.655, vd_stop_v 2.412, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.416 |
| vswr | fast_hot | load_phase=45 stop_phase=6 | vd_peak_v 2.416, vdg_peak_v 1.655, vgs_peak_v 1.378, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 2.416, vdg_burst_v 1.655, vd_stop_v 2.411, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.416 |
| vswr | ff_cold | load_phase=45 stop_phase=0 | vd_peak_v 2.586, vdg_peak_v 1.776, vgs_peak_v 1.381, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.577, vdg_burst_v 1.773, vd_stop_v 2.586, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 2.586 |
| vswr | fast_hot | load_phase=90 stop_phase=0 | vd_peak_v 2.478, vdg_peak_v 1.857, vgs_peak_v 1.378, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.478, vdg_burst_v 1.857, vd_stop_v 2.401, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.478 |
| vswr | fast_hot | load_phase=90 stop_phase=2 | vd_peak_v 2.478, vdg_peak_v 1.857, vgs_peak_v 1.378, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 2.478, vdg_burst_v 1.857, vd_stop_v 2.402, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.478 |
| vswr | fast_hot | load_phase=90 stop_phase=4 | vd_peak_v 2.478, vdg_peak_v 1.857, vgs_peak_v 1.378, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 2.478, vdg_burst_v 1.857, vd_stop_v 2.401, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.478 |
| vswr | fast_hot | load_phase=90 stop_phase=6 | vd_peak_v 2.478, vdg_peak_v 1.857, vgs_peak_v 1.378, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 2.478, vdg_burst_v 1.857, vd_stop_v 2.4, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 2.478 |
| vswr | ff_cold | load_phase=90 stop_phase=0 | vd_peak_v 2.572, vdg_peak_v 1.902, vgs_peak_v 1.405, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.572, vdg_burst_v 1.902, vd_stop_v 2.499, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 2.572 |
| vswr | fast_hot | load_phase=135 stop_phase=0 | vd_peak_v 2.447, vdg_peak_v 1.957, vgs_peak_v 1.421, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.447, vdg_burst_v 1.957, vd_stop_v 2.315, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.974 |
| vswr | fast_hot | load_phase=135 stop_phase=2 | vd_peak_v 2.447, vdg_peak_v 1.957, vgs_peak_v 1.421, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 2.447, vdg_burst_v 1.957, vd_stop_v 2.314, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.974 |
| vswr | fast_hot | load_phase=135 stop_phase=4 | vd_peak_v 2.447, vdg_peak_v 1.957, vgs_peak_v 1.421, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 2.447, vdg_burst_v 1.957, vd_stop_v 2.315, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.974 |
| vswr | fast_hot | load_phase=135 stop_phase=6 | vd_peak_v 2.447, vdg_peak_v 1.957, vgs_peak_v 1.421, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 2.447, vdg_burst_v 1.957, vd_stop_v 2.315, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.974 |
| vswr | ff_cold | load_phase=135 stop_phase=0 | vd_peak_v 2.521, vdg_peak_v 1.948, vgs_peak_v 1.498, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.521, vdg_burst_v 1.948, vd_stop_v 2.39, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.998 |
| vswr | fast_hot | load_phase=180 stop_phase=0 | vd_peak_v 2.775, vdg_peak_v 2.247, vgs_peak_v 1.449, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.775, vdg_burst_v 2.247, vd_stop_v 2.639, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.174 |
| vswr | fast_hot | load_phase=180 stop_phase=2 | vd_peak_v 2.775, vdg_peak_v 2.247, vgs_peak_v 1.449, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 2.775, vdg_burst_v 2.247, vd_stop_v 2.639, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.174 |
| vswr | fast_hot | load_phase=180 stop_phase=4 | vd_peak_v 2.775, vdg_peak_v 2.247, vgs_peak_v 1.449, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 2.775, vdg_burst_v 2.247, vd_stop_v 2.639, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.174 |
| vswr | fast_hot | load_phase=180 stop_phase=6 | vd_peak_v 2.775, vdg_peak_v 2.247, vgs_peak_v 1.449, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 2.775, vdg_burst_v 2.247, vd_stop_v 2.639, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.174 |
| vswr | ff_cold | load_phase=180 stop_phase=0 | vd_peak_v 2.828, vdg_peak_v 2.225, vgs_peak_v 1.519, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.828, vdg_burst_v 2.225, vd_stop_v 2.707, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.182 |
| vswr | fast_hot | load_phase=225 stop_phase=0 | vd_peak_v 2.975, vdg_peak_v 2.445, vgs_peak_v 1.452, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.973, vdg_burst_v 2.445, vd_stop_v 2.975, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.083 |
| vswr | fast_hot | load_phase=225 stop_phase=2 | vd_peak_v 2.974, vdg_peak_v 2.445, vgs_peak_v 1.452, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 2.973, vdg_burst_v 2.445, vd_stop_v 2.974, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.083 |
| vswr | fast_hot | load_phase=225 stop_phase=4 | vd_peak_v 2.975, vdg_peak_v 2.445, vgs_peak_v 1.452, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 2.973, vdg_burst_v 2.445, vd_stop_v 2.975, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.083 |
| vswr | fast_hot | load_phase=225 stop_phase=6 | vd_peak_v 2.975, vdg_peak_v 2.445, vgs_peak_v 1.453, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 2.973, vdg_burst_v 2.445, vd_stop_v 2.975, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.083 |
| vswr | ff_cold | load_phase=225 stop_phase=0 | vd_peak_v 3.075, vdg_peak_v 2.467, vgs_peak_v 1.519, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 3.071, vdg_burst_v 2.467, vd_stop_v 3.075, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.323 |
| vswr | fast_hot | load_phase=270 stop_phase=0 | vd_peak_v 3.123, vdg_peak_v 2.575, vgs_peak_v 1.455, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 3.105, vdg_burst_v 2.56, vd_stop_v 3.123, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.157 |
| vswr | fast_hot | load_phase=270 stop_phase=2 | vd_peak_v 3.125, vdg_peak_v 2.577, vgs_peak_v 1.454, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 3.105, vdg_burst_v 2.56, vd_stop_v 3.125, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.156 |
| vswr | fast_hot | load_phase=270 stop_phase=4 | vd_peak_v 3.125, vdg_peak_v 2.578, vgs_peak_v 1.454, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 3.105, vdg_burst_v 2.56, vd_stop_v 3.125, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.154 |
| vswr | fast_hot | load_phase=270 stop_phase=6 | vd_peak_v 3.125, vdg_peak_v 2.577, vgs_peak_v 1.455, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 3.105, vdg_burst_v 2.56, vd_stop_v 3.125, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.157 |
| vswr | ff_cold | load_phase=270 stop_phase=0 | vd_peak_v 3.29, vdg_peak_v 2.676, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 3.272, vdg_burst_v 2.659, vd_stop_v 3.29, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.669 |
| vswr | fast_hot | load_phase=315 stop_phase=0 | vd_peak_v 2.869, vdg_peak_v 2.327, vgs_peak_v 1.455, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 2.812, vdg_burst_v 2.272, vd_stop_v 2.869, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.446 |
| vswr | fast_hot | load_phase=315 stop_phase=2 | vd_peak_v 2.869, vdg_peak_v 2.326, vgs_peak_v 1.454, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 2.812, vdg_burst_v 2.272, vd_stop_v 2.869, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.447 |
| vswr | fast_hot | load_phase=315 stop_phase=4 | vd_peak_v 2.869, vdg_peak_v 2.326, vgs_peak_v 1.454, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 2.812, vdg_burst_v 2.272, vd_stop_v 2.869, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.449 |
| vswr | fast_hot | load_phase=315 stop_phase=6 | vd_peak_v 2.869, vdg_peak_v 2.326, vgs_peak_v 1.455, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 2.812, vdg_burst_v 2.272, vd_stop_v 2.869, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.447 |
| vswr | ff_cold | load_phase=315 stop_phase=0 | vd_peak_v 3.576, vdg_peak_v 2.966, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.271e-07, vd_burst_v 3.019, vdg_burst_v 2.409, vd_stop_v 3.576, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 3.472 |
| gap | fast_hot | gap_periods=1 | t_gap_first 4.379e-08, t_gap_fall 1.271e-07, t_gap_back 1.48e-07, gap_ns 20.83, gap_pout_dbm 13.19, gap_first_db -12.26, gap_return_ns 51.11, vd_peak_v 2.407, vdg_peak_v 1.894, vgs_peak_v 1.44 |
| gap | fast_hot | gap_periods=2 | t_gap_first 4.379e-08, t_gap_fall 1.271e-07, t_gap_back 1.688e-07, gap_ns 41.67, gap_pout_dbm 13.24, gap_first_db -58.71, gap_return_ns 30, vd_peak_v 2.407, vdg_peak_v 1.894, vgs_peak_v 1.441 |
| gap | slow_cold | gap_periods=1 | t_gap_first 4.379e-08, t_gap_fall 1.271e-07, t_gap_back 1.48e-07, gap_ns 20.83, gap_pout_dbm 12.27, gap_first_db -17.72, gap_return_ns 51.11, vd_peak_v 2.457, vdg_peak_v 1.735, vgs_peak_v 1.62 |
| gap | slow_cold | gap_periods=2 | t_gap_first 4.379e-08, t_gap_fall 1.271e-07, t_gap_back 1.688e-07, gap_ns 41.67, gap_pout_dbm 12.2, gap_first_db -51.28, gap_return_ns 30, vd_peak_v 2.457, vdg_peak_v 1.735, vgs_peak_v 1.62 |
| wake | typ | sequencer=routed | t_en_rise 4.379e-08, t_en_fall 1.274e-07, vb_park_v 0.623, i_park_ua -35.89, wake_ns 31.11, vd_peak_v 2.438, vdg_peak_v 1.813, vgs_peak_v 1.528, t_park_en 4.379e-08, t_drive 6.436e-08, vb_drive_v 0.6241, t_threshold 9.579e-08, vth_switch_v 0.6725, park_margin_mv 48.43 |
| reset | typ | sequencer=routed | vd_peak_v 2.439, vdg_peak_v 1.812, vgs_peak_v 1.529, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 12.85 |
| ports | typ |  | t_rst 3.013e-08, t_en 4.379e-08, t_drive 6.414e-08, c_rst_n_pf 0.00553, c_en_pf 0.005806, c_clk_off_pf 0.002568, c_clk_on_pf 0.002694, c_rfin_off_pf 0.02719, c_rfin_on_pf 0.04278, wake_window_ns 20.35, ipa_wake_ma -0.02436, idd_wake_ma 22.25, ipa_burst_ma 37.18, idd_burst_ma 13.17 |
| ports | slow_hot |  | t_rst 3.013e-08, t_en 4.379e-08, t_drive 6.433e-08, c_rst_n_pf 0.005244, c_en_pf 0.005505, c_clk_off_pf 0.002429, c_clk_on_pf 0.002552, c_rfin_off_pf 0.02609, c_rfin_on_pf 0.04036, wake_window_ns 20.53, ipa_wake_ma -0.01787, idd_wake_ma 19.48, ipa_burst_ma 32.08, idd_burst_ma 11.6 |
| ports | slow_cold |  | t_rst 3.013e-08, t_en 4.379e-08, t_drive 6.429e-08, c_rst_n_pf 0.005268, c_en_pf 0.005485, c_clk_off_pf 0.001949, c_clk_on_pf 0.002521, c_rfin_off_pf 0.02567, c_rfin_on_pf 0.04036, wake_window_ns 20.5, ipa_wake_ma -0.01627, idd_wake_ma 19.92, ipa_burst_ma 34.81, idd_burst_ma 12.02 |
| ports | fast_hot |  | t_rst 3.013e-08, t_en 4.379e-08, t_drive 6.402e-08, c_rst_n_pf 0.005792, c_en_pf 0.006129, c_clk_off_pf 0.002715, c_clk_on_pf 0.002853, c_rfin_off_pf 0.02878, c_rfin_on_pf 0.04522, wake_window_ns 20.23, ipa_wake_ma 0.001715, idd_wake_ma 24.67, ipa_burst_ma 38.52, idd_burst_ma 14.81 |
| pa | slow_hot | rf_edge=200p | t_rise 1.388e-07, vd_turn 0.7683, t_fall 1.382e-07, vd_on 0.1537, pout_dbm 11.55, de_pct 52.85, pae_pct 35.5, pdc_mw 40.23, ppa_mw 27.04, pdd_mw 13.19, pdd_drift_pct -0.002578, hd2_dbc -34.84, hd3_dbc -32.12, vd_peak_v 2.306, vdg_peak_v 1.666, vgs_peak_v 1.525, vd_turnon_v 0.7743, vd_on_max_v 0.1541, g_high 1.525 |
| pa | slow_hot | rf_edge=300p | t_rise 1.378e-07, vd_turn 0.7708, t_fall 1.383e-07, vd_on 0.1503, pout_dbm 11.5, de_pct 52.87, pae_pct 35.41, pdc_mw 39.89, ppa_mw 26.73, pdd_mw 13.16, pdd_drift_pct -0.00266, hd2_dbc -34.89, hd3_dbc -31.91, vd_peak_v 2.3, vdg_peak_v 1.659, vgs_peak_v 1.525, vd_turnon_v 0.7726, vd_on_max_v 0.152, g_high 1.525 |
| vswr | fast_hot | load_phase=270 stop_phase=1 | vd_peak_v 3.124, vdg_peak_v 2.576, vgs_peak_v 1.454, t_vswr_on 4.379e-08, t_vswr_off 1.273e-07, vd_burst_v 3.105, vdg_burst_v 2.56, vd_stop_v 3.124, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.157 |
| vswr | fast_hot | load_phase=270 stop_phase=3 | vd_peak_v 3.125, vdg_peak_v 2.578, vgs_peak_v 1.454, t_vswr_on 4.379e-08, t_vswr_off 1.275e-07, vd_burst_v 3.105, vdg_burst_v 2.56, vd_stop_v 3.125, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.155 |
| vswr | fast_hot | load_phase=270 stop_phase=5 | vd_peak_v 3.125, vdg_peak_v 2.578, vgs_peak_v 1.455, t_vswr_on 4.379e-08, t_vswr_off 1.278e-07, vd_burst_v 3.105, vdg_burst_v 2.56, vd_stop_v 3.125, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.156 |
| vswr | fast_hot | load_phase=270 stop_phase=7 | vd_peak_v 3.124, vdg_peak_v 2.576, vgs_peak_v 1.455, t_vswr_on 4.379e-08, t_vswr_off 1.281e-07, vd_burst_v 3.105, vdg_burst_v 2.56, vd_stop_v 3.124, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.157 |
| vswr | fast_hot | load_phase=225 stop_phase=1 | vd_peak_v 2.974, vdg_peak_v 2.445, vgs_peak_v 1.452, t_vswr_on 4.379e-08, t_vswr_off 1.273e-07, vd_burst_v 2.973, vdg_burst_v 2.445, vd_stop_v 2.974, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.083 |
| vswr | fast_hot | load_phase=225 stop_phase=3 | vd_peak_v 2.974, vdg_peak_v 2.445, vgs_peak_v 1.452, t_vswr_on 4.379e-08, t_vswr_off 1.275e-07, vd_burst_v 2.973, vdg_burst_v 2.445, vd_stop_v 2.974, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.083 |
| vswr | fast_hot | load_phase=225 stop_phase=5 | vd_peak_v 2.975, vdg_peak_v 2.445, vgs_peak_v 1.453, t_vswr_on 4.379e-08, t_vswr_off 1.278e-07, vd_burst_v 2.973, vdg_burst_v 2.445, vd_stop_v 2.975, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.083 |
| vswr | fast_hot | load_phase=225 stop_phase=7 | vd_peak_v 2.975, vdg_peak_v 2.445, vgs_peak_v 1.453, t_vswr_on 4.379e-08, t_vswr_off 1.281e-07, vd_burst_v 2.973, vdg_burst_v 2.445, vd_stop_v 2.975, t_vswr_vth 6.78e-08, vth_switch_v 0.5637, vd_conduct_v 1.083 |
| reset | fast_hot | vswr=3 load_phase=270 reset_phase=0 | vd_peak_v 3.123, vdg_peak_v 2.575, vgs_peak_v 1.456, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 14.75 |
| reset | fast_hot | vswr=3 load_phase=270 reset_phase=1 | vd_peak_v 3.124, vdg_peak_v 2.576, vgs_peak_v 1.456, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 14.75 |
| reset | fast_hot | vswr=3 load_phase=270 reset_phase=2 | vd_peak_v 3.124, vdg_peak_v 2.576, vgs_peak_v 1.455, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 14.75 |
| reset | fast_hot | vswr=3 load_phase=270 reset_phase=3 | vd_peak_v 3.125, vdg_peak_v 2.577, vgs_peak_v 1.455, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 14.75 |
| reset | fast_hot | vswr=3 load_phase=270 reset_phase=4 | vd_peak_v 3.126, vdg_peak_v 2.577, vgs_peak_v 1.455, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 14.75 |
| reset | fast_hot | vswr=3 load_phase=270 reset_phase=5 | vd_peak_v 3.125, vdg_peak_v 2.577, vgs_peak_v 1.455, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 14.75 |
| reset | fast_hot | vswr=3 load_phase=270 reset_phase=6 | vd_peak_v 3.125, vdg_peak_v 2.577, vgs_peak_v 1.455, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 14.75 |
| reset | fast_hot | vswr=3 load_phase=270 reset_phase=7 | vd_peak_v 3.124, vdg_peak_v 2.576, vgs_peak_v 1.455, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 14.75 |
| vswr | ff_cold | load_phase=315 stop_phase=1 | vd_peak_v 3.659, vdg_peak_v 3.038, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.273e-07, vd_burst_v 3.019, vdg_burst_v 2.409, vd_stop_v 3.659, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 3.412 |
| vswr | ff_cold | load_phase=315 stop_phase=2 | vd_peak_v 3.721, vdg_peak_v 3.086, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 3.019, vdg_burst_v 2.409, vd_stop_v 3.721, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 3.721 |
| vswr | ff_cold | load_phase=315 stop_phase=3 | vd_peak_v 3.708, vdg_peak_v 3.052, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.275e-07, vd_burst_v 3.019, vdg_burst_v 2.409, vd_stop_v 3.708, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 3.708 |
| vswr | ff_cold | load_phase=315 stop_phase=4 | vd_peak_v 3.507, vdg_peak_v 2.813, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 3.019, vdg_burst_v 2.409, vd_stop_v 3.507, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 3.507 |
| vswr | ff_cold | load_phase=315 stop_phase=5 | vd_peak_v 3.51, vdg_peak_v 2.804, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.278e-07, vd_burst_v 3.019, vdg_burst_v 2.409, vd_stop_v 3.51, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 3.51 |
| vswr | ff_cold | load_phase=315 stop_phase=6 | vd_peak_v 3.509, vdg_peak_v 2.796, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 3.019, vdg_burst_v 2.409, vd_stop_v 3.509, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 3.509 |
| vswr | ff_cold | load_phase=315 stop_phase=7 | vd_peak_v 3.497, vdg_peak_v 2.882, vgs_peak_v 1.521, t_vswr_on 4.379e-08, t_vswr_off 1.281e-07, vd_burst_v 3.019, vdg_burst_v 2.409, vd_stop_v 3.497, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 3.497 |
| vswr | ff_cold | load_phase=270 stop_phase=1 | vd_peak_v 3.289, vdg_peak_v 2.675, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.273e-07, vd_burst_v 3.272, vdg_burst_v 2.659, vd_stop_v 3.289, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.478 |
| vswr | ff_cold | load_phase=270 stop_phase=2 | vd_peak_v 3.29, vdg_peak_v 2.675, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.274e-07, vd_burst_v 3.272, vdg_burst_v 2.659, vd_stop_v 3.29, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.812 |
| vswr | ff_cold | load_phase=270 stop_phase=3 | vd_peak_v 3.291, vdg_peak_v 2.676, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.275e-07, vd_burst_v 3.272, vdg_burst_v 2.659, vd_stop_v 3.291, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.882 |
| vswr | ff_cold | load_phase=270 stop_phase=4 | vd_peak_v 3.291, vdg_peak_v 2.676, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.277e-07, vd_burst_v 3.272, vdg_burst_v 2.659, vd_stop_v 3.291, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.935 |
| vswr | ff_cold | load_phase=270 stop_phase=5 | vd_peak_v 3.292, vdg_peak_v 2.677, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.278e-07, vd_burst_v 3.272, vdg_burst_v 2.659, vd_stop_v 3.292, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 2.008 |
| vswr | ff_cold | load_phase=270 stop_phase=6 | vd_peak_v 3.291, vdg_peak_v 2.676, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.28e-07, vd_burst_v 3.272, vdg_burst_v 2.659, vd_stop_v 3.291, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.956 |
| vswr | ff_cold | load_phase=270 stop_phase=7 | vd_peak_v 3.291, vdg_peak_v 2.676, vgs_peak_v 1.52, t_vswr_on 4.379e-08, t_vswr_off 1.281e-07, vd_burst_v 3.272, vdg_burst_v 2.659, vd_stop_v 3.291, t_vswr_vth 8.582e-08, vth_switch_v 0.6338, vd_conduct_v 1.855 |
| reset | ff_cold | vswr=3 load_phase=315 reset_phase=0 | vd_peak_v 3.575, vdg_peak_v 2.965, vgs_peak_v 1.521, t_rst_rise 3.013e-08, t_rst_fall 1.46e-07, pout_dbm 18.66 |
| reset | ff_cold | vswr=3 load_phase=315 reset_phase=1 | vd_peak_v 3.657, vdg_peak_v 3.036, vgs_peak_v 1.521, t_rst_rise 3.013e-08, t_rst_fall 1.461e-07, pout_dbm 18.66 |
| reset | ff_cold | vswr=3 load_phase=315 reset_phase=2 | vd_peak_v 3.719, vdg_peak_v 3.084, vgs_peak_v 1.52, t_rst_rise 3.013e-08, t_rst_fall 1.462e-07, pout_dbm 18.65 |
| reset | ff_cold | vswr=3 load_phase=315 reset_phase=3 | vd_peak_v 3.698, vdg_peak_v 3.041, vgs_peak_v 1.52, t_rst_rise 3.013e-08, t_rst_fall 1.464e-07, pout_dbm 18.66 |
| reset | ff_cold | vswr=3 load_phase=315 reset_phase=4 | vd_peak_v 3.504, vdg_peak_v 2.81, vgs_peak_v 1.52, t_rst_rise 3.013e-08, t_rst_fall 1.465e-07, pout_dbm 18.66 |
| reset | ff_cold | vswr=3 load_phase=315 reset_phase=5 | vd_peak_v 3.508, vdg_peak_v 2.802, vgs_peak_v 1.52, t_rst_rise 3.013e-08, t_rst_fall 1.467e-07, pout_dbm 18.66 |
| reset | ff_cold | vswr=3 load_phase=315 reset_phase=6 | vd_peak_v 3.507, vdg_peak_v 2.793, vgs_peak_v 1.521, t_rst_rise 3.013e-08, t_rst_fall 1.468e-07, pout_dbm 18.65 |
| reset | ff_cold | vswr=3 load_phase=315 reset_phase=7 | vd_peak_v 3.494, vdg_peak_v 2.882, vgs_peak_v 1.521, t_rst_rise 3.013e-08, t_rst_fall 1.469e-07, pout_dbm 18.66 |
| switch_iv | typ | vg_on=1.533 | id_100mv 0.09554, id_200mv 0.1697, id_100mv_ma 95.54, id_200mv_ma 169.7, ron_ohm 1.047 |
| switch_iv | slow_hot | vg_on=1.525 | id_100mv 0.06822, id_200mv 0.1209, id_100mv_ma 68.22, id_200mv_ma 120.9, ron_ohm 1.466 |
| switch_iv | slow_cold | vg_on=1.603 | id_100mv 0.1187, id_200mv 0.2043, id_100mv_ma 118.7, id_200mv_ma 204.3, ron_ohm 0.8427 |
| switch_iv | fast_hot | vg_on=1.446 | id_100mv 0.07975, id_200mv 0.1434, id_100mv_ma 79.75, id_200mv_ma 143.4, ron_ohm 1.254 |

## Park margin at the first drive edge

Over 55 wake runs the park margin is 32.1 mV (wake fast_hot seed=4 en_delay=5n) to 67.3 mV (wake slow_hot en_delay=5n), against the window of 20 to 80 mV.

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
- vswr fast_hot load_phase=0 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=0 stop_phase=2: dynamic gmin stepping
- vswr fast_hot load_phase=0 stop_phase=4: dynamic gmin stepping
- vswr fast_hot load_phase=0 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=0 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=45 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=45 stop_phase=2: dynamic gmin stepping
- vswr fast_hot load_phase=45 stop_phase=4: dynamic gmin stepping
- vswr fast_hot load_phase=45 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=45 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=90 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=90 stop_phase=2: dynamic gmin stepping
- vswr fast_hot load_phase=90 stop_phase=4: dynamic gmin stepping
- vswr fast_hot load_phase=90 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=90 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=135 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=135 stop_phase=2: dynamic gmin stepping
- vswr fast_hot load_phase=135 stop_phase=4: dynamic gmin stepping
- vswr fast_hot load_phase=135 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=135 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=180 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=180 stop_phase=2: dynamic gmin stepping
- vswr fast_hot load_phase=180 stop_phase=4: dynamic gmin stepping
- vswr fast_hot load_phase=180 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=180 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=225 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=225 stop_phase=2: dynamic gmin stepping
- vswr fast_hot load_phase=225 stop_phase=4: dynamic gmin stepping
- vswr fast_hot load_phase=225 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=225 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=270 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=270 stop_phase=2: dynamic gmin stepping
- vswr fast_hot load_phase=270 stop_phase=4: dynamic gmin stepping
- vswr fast_hot load_phase=270 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=270 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=315 stop_phase=0: dynamic gmin stepping
- vswr fast_hot load_phase=315 stop_phase=2: dynamic gmin stepping
- vswr fast_hot load_phase=315 stop_phase=4: dynamic gmin stepping
- vswr fast_hot load_phase=315 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=315 stop_phase=0: dynamic gmin stepping
- gap fast_hot gap_periods=1: dynamic gmin stepping
- gap fast_hot gap_periods=2: dynamic gmin stepping
- gap slow_cold gap_periods=1: dynamic gmin stepping
- gap slow_cold gap_periods=2: dynamic gmin stepping
- wake typ sequencer=routed: dynamic gmin stepping
- reset typ sequencer=routed: dynamic gmin stepping
- ports typ: dynamic gmin stepping
- ports slow_hot: dynamic gmin stepping
- ports slow_cold: dynamic gmin stepping
- ports fast_hot: dynamic gmin stepping
- pa slow_hot rf_edge=200p: dynamic gmin stepping
- pa slow_hot rf_edge=300p: dynamic gmin stepping
- vswr fast_hot load_phase=270 stop_phase=1: dynamic gmin stepping
- vswr fast_hot load_phase=270 stop_phase=3: dynamic gmin stepping
- vswr fast_hot load_phase=270 stop_phase=5: dynamic gmin stepping
- vswr fast_hot load_phase=270 stop_phase=7: dynamic gmin stepping
- vswr fast_hot load_phase=225 stop_phase=1: dynamic gmin stepping
- vswr fast_hot load_phase=225 stop_phase=3: dynamic gmin stepping
- vswr fast_hot load_phase=225 stop_phase=5: dynamic gmin stepping
- vswr fast_hot load_phase=225 stop_phase=7: dynamic gmin stepping
- reset fast_hot vswr=3 load_phase=270 reset_phase=0: dynamic gmin stepping
- reset fast_hot vswr=3 load_phase=270 reset_phase=1: dynamic gmin stepping
- reset fast_hot vswr=3 load_phase=270 reset_phase=2: dynamic gmin stepping
- reset fast_hot vswr=3 load_phase=270 reset_phase=3: dynamic gmin stepping
- reset fast_hot vswr=3 load_phase=270 reset_phase=4: dynamic gmin stepping
- reset fast_hot vswr=3 load_phase=270 reset_phase=5: dynamic gmin stepping
- reset fast_hot vswr=3 load_phase=270 reset_phase=6: dynamic gmin stepping
- reset fast_hot vswr=3 load_phase=270 reset_phase=7: dynamic gmin stepping
- vswr ff_cold load_phase=315 stop_phase=1: dynamic gmin stepping
- vswr ff_cold load_phase=315 stop_phase=2: dynamic gmin stepping
- vswr ff_cold load_phase=315 stop_phase=3: dynamic gmin stepping
- vswr ff_cold load_phase=315 stop_phase=4: dynamic gmin stepping
- vswr ff_cold load_phase=315 stop_phase=5: dynamic gmin stepping
- vswr ff_cold load_phase=315 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=315 stop_phase=7: dynamic gmin stepping
- vswr ff_cold load_phase=270 stop_phase=1: dynamic gmin stepping
- vswr ff_cold load_phase=270 stop_phase=2: dynamic gmin stepping
- vswr ff_cold load_phase=270 stop_phase=3: dynamic gmin stepping
- vswr ff_cold load_phase=270 stop_phase=4: dynamic gmin stepping
- vswr ff_cold load_phase=270 stop_phase=5: dynamic gmin stepping
- vswr ff_cold load_phase=270 stop_phase=6: dynamic gmin stepping
- vswr ff_cold load_phase=270 stop_phase=7: dynamic gmin stepping
- reset ff_cold vswr=3 load_phase=315 reset_phase=0: dynamic gmin stepping
- reset ff_cold vswr=3 load_phase=315 reset_phase=1: dynamic gmin stepping
- reset ff_cold vswr=3 load_phase=315 reset_phase=2: dynamic gmin stepping
- reset ff_cold vswr=3 load_phase=315 reset_phase=3: dynamic gmin stepping
- reset ff_cold vswr=3 load_phase=315 reset_phase=4: dynamic gmin stepping
- reset ff_cold vswr=3 load_phase=315 reset_phase=5: dynamic gmin stepping
- reset ff_cold vswr=3 load_phase=315 reset_phase=6: dynamic gmin stepping
- reset ff_cold vswr=3 load_phase=315 reset_phase=7: dynamic gmin stepping
- switch_iv typ vg_on=1.533: direct
- switch_iv slow_hot vg_on=1.525: direct
- switch_iv slow_cold vg_on=1.603: direct
- switch_iv fast_hot vg_on=1.446: direct

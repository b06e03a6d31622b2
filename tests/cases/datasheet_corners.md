# Corner and crossing runs, extracted core

Written by scripts/corners.tcl (make pex) on commit 7654321. Every figure is from the extracted core, simulated by ngspice.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | pout_dbm 13.07, vd_peak_v 2.502, vdg_peak_v 1.865 |
| wake | slow_cold |  | FAILED: child process exited abnormally |
| pa | fast_hot |  | pout_dbm 13.4, vd_peak_v 2.478, vdg_peak_v 2.198 |
| reset | fast_hot | reset_phase=5 | vd_peak_v 2.7, vdg_peak_v 1.9 |

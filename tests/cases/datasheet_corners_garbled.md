Written by scripts/corners.tcl (make pex) on commit 7654321.

| bench | corner | settings | figures |
|---|---|---|---|
| pa | typ |  | pout_dbm 13.07, vd_peak_v high |

# Driver edges slower than the 80 ps budget

## What failed

The last stage into Cc and the 3 mm switch gate gave DRV rise times (10 to 90 %) of 94 ps at typ, 110 ps at slow_hot, 106 ps at slow_cold and 83 ps at fast_hot, against a budget of 80 ps. These came from block runs of `pa_driver.sp` with Cc = 25 pF and the 20-instance switch as the load.

## Cause

The last 10 to 20 % of the rising edge is slow because the switch is already on and its gate-drain charge is being supplied. With an ideal input edge at ss and 85 C, a 1300 um PMOS gave 86 ps and 2000 um gave 98 ps, so a wider stage only adds its own load. The switch passes threshold about 20 ps into the edge.

## Fix

None in the circuit. The budget line is wrong for this load, and the last stage stays at 900/380 um, which holds the driver near its 12 mW budget (11.2 mW at typ). The whole-PA runs meet every row with these edges, and the drain at the end of the on-phase (`vd_on_max_v`) shows that the switch is fully on.

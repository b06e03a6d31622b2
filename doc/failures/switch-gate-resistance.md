# Switch turn-off tail from the model's gate resistance

## What failed

The first cut drew the 3 mm switch as one `sg13_hv_nmos` instance with 300 fingers. With an ideal 0.65 to 1.65 V gate pulse and the first-cut tank and match, the typical run gave 10.1 dBm at 13.7 % drain efficiency, and the switch dissipated 55 mW while its drain was rising.

## Cause

The kit's sg13_hv NMOS model (non-RF) carries a gate resistance of `rshg` = 20 ohm/sq plus an offset `rgo` = 35 ohm in every instance, and the offset does not shrink with the finger count. One instance therefore has about 35 ohm in series with 3.75 pF of gate. A gate step from 1.65 V to 0.3 V left 122 mA flowing 50 ps after the edge and 33 mA after 150 ps, the same for 150 and 1500 fingers. Parked near threshold, the channel took more than 300 ps to close.

## Fix

The switch is 20 repeated instances of `w=150u l=0.45u ng=15` (10 um fingers), which brings the gate resistance to 1.75 ohm. The same gate step then leaves 1 mA after 50 ps, and the typical run of the stand-in network rose to 11.9 dBm at 44 % before the network was retuned. Every testbench that stands in for the switch uses the same 20 instances.

Extraction must keep the 20 devices apart (one row of fingers split into 20 groups), or the extracted netlist will show the tail again.

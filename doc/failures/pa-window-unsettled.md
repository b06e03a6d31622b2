# PAE read in a window where VDDD had not settled

## What failed

The pa bench gave 21.8 mW from VDDD and a PAE of 35.5 % at typ on the extracted core (circuits of commit b18e687), and the design review took the rise from about 15 mW as power that the bias redraw had added. A copy of the pa bench run to 170 ns, with each supply's power averaged over 15 ns windows (a deck made for this note and not committed), showed VDDD still moving through the measured window:

| window (ns) | typ (mW) | slow_hot (mW) | slow_cold (mW) |
|---|---|---|---|
| 60 to 75 | 23.4 | 16.6 | 17.5 |
| 75 to 90 | 27.8 | 21.4 | 22.6 |
| 90 to 105 | 18.9 | 21.6 | 22.8 |
| 105 to 120 | 15.8 | 14.8 | 20.4 |
| 120 to 135 | 15.7 | 13.2 | 13.8 |
| 135 to 150 | 15.8 | 13.1 | 13.7 |

EN rises at 43.8 ns, and the bench measured from 82.8 to 105 ns. VDDPA's power was settled there to within 1 %.

## Cause

The bias and the driver rail draw extra current for some 70 ns after EN, longest at slow_cold. The bench's run had been sized for the output power, which settles much sooner, and nothing checked the supplies.

## Fix

The pa bench now runs to 140 ns, so its window starts 74 ns after EN, and it compares VDDD's power in the two halves of the window. A drift of more than 2 % stops the run with an error (test `pa-unsettled`). At slow_cold the drift is now -0.40 % and VDDD gives 13.7 mW, with a PAE of 39.1 % (pa bench, extracted core, commit 5a56843). The ports bench, which gives the supply current by state, runs to 140 ns too.

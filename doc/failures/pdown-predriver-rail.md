# Power-down read during the predriver rail's discharge

## What failed

After the predriver got its own rail (VPRE, held until DRV_EN falls), the `.ci/run` of commit 5125d8f on a clean clone failed the power-down row: 2.47 uA at fast_hot (at most 2 uA), 2.43 uA of it from VDDD, on the extracted core. The pdown bench of the branch that made the change had given 0.246 uA. The planted fault `no_clock_gate` could then catch nothing, and signoff said so.

## Cause

The flip-flops power up in an arbitrary state, and in that run's operating point DRV_EN started high, so VPRE was on until DRV_EN fell on a clock edge at 22 ns. VPRE's 20 pF then discharged through its 10 um pull-down for some 70 ns, and VDDD drew up to 30 uA meanwhile, falling with VPRE. The bench averaged from 50 to 133 ns. VDDD's current over the extracted pdown bench at fast_hot (a copy of the deck with wider saves, not committed):

| window (ns) | VDDD (uA) |
|---|---|
| 50 to 70 | 7.76 |
| 70 to 90 | 1.70 |
| 90 to 110 | 0.386 |
| 110 to 133 | 0.245 |

The same tail follows every burst, from the clock edge that ends the stop. It is about 0.5 pC, which is nothing against the power-down current over any real off time, but it is not power-down.

## Fix

The pdown bench runs to 193 ns, so its 83.3 ns window starts 88 ns after that edge, and it compares VDDD's current in the two halves of the window. A fall of more than 0.05 uA stops the run with an error (test `pdown-unsettled`). The circuit was not changed, because a stronger pull-down on VPRE would also pull the last stage's input low sooner after a reset and lift DRV from a VDRV that is still at about 0.45 V. The extracted pdown bench at fast_hot now gives 0.243 uA (0.010 uA from VDDPA, 0.232 uA from VDDD) with a drift of -0.006 uA (the circuits and bench of commit 89f0c49).

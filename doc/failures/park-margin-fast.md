# Park margin below its window at the fast corners

## What failed

The plan asks for the park voltage to sit 20 to 80 mV below the switch threshold at every corner and crossing. The wake bench prints `park_margin_mv`: the threshold copy's gate voltage at 1 uA per um of width (one switch instance, drain at VDDPA, gate ramped), less VB at DRV_EN's first rise after EN. With XRTOP at 3.2 um (225 ohm), the wake runs of commit 0627b82 gave:

| corner | schematic (mV) | extracted core (mV) |
|---|---|---|
| fast_hot | 6.5 | 6.6 |
| ff_cold | | 18.7 |
| ff_hot_low | | 16.9 |
| ff_hot_wcscap | | 21.2 |
| typ | | 29.4 |
| ss_hot_bcscap | | 41.2 |
| ss_hot_typcap | | 50.2 |
| slow_cold | | 57.8 |
| slow_hot | 61.1 | 62.6 |

The extraction moves the margin by 0.1 mV at fast_hot and 1.5 mV at slow_hot. The fast corners were outside the window on the schematic already. At 6.6 mV below that threshold, the 3 mm switch carries about 2.5 mA at its drain supply while parked.

## Cause

XRTOP was sized in the bias block bench, with a stand-in for the rest of the PA, to put VB 45 mV below the threshold at typ. That deck and its threshold definition are not kept in the project. With the same XRTOP, the wake bench on the whole PA gives 29.4 mV at typ (extracted). The spread from fast_hot to slow_hot (56 mV on the extracted core) fits the 60 mV window. The window's position did not.

## Fix

XRTOP is 4.05 um long (280 ohm against 225 ohm, from an ngspice operating point of the kit's rppd at typical and 27 C), which moves VB down by about 15 mV at fast_hot and 17 mV at slow_hot. It is drawn 0.35 um higher in `pa_bias_ref`, so that its lower head still lands on the VB track. Attempts, all from the wake bench:

1. 4.4 um, schematic: 27.0 mV at fast_hot and 84.5 mV at slow_hot. Too far at slow_hot.
2. 4.1 um, schematic: 21.9 mV and 78.6 mV. Adding the extraction's 1.5 mV at slow_hot would leave about 80 mV.
3. 4.05 um, extracted core: 21.1 mV at fast_hot and 79.4 mV at slow_hot. Pout at slow_hot went from 11.88 to 11.86 dBm and drain efficiency from 54.0 to 54.5 %.

The figures at every corner and crossing with 4.05 um are in the record of the extracted corner runs (make pex). The window is met with about 1 mV to spare at each end, so the spread from fast_hot to slow_hot is now the limit, not the position.

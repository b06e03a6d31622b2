# Class-E network retuned in the transient

## What failed

The network from the choke equations (R = 15 ohm, shunt 2.16 pF, C1 8.75 pF, L2 6.6 nH, Lm 3.4 nH, Cm 2.35 pF beside the trap) gave, with the 20-instance switch and an ideal gate pulse parked 50 mV below threshold, 12.0 dBm at 45 % at typ and 10.0 dBm at 38.8 % at slow_hot with cap wcs. That leaves no margin for the driver, the extraction or the corners.

## Cause

The 68 nH feed is far from a choke (q about 0.46), and the Q-of-10 coils take about 2 dB. The ideal-switch optimum is not the optimum of this network.

## Fix

Csh, C1, L2, Lm and Cm were searched in the transient, one at a time in steps of 12 % halved on each pass, scoring slow_hot (cap wcs) and typ together so that the MIM corner is centred (see the review table, MIM corner detune). The search ran ngspice on the same stand-in. The result: shunt MIM 1.6 pF, C1 21 pF, L2 5 nH, Lm 2 nH, Cm 0.5 pF, trap 2 nH with 3.9 pF. With the ideal gate pulse it gave 13.7 dBm at 56 % (typ), 12.6 dBm at 51.5 % (slow_hot), 14.0 dBm at 56.8 % (fast_hot) and 14.5 dBm at 59 % (ff at -40 C, cap bcs), with peaks of 2.5 to 2.7 V.

The series branch now resonates near 490 MHz and is inductive at 900 MHz, and the trap's 5.2 pF at 900 MHz does most of the L-match's shunt arm. The drain peak is about 2.8 VDDPA instead of 3.56 VDDPA, which leaves room under the 3.6 V limit.

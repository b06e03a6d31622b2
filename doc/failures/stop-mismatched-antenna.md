# Stop into a mismatched antenna rings the drain with the switch on

## What failed

With the antenna at VSWR 3:1, a stop rang the drain well above the steady burst while the switch still conducted (design review, finding 22). The figures below are from the VSWR bench (`benches/vswr.sp`, antenna in `benches/antenna.inc`) at fast_hot on the extracted core with the wire loads, run with `GOOLARK_NETLIST=extracted tclsh scripts/bench.tcl vswr fast_hot load_phase=L stop_phase=S` on commit 34316d8, or with the same deck plus saves of VB, VDRV, VPRE and the choke's current for the waveforms.

| load phase | stop phase | burst drain peak | stop drain peak | drain-to-gate peak |
|---|---|---|---|---|
| 0 | 5 | 2.179 V | 3.550 V, 14.4 ns after EN, gate at 0.675 V | 2.886 V |
| 315 | 0 | 2.828 V | 4.215 V, 16.2 ns after EN | 3.698 V |
| 270 | 0 (make pex on ea34fb6) | 3.158 V | 3.423 V | 2.800 V |

The switch's threshold (1 uA/um on the threshold copy) is 0.564 V at fast_hot. At load phase 315 the drain reached 4.07 V while the gate was above it.

## Cause

The choke carries about 60 mA in the burst. When EN fell, the header on VDRV turned off over about 10 ns and then VDRV fell from 1.1 to 0.6 V in 3 ns, where the predriver, which ran on VDRV too, stalled. The gate's swing ended within two carrier periods with the choke's current still at 54 to 58 mA. That current then had nowhere to go but the drain's capacitance and the network behind C1, which at load phases 270 to 315 is a small capacitance with little resistance, so the drain rang at about 180 MHz. Its first peak came while the last, shrunken pulses of the drive still lifted the gate above threshold, with VB pulled up to 0.6 V through the clamp.

Holding the gate fully on does not help, because the choke then sees VDDPA and its current grows by 14 mA/ns. The switch's average current has to fall slowly enough for the choke to follow, which means over several periods of the ring.

## Fix

The predriver now has its own rail, VPRE, from a header in `pa_drvsup` that is on while BIAS_EN or DRV_EN is high. On EN low the header of VDRV turns off at once, and only the last stage still runs from VDRV. Its input keeps its full swing from the predriver, so the stage never stalls, and its output, and with it the gate's swing, fades with VDRV. VDRV's MIM is twice as large (172 pF) and its pull-down is a weak one for power-down only, so the last stage's own load drains it. At fast_hot the choke's current then falls from 60 mA to zero over about 20 ns. DRV_EN still falls on the second clock edge after EN and stops the carrier. VPRE comes up with BIAS_EN, ahead of VDRV, so the last stage's input is high and DRV low before the rail of the last stage rises.

Attempts, same bench, corner and core (the middle two were steps between commits 34316d8 and ed06090, the last is ed06090):

| change | load 0, stop 5 | load 315, stop 0 |
|---|---|---|
| none (commit 34316d8) | 3.550 V | 4.215 V |
| predriver on VPRE, VDRV's header off at once, pull-down 100 um, 86 pF | 3.396 V | 4.121 V |
| pull-down 4 um | 3.000 V, gate 0.693 V at the peak | 2.931 V |
| VDRV's MIM 172 pF | 2.357 V | 2.883 V |

With the last change the drain's peak while the gate is above threshold is 1.406 V at load phase 315 and 1.154 V at load phase 270, where the stop gives 3.149 V, no more than the burst.

Runs on commit 5076b51 (the same circuits as ed06090), extracted core, with `GOOLARK_NETLIST=extracted tclsh scripts/bench.tcl BENCH CORNER ...` (the load phase 270 and 315 rows at fast_hot came from the same deck with extra saves):

| bench and case | corner | figures | before |
|---|---|---|---|
| vswr, load 0, stop 5 | fast_hot | stop 2.357 V, burst 2.179 V, drain-to-gate 1.869 V, drain while conducting 1.987 V (threshold 0.564 V) | stop 3.550 V |
| vswr, load 315, stop 0 | fast_hot | stop 2.883 V, burst 2.827 V, drain-to-gate 2.344 V, drain while conducting 1.406 V | stop 4.215 V |
| vswr, load 270, stop 0 | fast_hot | burst 3.152 V (drain-to-gate 2.623 V), stop 3.149 V, drain while conducting 1.154 V | burst 3.158 V, stop 3.423 V |
| reset, antenna VSWR 3:1 at load 315, reset phase 2 | fast_hot | drain 2.882 V, drain-to-gate 2.342 V | |
| pa | slow_hot | 11.62 dBm, drain efficiency 53.59 %, PAE 29.80 % | 11.69 dBm, 53.65 %, 30.05 % |
| pa | typ | 12.91 dBm, 58.64 %, PAE 35.30 %, HD2 -36.2 dBc | 12.93 dBm, 58.71 %, 35.49 % |
| wake | typ | 30.0 ns, park margin 50.1 mV, drain 2.443 V | 30 ns, 50.1 mV, 2.459 V |
| wake | slow_cold | 32.2 ns, park margin 61.3 mV, drain 2.457 V | 32.2 ns, 61.3 mV, 2.620 V |
| pdown | fast_hot | 0.246 uA | 0.237 uA |
| gap, one clock period | fast_hot | return 51.1 ns, 13.25 dBm, drain 2.447 V | 51.1 ns, 13.22 dBm, 2.443 V |

The "before" column is make pex on commit ea34fb6, except the two stop figures of the first rows, which are from commit 34316d8. The reset bench's pout_dbm is taken as the port voltage over 50 ohm and means nothing with the antenna in place. EN is launched 1 to 5 ns after a clock edge, so DRV_EN falls 37 to 41 ns after EN and the fade is over by then. After RST_N, which has no such timing, it can fall 21 ns after, with VDRV still near 0.45 V and the choke carrying about 4 mA. The reset run above is such a case (RST_N 0.85 ns before a clock edge, DRV_EN 21.7 ns after it), and the reset-phase sweep of make pex covers the others.

## In the record of make pex

make pex on commit 084c56d (`doc/runs/corners_pex.md`, extracted core, the cells of commit 89f0c49, which added the source straps, the boost copies' ground and the shorter wake window to those of 5076b51) ran the stop into the antenna at fast_hot at 8 load phases by 4 stop phases, every stop phase at the two load phases with the highest peak (270 and 225), the same 16 runs at ff, -40 C, and the reset bench at load phase 270 with RST_N at 8 phases at both corners. The worst of each load phase's runs:

| bench | corner | load phase | runs | burst drain | burst drain to gate | stop drain (worst stop phase) | drain while the gate is above threshold | drain to gate, whole run |
|---|---|---|---|---|---|---|---|---|
| vswr | fast_hot | 0 | 4 | 2.171 V | 1.697 V | 2.358 V (stop phase 6) | 2.030 V | 1.884 V |
| vswr | fast_hot | 45 | 4 | 2.416 V | 1.655 V | 2.412 V (stop phase 4) | 2.416 V | 1.655 V |
| vswr | fast_hot | 90 | 4 | 2.478 V | 1.857 V | 2.402 V (stop phase 2) | 2.478 V | 1.857 V |
| vswr | fast_hot | 135 | 4 | 2.447 V | 1.957 V | 2.315 V (stop phase 0) | 1.974 V | 1.957 V |
| vswr | fast_hot | 180 | 4 | 2.775 V | 2.247 V | 2.639 V (stop phase 0) | 1.174 V | 2.247 V |
| vswr | fast_hot | 225 | 8 | 2.973 V | 2.445 V | 2.975 V (stop phase 0) | 1.083 V | 2.445 V |
| vswr | fast_hot | 270 | 8 | 3.105 V | 2.560 V | 3.125 V (stop phase 2) | 1.157 V | 2.578 V |
| vswr | fast_hot | 315 | 4 | 2.812 V | 2.272 V | 2.869 V (stop phase 0) | 1.449 V | 2.327 V |
| vswr | ff_cold | 225 | 8 | 3.071 V | 2.467 V | 3.075 V (stop phase 0) | 1.325 V | 2.467 V |
| vswr | ff_cold | 270 | 8 | 3.272 V | 2.659 V | 3.292 V (stop phase 5) | 2.011 V | 2.677 V |
| reset | fast_hot | 270 | 8 | | | 3.126 V (reset phase 4) | | 2.577 V |
| reset | ff_cold | 270 | 8 | | | 3.291 V (reset phase 3) | | 2.676 V |

Those two load phases are fast_hot's worst, not ff, -40 C's. The vswr and reset benches run one by one on the same cells (`GOOLARK_NETLIST=extracted tclsh scripts/bench.tcl vswr ff_cold load_phase=L stop_phase=S` and `... reset ff_cold vswr=3 load_phase=315 reset_phase=R`, commits 6415f5c and 552a1bf) give at ff, -40 C:

| case | burst drain | stop drain | drain while the gate is above threshold | drain to gate |
|---|---|---|---|---|
| load phase 0, stop phase 0 | 2.314 V | 2.835 V | 2.835 V | 2.196 V |
| load phase 45, stop phase 0 | 2.577 V | 2.586 V | 2.586 V | 1.777 V |
| load phase 90, stop phase 0 | 2.572 V | 2.499 V | 2.572 V | 1.902 V |
| load phase 135, stop phase 0 | 2.521 V | 2.390 V | 1.998 V | 1.948 V |
| load phase 180, stop phase 0 | 2.828 V | 2.707 V | 1.182 V | 2.225 V |
| load phase 315, stop phases 0 to 7 | 3.019 V | 3.497 to 3.720 V (stop phase 2) | 3.414 to 3.720 V | 2.796 to 3.085 V |
| load phase 315, RST_N at reset phases 0 to 7 | | 3.495 to 3.718 V (reset phase 2) | | 2.794 to 3.083 V |

So ff, -40 C is worst at load phase 315, where the stop and the reset still exceed the specification's 3.6 V with the switch conducting. make pex now sweeps the load phase at ff, -40 C too and takes each corner's own two worst load phases (commit fa8198c); its next record will hold these cases.

## Still open: the stop at ff, -40 C

At ff, -40 C, 0.95 V (ff_cold) the same stop still rings (3.720 V on the cells of 89f0c49, above). On commit 5076b51, load phase 315, stop phase 0 gave a stop peak of 3.717 V, 3.560 V of it with the gate above the switch's threshold of 0.634 V, and a drain-to-gate peak of 3.105 V. Load phase 270 gives 3.323 V at the stop, 1.809 V while conducting, and 3.304 V in the burst (vswr bench, extracted core, commit 5076b51). The driver of commit 34316d8 gave 4.004 V at load phase 315 there, all of it with the gate above threshold. RST_N in the burst into the same antenna (reset bench, reset phase 2, so DRV_EN falls 21.7 ns after RST_N) rings to 3.851 V at ff_cold, above the specification's 3.6 V (4.077 V with the driver of commit 34316d8), and 2.882 V at fast_hot. Into 50 ohm the same reset gives 2.530 V at ff_cold (2.656 V in make pex on ea34fb6). VDRV falls smoothly there too, but the last stage stops switching near 0.6 V, where its PMOS, whose gate the predriver can pull only to ground, is at its threshold in the cold. Its output pulses then shrink to nothing within two periods while the choke still carries 45 mA. The gate's swing above VB is about 0.78 VDRV, so at that VDRV the switch still conducts fully, and the fade of VDRV alone cannot end the choke's current before the last stage stalls at every corner.

A faster fall of VB does not help by itself. With VB's power-down pull-down widened from 10 to 40 um (a trial on the extracted netlist only, not in the bias block), load phase 315 at ff_cold rose to 4.242 V, all of it with the gate above threshold. VB starts to fall only about 9 ns after EN (not traced further), and it then steepened the collapse at the stall instead of leading it. At fast_hot the same trial left the stop at 2.883 V.

What is left is a fade that ends the switch's conduction before the last stage stalls at every corner. Two ways remain untried. One is to narrow the drive's pulses in the predriver at full swing, so that the last stage never runs at a low rail. The other is a gate low level that falls from the moment EN falls, steadily, by about 0.5 V over 15 to 20 ns, which needs a change in the bias block and its enable timing. A larger VDRV capacitor spreads the stall over more periods, but the fade then outlasts the earliest fall of DRV_EN. With 344 pF (four 240 um units) load phase 315 at ff_cold gave 3.083 V at the stop and 1.637 V while conducting, but the reset bench with the antenna at load phase 315 (RST_N 0.85 ns before a clock edge, so DRV_EN falls 21.7 ns after it) rang to 5.250 V at ff_cold and 2.854 V at fast_hot, because DRV_EN cut the drive while the gate still swung. A fade longer than about 20 ns needs the sequencer to count more edges after RST_N before DRV_EN falls.

## Still open: the steady burst at load phases 225 and 270

The stop no longer rises above the burst at fast_hot, but the burst itself peaks at 3.152 V at load phase 270 (drain-to-gate 2.623 V, commit 5076b51), above the kit card's 3.0 V; make pex on 084c56d gives 3.105 V there at fast_hot and 3.272 V at ff, -40 C, and ff, -40 C also exceeds 3.0 V at load phases 225 (3.071 V) and 315 (3.019 V). At VSWR 3:1 the drain sees a circle of loads through the match, from about 8.7 + j15 ohm to 37 + j26 ohm, against 17.5 + j12.6 ohm at 50 ohm. The peak is highest on the low-resistance side with 15 to 20 ohm of reactance. Lowering L2 from 4.5 to 3.5 nH moves the circle down by about 5.6 ohm, so the worst point moves to another phase. In a copy of the pa bench with the antenna in place of its 50 ohm load (outside the repository), at fast_hot on commit 5076b51 with L2 set for the run, the peak fell to 2.936 V at load phase 270 and rose to 3.110 V at load phase 225 (3.035 V before). The pa bench itself at slow_hot gave 12.44 dBm and a drain efficiency of 52.1 % (11.69 dBm and 53.65 % before), and the drain at the end of the on-phase rose from 0.15 to 0.18 V. L2 stays at 4.5 nH. Closing this needs a match whose VSWR circle at the drain avoids the low-resistance, inductive side, or a drain limit in the burst.

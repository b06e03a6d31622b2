# Power-down held off by a stopped clock

## What failed

The datasheet lets CLK stop at either level at any time, and the specification puts no condition on the clock for the power-down current. When EN fell 1 ns after a rising CLK edge and CLK then stopped low before its next rising edge, with the carrier running, both supplies drew 3233.5 uA from 167 to 250 ns after EN fell at fast_hot (VDDPA 0.28 uA), against at most 2 uA. That is the pdown_clkstop bench on the extracted core, `signoff sim` at fast_hot on commit 465dee7. Copies of that bench with wider saves gave 2889 uA at typ, 2589 uA at slow_hot, 2583 uA at slow_cold and 3206 uA at ff, -40 C.

## Cause

VPRE, the predriver's rail, was on while BIAS_EN or DRV_EN was high. DRV_EN falls only on the second rising CLK edge after EN or RST_N falls. With CLK stopped before that edge, DRV_EN stayed high, VPRE stayed on and the predriver kept switching the running carrier into the last stage, about 3 mA from VDDD, for as long as CLK was stopped. Only VDRV went off. The flip-flops can also power up with DRV_EN high, and that held VPRE on in the same way until CLK ran. A copy of the pdown bench with CLK held low and the DRV_EN flip-flop set by an initial condition (schematic core, fast_hot, not kept in the project) drew 3274 uA from VDDD with VPRE at 1.247 V.

## Attempts

1. VPRE's DRV_EN term gated by VDRV, through an lv NMOS in series with the DRV_EN input of the rail's NOR. A DC sweep of that gate alone put its trip at 0.24 V (fast_hot) to 0.36 V (ss, -40 C). Runs of the failing case with VPRE left on showed that VDRV falls quickly only while the last stage can still lift DRV. After that it creeps, and 250 ns after EN fell it was still 0.29 V at slow_hot and 0.35 V at slow_cold. The trip would then come hundreds of nanoseconds late at the slow corners. Reading the gate's high level off the same runs, VPRE could be cut safely once VDRV is below 0.36 V at fast_hot but already below 0.56 V at slow_cold, and no one threshold tracks that spread. Not built.
2. A timer on BIAS_EN. A node (hold) is charged while BIAS_EN is high and discharges through an rppd resistor after BIAS_EN falls, and VPRE's enable becomes BIAS_EN or (DRV_EN and hold). The second CLK edge, at most 42 ns after BIAS_EN falls, still ends VPRE first whenever CLK runs, so the clocked stop is unchanged. With an hv pair on hold in the NOR and 52 kohm, the hold lasted 52 to 111 ns over eight corners and crossings (pa_drvsup alone with a resistive load on each rail, decks not kept), because at ss, -40 C the hv thresholds nearly fill VDDD and the trip falls toward ground. An lv pair keeps the trip near mid-rail. With 68 kohm and 1.34 pF the hold is 59 to 94 ns over the same runs.
3. The timer alone brought the fast_hot case to 1.5 uA, falling to 0.95 uA across the window, which the bench's settling check refuses. Two currents remained. While hold decayed slowly through the lv NMOS's threshold, that NMOS leaked through the NOR. VDRV, left at 0.15 to 0.35 V, discharged through its 4 um pull-down over microseconds, and VDDD supplied the charge that its header's drain capacitance (about 1.6 pF to the VDDD well, from that current and VDRV's slope in a copy of the bench with a probe in each block's VDDD, schematic core) lost meanwhile. An NMOS on HP now clears hold once VPRE is off (XHK), which also makes the trip regenerative. An 80 um NMOS on HP empties VDRV at the same moment (XMNE). In the clocked stop it acts at the second CLK edge, where VDRV used to be left at 0.32 to 0.53 V (40 ns after EN in the runs with the rail left on) to discharge through the 4 um pull-down alone. The pdown bench has no burst, so it never showed that tail.

## Fix

The third attempt is the circuit now in `pa_drvsup`. The pdown_clkstop bench on the extracted core at fast_hot (`signoff sim` on the circuit of the commit that adds this note) gives 0.368 uA (VDDPA 0.142 uA, VDDD 0.226 uA) from 167 to 250 ns after EN fell, with a drift of -0.028 uA across the window, a drain peak of 2.406 V (2.406 V before), and VPRE through half its level 68.2 ns after EN fell. The power-up copy above now gives 0.253 uA with DRV_EN still high and VPRE at 0 V.

The runs before the clock stops are unchanged. The wake bench at fast_hot (EN 1 and 5 ns after the edge), slow_hot and slow_cold and the reset bench at slow_cold, each run once on the extracted core, gave the figures of make pex on 084c56d to within 0.03 mV of park margin and 0.5 mV of drain peak, with the same wake-up times. The gap bench at fast_hot with a gap of one clock period and at slow_cold with two gave the same return times, 51.1 and 30.0 ns. The pdown bench at fast_hot gave 0.247 uA against 0.243 uA. Over the 20 ns wake window VDDD draws 0.1 mA (typ) to 0.7 mA (fast_hot) more than before (ports bench, make pex on 49c2d7a against 084c56d), which we take to be XMNE conducting against the header until HP falls, with the charge of hold; the burst's supply currents did not move.

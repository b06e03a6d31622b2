Design review
=============

The plan was reviewed before any circuit existed, a second review added one case on reset, a review of the first cut added findings 11 to 13, the review of the drawn core findings 14 to 21, and the review of the redrawn core findings 22 to 28. Findings 34 and 35 are cases met after that review, and findings 29 to 33 belong to the later modes, which are not built yet. Each finding below has the run or test that shows it on the transistors and its state now. The figures are from the redrawn, extracted core (pa_core extracted by Magic, capacitance only, the switch as its 20 instances, the drawn drain and ground paths carried as resistors at the core's pins, the boost copies' ground as a resistor in the core, the rest of the PA as schematic):

- "signoff run" is the recorded ``signoff run`` of both configurations in ``doc/runs/signoff.md`` (extracted core, the CI run of commit 36b6ec8 on a clean clone);
- "make pex" is ``doc/runs/corners_pex.md`` (extracted core, the corners, crossings, sweeps, mismatch samples, VSWR, EN gap, routed-sequencer, switch current, ports and clock-stopped runs, commit 49c2d7a);
- "make model" is ``doc/runs/model.md`` (commit 49c2d7a);
- "make corners" is ``doc/runs/corners.md`` (schematic, commit 49c2d7a).

Each was made in a clean clone of its commit. 36b6ec8 holds the circuits, layout and RTL of 49c2d7a, and its pdown_clkstop bench also prints the burst's output power, which the records of 49c2d7a lack. make model of 49c2d7a also wrote the model's defaults (``model/pa_model_typical.svh``); the signoff run's model bench passes the parameters it fits at each corner and runs no stop, so those defaults do not enter its figures.

A block bench is a run of one block with a stand-in of the rest, made while that block was designed. Those decks are not kept in the project, and their figures are marked as such.

.. list-table::
   :header-rows: 1
   :widths: 18 22 7 25 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run or test, and state
   * - 1. Switch current at the class-E peak
     - slow_hot, 0.85 V: 94 mA needed, a bare AC-coupled gate gives 0.45 V of overdrive and 45 to 68 mA
     - high
     - Clamp from VB to the gate, its gate on the drain, so the gate's low level is VB. Switch widened to 3 mm as 20 repeated instances
     - ``vd_on_max_v`` at every corner and crossing in the pa bench: 0.035 V (ff, -40 C) to 0.154 V (slow_hot) (make pex). Switch current at each locked corner with the gate at that corner's on-level (``switch_iv``, make pex): 68.2 mA at 0.1 V and 120.9 mA at 0.2 V at slow_hot, 1.47 ohm. Pout and drain efficiency at slow_hot: 11.59 dBm and 52.9 % (signoff run). Shown. The block bench of the bias gave 132 mA at Vds 0.2 V at slow_hot, and ``switch_iv`` of make pex gives 120.9 mA (the schematic switch at the extracted run's gate on-level, without the drawn paths), against the 140 mA budget line: the budget is missed, while the rows it protects are met. Open, on the pending list (``switch_current_budget``); the datasheet's switch on-current table gives every locked corner
   * - 2. Drain-to-gate voltage above the gate rating
     - fast_hot: the gate's low level near 0 V gives VDG of 3.47 V steady and 3.57 V in transients
     - high
     - The clamp of finding 1 keeps the low level at VB
     - ``vdg_peak_v`` in the pa, wake, reset and gap benches at every corner, crossing, sweep and mismatch sample in a 50 ohm load: at most 2.15 V (wake, ff at 85 C with cap wcs, EN 5 ns after the clock edge) (make pex). Shown, below the 3.1 V budget. Into a VSWR 3:1 antenna the drain-to-gate peak reaches 3.085 V at the stop at ff, -40 C, load phase 315, above the card's 3.0 V, and at most 2.66 V in every burst (finding 22)
   * - 3. MIM corner detune at slow_hot
     - cap wcs moves the load from 14.5+j16.8 to 13.2+j19.9 ohm, 1.2 to 1.45 dB less Pout
     - medium
     - The network was tuned in the transient with typ and slow_hot (cap wcs) scored together; it was retuned on the extracted core (finding 11)
     - Pout at slow_hot and the crossings ss_hot_typcap, ss_hot_bcscap and ff_hot_wcscap (make pex): slow_hot gives 11.59 dBm and 52.9 % with cap wcs, 11.80 dBm and 55.1 % with cap typ and 11.81 dBm with cap bcs, so the MIM corner costs at most 0.22 dB there, and ff at 85 C with cap wcs gives 12.89 dBm and 53.6 %. Shown
   * - 4. Second harmonic
     - typical: -23 to -24 dBc without a trap
     - medium
     - Series trap of 2 nH and 3.9 pF at the port, tuned to 1.8 GHz, Cm reduced to 0.5 pF
     - ``hd2_dbc`` at every corner and crossing: -36.5 dBc at typ, at worst -34.4 dBc at slow_cold (make pex). Shown, inside the -30 dBc target
   * - 5. Feed inductance is no choke
     - 27 nH with 2.16 pF, q of 0.73, peak 4.1 VDD (3.70 V at typical)
     - high
     - 68 nH feed, network tuned in the transient with the feed in place
     - ``vd_peak_v`` of the pa bench at every corner and crossing: 2.09 to 2.64 V, the highest at ff, 85 C, cap wcs, and 2.50 V at ff, -40 C, 0.95 V, cap bcs (make pex). Shown, below the 3.45 V budget
   * - 6. Clocked flip-flops in power-down
     - fast_hot, 1.26 V, 48 MHz: 0.9 uA for each idle flip-flop
     - high
     - Flip-flops on ``gclk = CLK | !run``, ``run = EN | DRV_EN``
     - ``idd_off_ua`` at fast_hot: 0.247 uA, of which 0.229 uA from VDDD (signoff run and make pex; it was 0.171 uA before the bias redraw, finding 25). The planted fault that removes the gate is caught by the row ``idd_off`` (signoff run), and the sequencer's testbench also fails under it (384 failures in ``make seq_bench`` on a patched copy), because a register written in a long gap must keep its value over two CLK edges. Shown, with a small catch margin, because the rest of the PA draws far less than budgeted
   * - 7. Driver leakage in power-down
     - fast_hot: 700 um of sg13_lv off devices leak 3 to 7 uA
     - high
     - sg13_hv PMOS header for VDRV on BIAS_EN
     - ``idd_off_ua`` with its VDDD and VDDPA parts (pdown bench). The planted fault that leaves the header on is caught by the row ``idd_off`` (signoff run). Shown
   * - 8. Abrupt stop overshoots the drain
     - fast_hot: 18 pJ in the feed rings the drain to 3.3 to 3.7 V, depending on the stop phase
     - high
     - BIAS_EN falls with EN at once, the rail fades, DRV_EN falls two edges later. The predriver inverts the carrier so the fading chain stalls with the switch off (see ``doc/failures/driver-soft-stop.md``)
     - See finding 12 for the stop on the extracted core. Shown. The first cut, which stalled with DRV high, reached 3.31 V in the typical wake run
   * - 9. Bias window
     - slow_cold against fast_hot: 75 mV of spread in a 60 mV window, and 28 mV of RF drag on the replica
     - medium
     - VB decoupling of 50.7 pF, replica fed from a mirror with a current-ratio sink, nine wake copies for the settling; XRTOP lengthened to 4.05 um (finding 13)
     - ``park_margin_mv`` in the wake bench at every corner and crossing, with EN 1 ns and 5 ns after the clock edge: 32.9 mV (fast_hot) to 67.3 mV (slow_hot, EN 5 ns after the edge), with the boost copies' ground drop carried (make pex), and 32.1 to 50.0 mV over ten mismatch samples each at typ and fast_hot with EN 5 ns after the edge (findings 21 and 24). Shown, inside the 20 to 80 mV window by 12.1 mV and 12.7 mV. ``vb_park_v`` is 0.52 V (ff, 85 C, cap wcs) to 0.71 V (slow_cold) 15 ns after EN. ``i_park_ua`` does not show a park current yet: Rg with Cc and the gate gives about 34 ns, so the gate is still well below VB when the drive starts, and the figure (-43 to -25 uA) is the feed network recharging. A park current needs a longer bias-only phase than the sequence has
   * - 10. Sign-off time
     - about 225 CPU-minutes of simulation, 28 minutes on 8 cores before the flow
     - medium
     - CPU budgets for each run, the model fitted from one run a corner, circuit faults aimed at the pdown bench
     - CPU times in ``doc/cpu_times.md``. With the extracted core one pdown run takes five times its schematic time (216 CPU-seconds at fast_hot), and the whole ``.ci/run`` of commit d74df82 on a clean clone took 22.0 minutes on 8 cores. With the switch extracted as its 20 instances it took 44 minutes on the landing of the redrawn core and 55.5 minutes in a later run. With a 10 ps maximum step, ``reltol=1e-3`` (47 % of the CPU time, Pout within 0.01 dB) and the tank fault judged at typ alone, the whole ``.ci/run`` of ea34fb6 on a clean clone took 654 s (10.9 minutes) on 8 cores. Once the pa and pdown benches measured settled windows (140 ns and 193 ns), the run of c949905 took 1536 s (25.6 minutes) and that of 089da6e, with nothing else running, 969 s (16.2 minutes). Shown
   * - 11. No zero-voltage switching
     - typical steady burst, schematic of the first cut: the gate rises through mid-swing with the drain at 1.38 V, about 1.5 VDDPA, so the shunt capacitance is discharged through the switch every cycle
     - medium
     - Drawn drain wiring (about 0.5 pF) taken out of the shunt MIM (1.6 to 1.2 pF), C1 84 pF (a DC block), L2 4.5 nH, tuned in the transient on the extracted core (``doc/failures/switch-drain-wiring.md``)
     - ``vd_turnon_v`` of the pa bench at typ: 1.378 V on the schematic and 1.284 V on the extracted core before the retune (``tclsh scripts/bench.tcl pa typ`` at commit bcdae20, drain efficiency 54.8 % and 56.0 %), 0.992 V after on the core of b5f6a91 (59.6 %), and 1.122 V on the redrawn core with the switch's source straps, the clamp extracted as drawn and the driver's two rails (make pex, 57.6 % and 12.85 dBm). Pout at slow_hot stays 1.59 dB above its limit. Mended in part: turn-on is not at zero voltage, and at fast_hot and ff, -40 C it is 1.46 V and 1.50 V. Open, on the pending list (``zero_voltage_turnon``)
   * - 12. The stop is the worst drain stress
     - wake bench at slow_cold, schematic of the first cut: the drain rings to 3.06 V after EN falls, against 2.4 V in the steady burst
     - high
     - None needed while the extracted core keeps the stop under 3.45 V at every corner, crossing and stop phase
     - ``vd_peak_v`` of the wake bench at every corner and crossing, slow_cold included: at most 2.66 V (ff, 85 C, cap wcs) (make pex). Stop-phase and reset-phase sweeps of 8 phases at fast_hot and at ff, -40 C (make pex): 2.406 to 2.407 V at fast_hot and 2.509 to 2.510 V at ff, -40 C, at every phase, which is the steady burst's peak there, so in a 50 ohm load neither the stop nor the reset adds to it since the driver's fade of finding 22 (before it, ff, -40 C gave 2.65 and 2.66 V at phase 2, make pex of ea34fb6). The wake and reset benches of CI stop at phase 2. Shown in a 50 ohm load. Into a VSWR 3:1 antenna, see finding 22
   * - 13. Park margin at the first drive edge
     - 81.6 mV below threshold at slow_hot against the 20 to 80 mV window (bias block bench)
     - medium
     - The wake bench measures it on the whole PA at DRV_EN's first rise, against a threshold copy at 1 uA/um. With that threshold the fast corners were below the window (6.6 mV at fast_hot, extracted, 6.5 mV schematic); XRTOP lengthened from 3.2 to 4.05 um (``doc/failures/park-margin-fast.md``, three recorded attempts)
     - ``park_margin_mv`` of the wake bench: see finding 9. Shown
   * - Second review, case 1. Reset during a burst
     - 0.95 V, RST_N at any carrier phase: an asynchronous clear of DRV_EN cuts an on-pulse short, about 5.6 V by hand analysis
     - high
     - RST_N reaches the flip-flops only through BIAS_EN, so DRV_EN clears on the second clock edge after, as for EN
     - Project row ``vd_peak_reset`` (reset bench) at every corner, with the row ``pout_before_reset`` to show that the burst was running when RST_N fell (signoff run, see its record). Reset-phase sweep: see finding 12. The sequencer's testbench checks on the RTL that DRV_EN stays set until the second gated-clock edge after BIAS_EN falls, for RST_N as for EN, and the planted fault that gives the flip-flops an asynchronous clear on RST_N is caught by the row ``seq_failures`` (signoff run). Shown. The first cut reached 3.45 V at typical through the driver stall of finding 8
   * - 14. The switch's current loop has about 3 ohm of metal that no run sees
     - pa bench at slow_hot, extracted core of commit a3b486c, 3.1 ohm in the core's ground leg: 9.36 dBm and 38.0 % (limit 10 dBm), against 11.86 dBm and 54.5 % without it
     - high
     - Core redrawn around the loop: switch, shunt MIM, drain bus and ground return on TopMetal1 and TopMetal2 with via stacks at every instance, D and VSS pins on the core's edge on TopMetal2; the drawn sums carried as RWD and RWS at the core's pins in every run (``doc/failures/core-ground-return.md``, ``doc/layout.md``)
     - The failing case is recorded in ``doc/failures/core-ground-return.md``. Drawn sums at the kit's maximum sheet and via resistance at 85 C (``doc/layout.md``): drain 44.1 mOhm to the farthest instance (``scripts/drain_sum.py``, finding 26), ground 60.8 mOhm with the source straps, gate bus 79.0 mOhm, against 100, 100 and 500 mOhm. Pout and drain efficiency at slow_hot with the wire loads: 11.59 dBm and 52.9 % (signoff run). Shown
   * - 15. Merged fingers change the switch's gate network
     - extraction of one device of m = 300: about 0.24 ohm of gate resistance against 1.9 ohm in the schematic; extracted efficiency above the schematic's
     - medium
     - ``scripts/pex.tcl`` regroups the switch's fingers into the schematic's 20 instances of 15 fingers (``doc/failures/switch-merged-extraction.md``)
     - make pex prints "switch extracted as 20 instances of 15 fingers". On the same layout the move was 13.07 to 13.04 dBm and 59.6 to 58.8 % at typ, and 11.86 to 11.82 dBm and 54.5 to 53.8 % at slow_hot (the failure note's table). Shown. The clamp is regrouped the same way (finding 26)
   * - 16. Stress compared with a rating that is not the kit's
     - the kit's sg13_hv card sets VDS, VGD and VGS limits of 3.0 V; the datasheet compared with 3.3 V and no run drove a mismatched antenna
     - medium
     - The datasheet's stress table reads the card's limits from the kit and gives every peak's margin against them and against the specification's 3.6 V; VSWR 3:1 sweep of 8 load phases at fast_hot with the stop (``benches/vswr.sp``) in make pex
     - make pex: in a 50 ohm load the drain reaches 2.66 V (margin 0.34 V to the card's 3.0 V), the drain-to-gate 2.15 V and the gate-to-source 1.62 V. At VSWR 3:1 the steady burst reaches 3.105 V at fast_hot and 3.272 V at ff, -40 C (load phase 270), above the card's 3.0 V, and the stop at ff, -40 C, load phase 315, 3.720 V, above the specification's 3.6 V (finding 22). Shown for 50 ohm; the mismatched antenna is open (finding 22, ``vswr_stop``)
   * - 17. An EN gap of one clock edge restarts the drive before the bias
     - EN low across at most one rising CLK edge left DRV_EN set while BIAS_EN dropped
     - high
     - BIAS_EN is EN and RST_N through one AND gate with a latch that holds it off until the stop has run; the testbench's reference is a phase model written from the sequencing rule (``doc/failures/seq-en-gap.md``)
     - ``seq_failures`` (signoff run) with gaps of one, two and three edges, glitches with no edge, short resets and the clock stopped mid-burst. Gap bench (make pex), gaps of one and two clock periods: drain peak 2.41 V at fast_hot and 2.46 V at slow_cold, drain-to-gate at most 1.89 V, Pout back within 1 dB 51.1 ns after EN returns for a one-period gap and 30.0 ns for two. Shown
   * - 18. The power-down state is not defined
     - the bias's gated rails floated in power-down, so ngspice found the slow_cold operating point only through its transient fallback
     - high
     - Pull-downs XPDM and XPDB on the gated rails, held by en_b (``doc/failures/bias-powerdown-rails.md``, ``doc/failures/seq-operating-point.md``)
     - Operating points of make pex: 176 runs by gmin stepping and 4 direct, none by the transient fallback, slow_cold included. ``idd_off_ua`` at fast_hot 0.247 uA (signoff run). Shown
   * - 19. Reset does not clear the flip-flops
     - RST_N acted only through BIAS_EN; a short reset or one with CLK stopped left DRV_EN at its power-up value
     - high
     - RST_N clears the latch and BIAS_EN at once; the flip-flops count the stop from the next edge; the datasheet states what RST_N, EN and CLK must do
     - The reset test (``benches/seq/seq_reset_tb.sv``) from every power-up state and an unknown one, in ``seq_failures`` (signoff run); the planted faults ``drv_en_reset`` and ``idle_without_drive`` are caught by that row (signoff run). Shown
   * - 20. Open items outside the pending list; records older than the code
     - the EN gap, the slow_cold operating point and the unsimulated routed sequencer stood in prose while ``signoff/pending`` was empty
     - medium
     - Every open item is a row of ``signoff/pending`` with its reason; the records are made from the landed code
     - ``signoff/pending`` holds the open rows, printed by CI. The signoff run is of 36b6ec8, and make corners, make model and make pex of 49c2d7a, which holds the circuits, layout and RTL of 36b6ec8 (make model wrote the model's defaults, which the signoff run's model bench does not read). Shown
   * - 21. The core is a long strip with its replica far from the switch
     - 1.59 mm by 0.16 mm; the main replica 0.25 to 0.55 mm from the switch; the park margin 1 mV inside its window and never sampled under mismatch
     - medium
     - Floorplan of 560.5 um by 298.1 um (0.167 mm², aspect 1.88), the main replica XMAIN 41 um above the switch's top row, centre to centre, with the switch's finger width, length and orientation, the nine boost copies in two rows across the core, every pin on the edge (``doc/layout.md``)
     - Park margin over ten fixed-seed mismatch samples with EN 5 ns after the clock edge: 48.2 to 50.0 mV at typ and 32.1 to 34.3 mV at fast_hot (make pex). signoff's lef check of the core (signoff run). Shown
   * - 22. A stop into a mismatched antenna rings the drain with the switch conducting
     - fast_hot, VSWR 3:1, load phase 0, stop phase 5: 3.554 V, gate at 0.666 V against a threshold of 0.564 V; 4.215 V at load phase 315
     - high
     - The predriver runs on its own rail (VPRE), held until DRV_EN falls, and VDRV's header turns off at once, so the last stage's output fades with VDRV (172 pF) over about 20 ns without stalling (``doc/failures/stop-mismatched-antenna.md``). The vswr bench prints the drain's peak while the gate is above the switch's threshold (``vd_conduct_v``) and the burst's drain-to-gate peak; make pex runs 8 load phases by 4 stop phases at fast_hot and, from commit fa8198c, 8 load phases at ff, -40 C, then every stop phase at each corner's two worst load phases and the reset-phase sweep into its worst
     - make pex (49c2d7a), extracted core, antenna at VSWR 3:1. At fast_hot over 8 load phases by 4 stop phases, and all 8 stop phases at load phases 225 and 270: the stop peaks at 3.125 V (load phase 270, stop phase 6), 0.02 V above that load phase's steady burst of 3.105 V; load phase 315 gives 2.869 V, against 4.215 V before, and load phase 0 at most 2.358 V, against 3.554 V at stop phase 5. The drain while the gate is above the switch's threshold is at most 2.478 V over the whole run, at load phase 90 in the burst itself. At ff, -40 C, every load phase at stop phase 0 and all 8 stop phases at its two worst, 270 and 315: load phases 0 to 180 give 2.39 to 2.84 V at the stop and 225 gives 3.075 V; load phase 270 stops at most at 3.292 V, 2.008 V while conducting, with its burst at 3.272 V; load phase 315 rings to 3.497 to 3.721 V over the 8 stop phases (3.721 V at stop phase 2, all of it with the gate above threshold, 3.086 V drain to gate), with its burst at 3.019 V. RST_N at 8 phases: 3.126 V at fast_hot (load phase 270) and 3.494 to 3.719 V at ff, -40 C (load phase 315). Met: the stop and the reset at fast_hot at every load phase (at most 3.126 V against 3.6 V, at most 2.48 V while conducting against 3.0 V) and the burst's drain-to-gate everywhere (at most 2.66 V). Open, on the pending list (``vswr_stop``): ff, -40 C at load phase 315, above 3.6 V and conducting above 3.0 V, and the steady burst above the card's 3.0 V at load phases 225 to 315. Three attempts on the stop and one on the match are in ``doc/failures/stop-mismatched-antenna.md``; the datasheet shows the stop with the highest drain peak in the record, with its drain, gate and choke current
   * - 23. The switch's Metal1 source lines exceed their electromigration rating
     - continuous transmit into VSWR 3:1 at fast_hot: 0.396 mA a source line against 0.36 mA (margin 0.91)
     - medium
     - Via1 and a 0.5 um Metal2 strap on every source line into a Metal2 comb on the VSS bars; the shunt MIM cut from two 18.6 um to two 15.3 um units for the 336 fF the straps add (``doc/failures/switch-source-electromigration.md``)
     - Density bench (``benches/density.sp``, extracted core, fast_hot, 8 load phases, commit 552a1bf, the cells and layout of 89f0c49): D pin at most 62.2 mA average and 89.8 mA RMS (load phase 315; 61.8 and 89.4 mA on commit 50c0c58). Every conductor of the loop holds its 11-year rating with a margin of at least 1.6, the strap alone 2.4 on average and 1.6 on RMS (``doc/layout.md``). The kit gives no RMS or self-heating rule, so RMS is held against the average rating, which is stricter. Shown
   * - 24. The boost copies' ground drop pushes the park margin out of its window
     - fast_hot, EN 5 ns after CLK, schematic core: 17.61 mV with 1.8 ohm in the boost copies' ground
     - high
     - A TopMetal2 spine and a 16 um strip along each row from the switch's outer VSS finger, where XMAIN is tied, to every boost copy: 0.19 ohm at 85 C, 2.1 mV at the farthest copy in the wake window. ``scripts/pex.tcl`` carries it as a resistor on the boost copies' tails in every extracted run (``doc/failures/bias-boost-ground-drop.md``). The schematic runs (make corners) do not carry it
     - Park margin on the extracted core with the resistor in place (make pex): 32.9 mV at fast_hot with EN 1 ns after the clock edge and 33.7 mV with EN 5 ns after, the earliest drive edge; over ten mismatch samples with EN 5 ns after, 32.1 to 34.3 mV at fast_hot and 48.2 to 50.0 mV at typ; at every corner and crossing 32.9 to 67.3 mV. make corners, on the schematic without the resistor, gives 35.5 mV at fast_hot, so the drawn 0.19 ohm costs 2.6 mV there; the failing case's 17.61 mV came from 1.8 ohm (the failure note). Shown, inside 20 to 80 mV by 12.1 mV at its low end
   * - 25. The bias redraw raised VDDD's power by about 6 mW
     - make typ, schematic: VDDD 21.4 mW and PAE 35.3 %
     - medium
     - The wake window closed 48 ns after BIAS_EN (68 ns at slow_cold) because the wake NAND's PMOS was left narrow, so the boost copies ran into the burst. XRW is 40 um, and the window closes 25 to 48 ns after BIAS_EN (``doc/failures/bias-wake-window-power.md``). The pa bench also measured before VDDD had settled; it now runs to 140 ns and stops with an error if VDDD's power moves by more than 2 % across its window (``doc/failures/pa-window-unsettled.md``, test ``pa-unsettled``). The datasheet gives VDDD's power and the power-down current by block
     - PAE at typ on the extracted core 39.06 % with 49.26 mW from both supplies, VDDPA 33.46 and VDDD 15.80 mW (make pex; the signoff run gives 49.263 mW), against 35.5 % and 55.2 mW on ea34fb6; 35.6 % at slow_hot. VDDD at typ by block, schematic (the datasheet's power bench, make datasheet): predriver 4.33 mW, last driver stage 8.84 mW, main replica copy 1.34 mW, boost copies, enable buffers and wake logic below 0.01 mW, sequencer 0.004 mW, 14.54 mW in all; the extracted last stage takes about 1.25 mW more. Power-down at fast_hot 0.243 uA (signoff run), by block in the datasheet: sequencer 0.134 uA, driver rails 0.049 uA, bias 0.045 uA, VDDPA 0.018 uA (schematic). Two more attempts, a narrower predriver output and a narrower last-stage PMOS, gave 39.34 % and 39.30 % as trials (``doc/failures/bias-wake-window-power.md``). Open, on the pending list (``vddd_power``): PAE 0.94 points short of the 40 % aim, and power-down not back to 0.171 uA, its rise being the sequencer's latch and placed cells
   * - 26. The extraction and the drain sum are not yet as drawn
     - the clamp extracted as M=40 of w=10u (gate resistance 0.9 ohm against 35); the farthest drain instance at 45 to 48 mOhm, not 38
     - medium
     - ``scripts/pex.tcl`` regroups the clamp into its one instance of 40 fingers, as it does the switch (``doc/failures/clamp-merged-extraction.md``). ``scripts/drain_sum.py`` solves the drain's thick metals on a 0.25 um grid with the TopVia2 cuts as drawn: the farthest instance is row 3, column 4, 44.1 mOhm at 85 C; RWD is 36.5 mOhm at 27 C and RWS 51 mOhm
     - make extract prints "clamp extracted as one instance of 40 fingers". With the clamp as drawn, drain efficiency is about 1.1 points lower at typ and slow_hot on the same layout (12.882 dBm and 57.54 % at typ, 11.659 dBm and 52.64 % at slow_hot, pa bench, commit 1aa1cd9), because the clamp's gate resistance is now the schematic's. Shown
   * - 27. The kit's drain-junction limit is exceeded in every burst and not stated
     - the card's VDB and VSB maxima of 1.6 V against a drain of 2.4 to 2.8 V; the process specification's ratings quoted, not read
     - medium
     - make datasheet reads the card's limits from the kit and the HV NMOS ratings from the SG13G2 Process Specification (Rev. 1.2, section 2.4) in the kit's documents, with Ghostscript's text output, and states which limit each peak is held to and why
     - The datasheet's stress section: drain-source breakdown at least 5.3 V, junction breakdown 12 V, gate rating 3.3 V only for L of 0.6 um and more; every drain, drain-to-gate, gate-to-source and drain-to-bulk peak with its margin over the corners, crossings, sweeps and the VSWR runs (make pex). Shown
   * - 28. The records, the datasheet and the LEF are not what an integrator can use
     - the gap bench saved no core ground; the LEF gave VDDD, VDRV and VSS no use; no supply current by state, input capacitance or on- and off-chip split
     - medium
     - ``tests/saves.test`` names any vector a measure reads that its bench does not save. The LEF's pins carry their direction and use (VDDD and VDRV power, VSS ground, G and VB kept as probe pins). The ports bench (``benches/ports.sp``) gives each input's charge and each supply's current in the wake window and the burst. ``make typ`` and ``make wake`` name their netlist, and the README says which netlist each target runs. The missing-input tests match the error they expect; one of them (``reset-no-fall``) had passed on an unrelated error, an unsaved ground node, and its case now has that node
     - The datasheet: the core's pin map from its LEF, the on- and off-chip split with areas, supply current by state, inputs and the RFIN edge, H3 at typ, the PAE definition, the reset and power-up rule. make pex runs ports at every locked corner and the pa bench at slow_hot with 200 and 300 ps carrier ramps. Shown
   * - 34. A stopped clock holds the predriver on
     - fast_hot, CLK stopped before the stop: 3233 uA
     - high
     - A hold on BIAS_EN ends VPRE; VDRV is emptied after
     - pdown_clkstop: 0.368 uA at fast_hot (signoff run). Shown
   * - 35. RFIN's timing and CLK's minimum unstated
     - RFIN held low rings the drain; a slower CLK lengthens the wake
     - low
     - Datasheet: an RFIN row, CLK at least 48 MHz
     - Documents only. Shown

Minor findings
--------------

- The bias time constant. A 6 ns time constant on 50 pF cannot be had at 2 mW, so the bias has nine wake copies (``doc/failures/bias-wake-settling.md``). Wake-up over the corners, crossings and samples: 25.6 to 32.2 ns (make pex); the ``wake`` row at the locked corners is in the signoff run.
- The driver's power budget carries Rg and the clamp. The whole PA takes 49.3 mW at typ, and PAE is 39.1 % at typ (signoff run and make pex), against 40.8 % before the bias redraw (finding 25, open as ``vddd_power``).
- The Q-of-5 trap at 1.8 GHz flatters the second harmonic. The margin to -25 dBc is larger than the 5 dB asked.
- EN's launch 1 to 5 ns after CLK. make pex runs every corner and crossing with EN 1 ns and 5 ns after the edge; the sequencer's testbench launches it anywhere from 1 to 5 ns, and the stock flow times it with an input delay of 1 ns (hold) and 5 ns (setup) at the slow and fast corners.
- The EN gap of one clock edge (formerly open here) is finding 17, closed.
- The routed sequencer. make pex runs the wake and reset benches at typ with the routed netlist of the stock flow in place of the mapped one (``scripts/seq_routed.tcl``): park margin 48.4 mV against 48.6 mV with the mapped netlist, wake-up 31.1 ns against 31.1 ns, drain peak 2.44 V against 2.44 V, and 12.85 dBm before reset. The routed netlist adds an sg13g2_buf_8 on BIAS_EN and input buffers; the runs show it moves the park margin by 0.2 mV.
- The highest steady peak in a 50 ohm load is at ff, 85 C, 0.95 V with cap wcs, the crossing ``ff_hot_wcscap`` in make pex.
- The slow_cold operating point (formerly open here) is finding 18, closed on the extracted core. The schematic record (make corners) is of 084c56d.

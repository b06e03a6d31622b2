Design review
=============

The plan was reviewed before any circuit existed, and a second review added one case on reset. Each finding below has the run or test that shows it on the transistors and its state now. All figures are from the schematic, simulated by ngspice: "signoff run" is the recorded ``signoff run signoff/goolark.toml`` in ``doc/runs/signoff.md``, and "make corners" is ``doc/runs/corners.md``. A block bench is a run of one block with a stand-in of the rest, made while that block was designed. Those decks are not kept in the project, and their figures are marked as such.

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
     - ``vd_on_max_v`` at every corner in the pa bench (0.047 V (fast_hot) to 0.125 V (slow_hot)) and Pout and drain efficiency at slow_hot (12.08 dBm and 50.7 %). Shown. The block bench of the bias gave 132 mA at Vds 0.2 V at slow_hot against the 140 mA budget line, which is not met, but the rows it protects are
   * - 2. Drain-to-gate voltage above the gate rating
     - fast_hot: the gate's low level near 0 V gives VDG of 3.47 V steady and 3.57 V in transients
     - high
     - The clamp of finding 1 keeps the low level at VB
     - ``vdg_peak_v`` in the pa, wake and reset benches at every corner: at most 2.34 V (signoff run), at most 2.35 V (reset at ff, -40 C) over the crossings and sweeps (make corners). Shown, below the 3.1 V budget
   * - 3. MIM corner detune at slow_hot
     - cap wcs moves the load from 14.5+j16.8 to 13.2+j19.9 ohm, 1.2 to 1.45 dB less Pout
     - medium
     - The network was tuned in the transient with typ and slow_hot (cap wcs) scored together, so it is centred between them
     - Pout at slow_hot and fast_hot (signoff run) and the crossings ss_hot_typcap, ss_hot_bcscap and ff_hot_wcscap (make corners): slow_hot gives 12.08 dBm and 50.7 % with cap wcs, 12.25 dBm and 52.5 % with cap typ and 12.18 dBm and 53.9 % with cap bcs, so the MIM corner costs at most 0.17 dB there, and ff at 85 C with cap wcs gives 13.37 dBm and 51.8 %. Shown
   * - 4. Second harmonic
     - typical: -23 to -24 dBc without a trap
     - medium
     - Series trap of 2 nH and 3.9 pF at the port, tuned to 1.8 GHz, Cm reduced to 0.5 pF
     - ``hd2_dbc`` at every corner: at worst -36.1 dBc (signoff run, pa at four corners) and -36.8 dBc (ff at 85 C with cap wcs) over the crossings. Shown, inside the -30 dBc target
   * - 5. Feed inductance is no choke
     - 27 nH with 2.16 pF, q of 0.73, peak 4.1 VDD (3.70 V at typical)
     - high
     - 68 nH feed, network tuned in the transient with the feed in place
     - ``vd_peak_v`` of the pa bench at every corner and at ff, -40 C, 0.95 V, cap bcs: 2.01 to 2.55 V over the corners and crossings, 2.37 V at ff, -40 C, cap bcs, and 2.55 V at ff, 85 C, cap wcs (make corners). Shown, below the 3.45 V budget
   * - 6. Clocked flip-flops in power-down
     - fast_hot, 1.26 V, 48 MHz: 0.9 uA for each idle flip-flop
     - high
     - Flip-flops on ``gclk = CLK | !run``, ``run = EN | DRV_EN``
     - ``idd_off_ua`` at fast_hot: 0.170 uA (signoff run). The planted fault that removes the gate is caught at 2.035 uA against the 2 uA limit. Shown, with a small catch margin, because the rest of the PA draws far less than budgeted
   * - 7. Driver leakage in power-down
     - fast_hot: 700 um of sg13_lv off devices leak 3 to 7 uA
     - high
     - sg13_hv PMOS header for VDRV on BIAS_EN
     - ``idd_off_ua`` with its VDDD and VDDPA parts (pdown bench). The planted fault that leaves the header on is caught at 6772 uA. Shown
   * - 8. Abrupt stop overshoots the drain
     - fast_hot: 18 pJ in the feed rings the drain to 3.3 to 3.7 V, depending on the stop phase
     - high
     - BIAS_EN falls with EN at once, the rail fades, DRV_EN falls two edges later. The predriver inverts the carrier so the fading chain stalls with the switch off (see ``doc/failures/driver-soft-stop.md``)
     - ``vd_peak_v`` of the wake bench at every corner: 2.37 V (fast_hot) to 3.06 V (slow_cold) (signoff run). Stop-phase sweep of 8 phases at fast_hot and at ff, -40 C: at most 2.37 V at fast_hot and 2.97 V at ff, -40 C, both at stop phase 0, which the CI wake bench uses (make corners). Shown. The first cut, which stalled with DRV high, reached 3.31 V in the typical wake run
   * - 9. Bias window
     - slow_cold against fast_hot: 75 mV of spread in a 60 mV window, and 28 mV of RF drag on the replica
     - medium
     - VB decoupling of 50.8 pF, replica fed from a mirror with a current-ratio sink, nine wake copies for the settling
     - ``vb_park_v`` in the wake bench at every corner: 0.44 V (slow_hot) to 0.63 V (typ) 15 ns after EN (signoff run). Block bench of the bias: park margin 31 to 60 mV idle, 36.6 to 81.6 mV at the first drive edge. Open at slow_hot, where the first-edge margin is 1.6 mV outside the window. No locked row binds it, and Pout at slow_hot is met. ``i_park_ua`` does not show a park current yet: Rg with Cc and the gate gives about 34 ns, so the gate is still well below VB when the drive starts, and the figure (-42 to -12 uA) is the feed network recharging. A park current needs a longer bias-only phase than the sequence has
   * - 10. Sign-off time
     - about 225 CPU-minutes of simulation, 28 minutes on 8 cores before the flow
     - medium
     - CPU budgets for each run, the model fitted from one run a corner, circuit faults aimed at the pdown bench
     - CPU times in ``doc/cpu_times.md``. Shown: one pa run takes 75 CPU-seconds at slow_cold, wake 124 s, pdown 43 s, and the whole signoff run took 344 s for the rows and 53 s for the faults on 8 cores
   * - Second review, case 1. Reset during a burst
     - 0.95 V, RST_N at any carrier phase: an asynchronous clear of DRV_EN cuts an on-pulse short, about 5.6 V by hand analysis
     - high
     - RST_N reaches the flip-flops only through BIAS_EN, so DRV_EN clears on the second clock edge after, as for EN
     - Project row ``vd_peak_reset`` (reset bench, RST_N 1 ns before a clock edge) at every corner, with the row ``pout_before_reset`` to show that the burst was running when RST_N fell: 2.37 V (fast_hot) to 3.07 V (slow_cold) (signoff run). Reset-phase sweep of 8 phases at fast_hot and ff, -40 C: at most 2.37 V at fast_hot and 2.98 V at ff, -40 C, both at reset phase 0, which the CI reset bench uses (make corners). Shown. The first cut reached 3.45 V at typical through the driver stall of finding 8

Minor findings
--------------

- The bias time constant. A 6 ns time constant on 50 pF cannot be had at 2 mW, so the bias has nine wake copies (``doc/failures/bias-wake-settling.md``). The wake-up time is shown by the ``wake`` row.
- The driver's power budget now carries Rg and the clamp. The driver block alone took 11.2 mW at typ in its block bench, and the whole PA takes 54.4 mW at typ (signoff run).
- The Q-of-5 trap at 1.8 GHz flatters the second harmonic. The margin to -25 dBc is larger than the 5 dB asked.
- EN's launch 1 to 5 ns after CLK. The benches launch it 1 ns after the edge, which gives the shortest settling before the first drive edge. The flow's input delay comes with the flow.
- The highest steady peak is at ff, -40 C, 0.95 V with cap bcs, which is the crossing ``ff_cold`` in make corners.

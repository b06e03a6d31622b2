Design review
=============

The plan was reviewed before any circuit existed, a second review added one case on reset, and a review of the first cut added findings 11 to 13. Each finding below has the run or test that shows it on the transistors and its state now. The figures are from the extracted core (pa_core extracted by Magic, capacitance only, the rest of the PA as schematic), with the schematic figure of the same commit beside it in brackets where it is given:

- "signoff run" is the recorded ``signoff run`` of both configurations in ``doc/runs/signoff.md`` (extracted core, commit 5d76492; no circuit, transistor bench or layout changed since b5f6a91, and the figures of the rows that both runs hold are the same);
- "make pex" is ``doc/runs/corners_pex.md`` (extracted core, the corners, crossings and sweeps, commit b5f6a91);
- "make corners" is ``doc/runs/corners.md`` (schematic, the same runs, commit b5f6a91).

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
     - ``vd_on_max_v`` at every corner and crossing in the pa bench: 0.020 V (ff, -40 C) to 0.162 V (slow_hot) (make pex). Pout and drain efficiency at slow_hot: 11.86 dBm and 54.5 % (signoff run) [11.88 dBm and 52.4 %]. Shown. The block bench of the bias gave 132 mA at Vds 0.2 V at slow_hot against the 140 mA budget line, which is not met, but the rows it protects are
   * - 2. Drain-to-gate voltage above the gate rating
     - fast_hot: the gate's low level near 0 V gives VDG of 3.47 V steady and 3.57 V in transients
     - high
     - The clamp of finding 1 keeps the low level at VB
     - ``vdg_peak_v`` in the pa, wake and reset benches at every corner, crossing and sweep: at most 2.20 V (ff at 85 C with cap wcs) (make pex) [2.24 V]. Shown, below the 3.1 V budget
   * - 3. MIM corner detune at slow_hot
     - cap wcs moves the load from 14.5+j16.8 to 13.2+j19.9 ohm, 1.2 to 1.45 dB less Pout
     - medium
     - The network was tuned in the transient with typ and slow_hot (cap wcs) scored together; it was retuned on the extracted core (finding 11)
     - Pout at slow_hot and the crossings ss_hot_typcap, ss_hot_bcscap and ff_hot_wcscap (make pex): slow_hot gives 11.86 dBm and 54.5 % with cap wcs, 12.10 dBm and 56.6 % with cap typ and 12.13 dBm with cap bcs, so the MIM corner costs at most 0.27 dB there, and ff at 85 C with cap wcs gives 13.13 dBm and 56.6 %. Shown
   * - 4. Second harmonic
     - typical: -23 to -24 dBc without a trap
     - medium
     - Series trap of 2 nH and 3.9 pF at the port, tuned to 1.8 GHz, Cm reduced to 0.5 pF
     - ``hd2_dbc`` at every corner and crossing: -35.6 dBc at typ (signoff run) [-35.4 dBc], at worst -33.7 dBc at slow_cold (make pex) [-33.7 dBc at worst]. Shown, inside the -30 dBc target
   * - 5. Feed inductance is no choke
     - 27 nH with 2.16 pF, q of 0.73, peak 4.1 VDD (3.70 V at typical)
     - high
     - 68 nH feed, network tuned in the transient with the feed in place
     - ``vd_peak_v`` of the pa bench at every corner and crossing: 2.18 to 2.73 V, the highest at ff, 85 C, cap wcs, and 2.57 V at ff, -40 C, 0.95 V, cap bcs (make pex) [2.22 to 2.77 V, slow_cold failed on the schematic]. Shown, below the 3.45 V budget
   * - 6. Clocked flip-flops in power-down
     - fast_hot, 1.26 V, 48 MHz: 0.9 uA for each idle flip-flop
     - high
     - Flip-flops on ``gclk = CLK | !run``, ``run = EN | DRV_EN``
     - ``idd_off_ua`` at fast_hot: 0.171 uA (signoff run) [0.169 uA]. The planted fault that removes the gate is caught by the row ``idd_off`` (signoff run), and the sequencer's testbench also fails under it (384 failures in ``make seq_bench`` on a patched copy), because a register written in a long gap must keep its value over two CLK edges. Shown, with a small catch margin, because the rest of the PA draws far less than budgeted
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
     - ``park_margin_mv`` in the wake bench at every corner and crossing: 21.1 mV (fast_hot) to 79.4 mV (slow_hot) (make pex; slow_cold 74.5 mV from the signoff run's log) [21.0 to 77.6 mV]. Shown, inside the 20 to 80 mV window by about 1 mV at each end. ``vb_park_v`` is 0.42 V (slow_hot) to 0.61 V (typ) 15 ns after EN. ``i_park_ua`` does not show a park current yet: Rg with Cc and the gate gives about 34 ns, so the gate is still well below VB when the drive starts, and the figure (-54 to -15 uA) is the feed network recharging. A park current needs a longer bias-only phase than the sequence has
   * - 10. Sign-off time
     - about 225 CPU-minutes of simulation, 28 minutes on 8 cores before the flow
     - medium
     - CPU budgets for each run, the model fitted from one run a corner, circuit faults aimed at the pdown bench
     - CPU times in ``doc/cpu_times.md``. With the extracted core one pdown run takes five times its schematic time (216 CPU-seconds at fast_hot), and the whole ``.ci/run`` of commit d74df82 on a clean clone took 22.0 minutes on 8 cores, with the two configurations run side by side. Shown, under the 30 minutes asked
   * - 11. No zero-voltage switching
     - typical steady burst, schematic of the first cut: the gate rises through mid-swing with the drain at 1.38 V, about 1.5 VDDPA, so the shunt capacitance is discharged through the switch every cycle
     - medium
     - Drawn drain wiring (about 0.5 pF) taken out of the shunt MIM (1.6 to 1.2 pF), C1 84 pF (a DC block), L2 4.5 nH, tuned in the transient on the extracted core (``doc/failures/switch-drain-wiring.md``)
     - ``vd_turnon_v`` of the pa bench at typ: 1.378 V on the schematic and 1.284 V on the extracted core before the retune (``tclsh scripts/bench.tcl pa typ`` at commit bcdae20, drain efficiency 54.8 % and 56.0 %), 0.992 V after (make pex, 59.6 % and 13.07 dBm) [1.11 V]. Pout at slow_hot stays 1.86 dB above its limit. Mended in part: the energy lost at turn-on falls by about 40 %, but turn-on is not at zero voltage, and at fast_hot and ff, -40 C it is still 1.38 V and 1.37 V
   * - 12. The stop is the worst drain stress
     - wake bench at slow_cold, schematic of the first cut: the drain rings to 3.06 V after EN falls, against 2.4 V in the steady burst
     - high
     - None needed while the extracted core keeps the stop under 3.45 V at every corner, crossing and stop phase
     - ``vd_peak_v`` of the wake bench at every corner and crossing but slow_cold: at most 2.73 V (ff, 85 C, cap wcs) (make pex). At slow_cold the wake bench gave 2.65 V (signoff run; its make pex run is listed as failed, see the minor findings), against 2.50 V in the pa bench's steady burst there (make pex). Stop-phase and reset-phase sweeps of 8 phases at fast_hot and at ff, -40 C (make pex): 2.48 V at every phase at fast_hot, the steady-burst peak, so there the stop adds nothing; at ff, -40 C, 2.57 V (the steady peak) at phases 0 to 3 and 7, and at most 2.70 V at phase 5 for both the stop and the reset. The wake and reset benches of CI stop at phase 0, which at ff, -40 C is 0.13 V under the worst phase and 0.88 V under the 3.45 V budget. Reset bench at the locked corners: at most 2.65 V (slow_cold) (signoff run). Shown
   * - 13. Park margin at the first drive edge
     - 81.6 mV below threshold at slow_hot against the 20 to 80 mV window (bias block bench)
     - medium
     - The wake bench measures it on the whole PA at DRV_EN's first rise, against a threshold copy at 1 uA/um. With that threshold the fast corners were below the window (6.6 mV at fast_hot, extracted, 6.5 mV schematic); XRTOP lengthened from 3.2 to 4.05 um (``doc/failures/park-margin-fast.md``, three recorded attempts)
     - ``park_margin_mv`` of the wake bench: see finding 9. The extraction moves it by 0.1 mV at fast_hot and 1.5 mV at slow_hot (commit 0627b82). Shown
   * - Second review, case 1. Reset during a burst
     - 0.95 V, RST_N at any carrier phase: an asynchronous clear of DRV_EN cuts an on-pulse short, about 5.6 V by hand analysis
     - high
     - RST_N reaches the flip-flops only through BIAS_EN, so DRV_EN clears on the second clock edge after, as for EN
     - Project row ``vd_peak_reset`` (reset bench, RST_N 1 ns before a clock edge) at every corner, with the row ``pout_before_reset`` to show that the burst was running when RST_N fell: 2.39 V (slow_hot) to 2.65 V (slow_cold), with 11.87 to 13.40 dBm before reset (signoff run). Reset-phase sweep: see finding 12. The sequencer's testbench checks on the RTL that DRV_EN stays set until the second gated-clock edge after BIAS_EN falls, for RST_N as for EN, and the planted fault that gives the flip-flops an asynchronous clear on RST_N is caught by the row ``seq_failures`` (signoff run). Shown. The first cut reached 3.45 V at typical through the driver stall of finding 8

Minor findings
--------------

- The bias time constant. A 6 ns time constant on 50 pF cannot be had at 2 mW, so the bias has nine wake copies (``doc/failures/bias-wake-settling.md``). The wake-up time is shown by the ``wake`` row: 30 to 32.2 ns (signoff run).
- The driver's power budget now carries Rg and the clamp. The driver block alone took 11.2 mW at typ in its block bench, and the whole PA takes 49.8 mW at typ (signoff run).
- The Q-of-5 trap at 1.8 GHz flatters the second harmonic. The margin to -25 dBc is larger than the 5 dB asked.
- EN's launch 1 to 5 ns after CLK. The transistor benches launch it 1 ns after the edge, which gives the shortest settling before the first drive edge. The sequencer's testbench launches it anywhere from 1 to 5 ns, and the stock flow times it with an input delay of 1 ns (hold) and 5 ns (setup) at the slow and fast corners.
- Open: a gap in EN that holds no second clock edge leaves DRV_EN set, so when EN returns the drive is already on while VB and the driver rail recover from their fade. The RTL is written so and the testbench accepts it. The PA was not simulated in this case on the transistors, and the model is optimistic there, because its rise restarts from DRV_EN's last rising edge.
- Open: the transistor benches simulate the sequencer as Yosys maps it (``make seq``), an sg13g2_and2_1 driving BIAS_EN's 0.77 pF of header and bias gates. The routed netlist of the stock flow adds an sg13g2_buf_8 on BIAS_EN and input buffers, so its edges are faster than those simulated. The routed netlist was not simulated.
- The highest steady peak is at ff, 85 C, 0.95 V with cap wcs, which is the crossing ``ff_hot_wcscap`` in make pex.
- Open: the operating point at slow_cold converges only through ngspice's transient fallback, after gmin and source stepping fail, in the wake bench on the extracted core and in the pa bench on the schematic. make pex and make corners list those runs as failed, because the project's reader of ngspice logs refuses a run that reports a failed stepping. signoff's run of the wake bench at slow_cold passed with a note and gave 2.65 V of drain peak, 32.2 ns of wake-up and a park margin of 74.5 mV (read in its log). Its cause is not settled. In the transient fallback's starting point of the pa bench at slow_cold (schematic, ``build/run/pa-slow_cold/run.log`` of make corners), the power-gated rails of the bias sit at 0.22 V (``vdd_main``) and 0.62 V (``vdd_boost``, with the boost copies' mirror nodes), held only by leakage at -40 C. A pull-down on ``en_b`` for those rails would define them in power-down. It was not tried, so this cause is a guess, not a finding. The other runs converge by gmin stepping.

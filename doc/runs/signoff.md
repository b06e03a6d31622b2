# Recorded sign-off run

Written by scripts/record_signoff.tcl (make record) from `signoff run` on every configuration, run on commit 36b6ec8. Every figure is from ngspice at the locked corners, with pa_core extracted by Magic (capacitance only, make extract) and the rest of the PA as schematic.

## signoff/goolark.toml

Verdict: PASS.


| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output power into the 50 ohm antenna port | at least 10 | 12.845 | dBm | typ | 12.845 | 12.845 | met on the schematic |
| output power into 50 ohm at every corner, VDDPA 0.85 to 0.95 V | at least 10 | 11.587 | dBm | slow_hot | 11.587 | 13.209 | met on the schematic |
| output power over ten fixed-seed mismatch samples | at least 10 | 12.824 | dBm | typ sample 9 | 12.824 | 12.887 | met on the schematic |
| output power at slow, 0.85 V, 85 C, extracted | at least 10 | 11.587 | dBm | slow_hot | 11.587 | 11.587 | met on the schematic |
| drain efficiency at slow, 0.85 V, 85 C, extracted | at least 35 | 52.859 | % | slow_hot | 52.859 | 52.859 | met on the schematic |
| peak drain voltage over EN rising, steady state and EN falling | at most 3.6 | 2.4568 | V | slow_cold | 2.3293 | 2.4568 | met on the schematic |
| EN to Pout within 1 dB of its settled value, sequencer included | at most 60 | 32.222 | ns | slow_hot | 30 | 32.222 | met on the schematic |
| power-down current, VDDPA and VDDD together | at most 2 | 0.24747 | uA | fast_hot | 0.24747 | 0.24747 | met on the schematic |
| second harmonic at the antenna port, extracted | at most -25 | -36.46 | dBc | typ | -36.46 | -36.46 | met on the schematic |
| DC power from VDDPA and VDDD together | at most 80 | 49.262 | mW | typ | 49.262 | 49.262 | met on the schematic |
| drain efficiency at typical, extracted | at least 50 | 57.549 | % | typ | 57.549 | 57.549 | met on the schematic (stretch) |
| real-number model against the transistors on Pout, same corner | at most 0.5 | 0.087 | dB | typ | 0.0356 | 0.087 | met |
| self-checking bench and reset test, any unknown output counted | at most 0 | 0 |  | typ | 0 | 0 | met |
| worst setup slack of the routed sequencer, slow and fast | at least 0 | 0.808 | ns | typ | 0.808 | 0.808 | met |
| worst hold slack of the routed sequencer, slow and fast | at least 0 | 0.1294 | ns | typ | 0.1294 | 0.1294 | met |
| violations left after detailed routing | at most 0 | 0 |  | typ | 0 | 0 | met |
| peak drain voltage with RST_N asserted in the middle of a burst | at most 3.6 | 2.4563 | V | slow_cold | 2.3294 | 2.4563 | met on the schematic |
| output power of the burst that RST_N interrupts | at least 10 | 11.592 | dBm | slow_hot | 11.592 | 13.208 | met on the schematic |
| power-down current, VDDPA and VDDD together, 167 to 250 ns after EN falls with CLK stopped low before the stop | at most 2 | 0.36826 | uA | fast_hot | 0.36826 | 0.36826 | met on the schematic |
| output power of the burst before EN falls with CLK then stopped | at least 10 | 13.213 | dBm | fast_hot | 13.213 | 13.213 | met on the schematic |
| peak drain voltage over a burst and its stop with CLK stopped low before the stop | at most 3.6 | 2.406 | V | fast_hot | 2.406 | 2.406 | met on the schematic |
| the model's own output power at the corner, fitted from that corner's transistor run | at least 10 | 11.535 | dBm | slow_hot | 11.535 | 13.174 | met |
| the model's own output power at the typical corner, fitted from that corner's transistor run | at least 10 | 12.798 | dBm | typ | 12.798 | 12.798 | met |

| fault | status | what the run saw |
|---|---|---|
| drv_en_reset | pass | caught by spec:seq_failures: 3306 (at most 0) at typ |
| idle_without_drive | pass | caught by spec:seq_failures: 60 (at most 0) at typ |
| header_on | pass | caught by spec:idd_off: 5634.625 uA (at most 2) at fast_hot |
| tank_inductor | pass | caught by spec:model_pout_typ: -7.5158 dBm (at least 10) at typ |
| no_clock_gate | pass | caught by spec:idd_off: 3.059799 uA (at most 2) at fast_hot |

## signoff/goolark_core.toml

Verdict: PASS.

- drc: pass, no violation
- lvs: pass, 186 devices and 8 ports match
- pex: pass, 1.104e+04 fF and 1 resistors of wiring in build/signoff/goolark_core/netlists/pa_core.spice

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output power of the extracted core in its class-E network into 50 ohm, at every corner | at least 10 | 11.596 | dBm | slow_hot | 11.596 | 13.213 | met |

| fault | status | what the run saw |
|---|---|---|
| switch_gate_open | pass | caught by lvs:pa_core: sg13_hv_nmos: 32 in the layout, 31 in the schematic (parallel ones as one); 59 nets in the layout, 58 in the schematic; in the layout, port D also has 1 sg13_hv_nmos source/drain; in the layout, port VSS also has 1 sg13_hv_nmos body, 1 sg13_hv_nmos source/drain; unmatched nets of the layout: net@(41.6,29.325) (1 sg13_hv_nmos gate) |

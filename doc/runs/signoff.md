# Recorded sign-off run

Written by scripts/record_signoff.tcl (make record) from `signoff run` on every configuration, run on commit 5d76492. Every figure is from ngspice at the locked corners, with pa_core extracted by Magic (capacitance only, make extract) and the rest of the PA as schematic.

## signoff/goolark.toml

Verdict: PASS.


| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output power into the 50 ohm antenna port | at least 10 | 13.075 | dBm | typ | 13.075 | 13.075 | met on the schematic |
| output power into 50 ohm at every corner, VDDPA 0.85 to 0.95 V | at least 10 | 11.864 | dBm | slow_hot | 11.864 | 13.401 | met on the schematic |
| output power over ten fixed-seed mismatch samples | at least 10 | 13.043 | dBm | typ sample 4 | 13.043 | 13.095 | met on the schematic |
| output power at slow, 0.85 V, 85 C, extracted | at least 10 | 11.864 | dBm | slow_hot | 11.864 | 11.864 | met on the schematic |
| drain efficiency at slow, 0.85 V, 85 C, extracted | at least 35 | 54.453 | % | slow_hot | 54.453 | 54.453 | met on the schematic |
| peak drain voltage over EN rising, steady state and EN falling | at most 3.6 | 2.6458 | V | slow_cold | 2.3949 | 2.6458 | met on the schematic |
| EN to Pout within 1 dB of its settled value, sequencer included | at most 60 | 32.222 | ns | slow_hot | 30 | 32.222 | met on the schematic |
| power-down current, VDDPA and VDDD together | at most 2 | 0.17121 | uA | fast_hot | 0.17121 | 0.17121 | met on the schematic |
| second harmonic at the antenna port, extracted | at most -25 | -35.622 | dBc | typ | -35.622 | -35.622 | met on the schematic |
| DC power from VDDPA and VDDD together | at most 80 | 49.76 | mW | typ | 49.76 | 49.76 | met on the schematic |
| drain efficiency at typical, extracted | at least 50 | 59.567 | % | typ | 59.567 | 59.567 | met on the schematic (stretch) |
| real-number model against the transistors on Pout, same corner | at most 0.5 | 0.0916 | dB | typ | 0.0446 | 0.0916 | met |
| self-checking bench and reset test, any unknown output counted | at most 0 | 0 |  | typ | 0 | 0 | met |
| worst setup slack of the routed sequencer, slow and fast | at least 0 | 1.0413 | ns | typ | 1.0413 | 1.0413 | met |
| worst hold slack of the routed sequencer, slow and fast | at least 0 | 0.1589 | ns | typ | 0.1589 | 0.1589 | met |
| violations left after detailed routing | at most 0 | 0 |  | typ | 0 | 0 | met |
| peak drain voltage with RST_N asserted in the middle of a burst | at most 3.6 | 2.6496 | V | slow_cold | 2.3935 | 2.6496 | met on the schematic |
| output power of the burst that RST_N interrupts | at least 10 | 11.873 | dBm | slow_hot | 11.873 | 13.398 | met on the schematic |
| the model's own output power at the corner, fitted from that corner's transistor run | at least 10 | 11.814 | dBm | slow_hot | 11.814 | 13.358 | met |

| fault | status | what the run saw |
|---|---|---|
| drv_en_reset | pass | caught by spec:seq_failures: 389 (at most 0) at typ |
| no_clock_gate | pass | caught by spec:idd_off: 2.037234 uA (at most 2) at fast_hot |
| header_on | pass | caught by spec:idd_off: 6771.858 uA (at most 2) at fast_hot |
| tank_inductor | pass | caught by spec:model_pout: -8.823 dBm (at least 10) at slow_hot; 4 values from -8.823 to -5.8828, 4 outside |

## signoff/goolark_core.toml

Verdict: PASS.

- drc: pass, no violation
- lvs: pass, 180 devices and 8 ports match
- pex: pass, 8578 fF and 0 resistors of wiring in build/signoff/goolark_core/netlists/pa_core.spice

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output power of the extracted core in its class-E network into 50 ohm, at every corner | at least 10 | 11.889 | dBm | slow_hot | 11.889 | 13.403 | met |

| fault | status | what the run saw |
|---|---|---|
| switch_gate_open | pass | caught by lvs:pa_core: sg13_hv_nmos: 28 in the layout, 27 in the schematic (parallel ones as one); 57 nets in the layout, 56 in the schematic; in the layout, port D also has 1 sg13_hv_nmos source/drain; in the layout, port VSS also has 1 sg13_hv_nmos body, 1 sg13_hv_nmos source/drain; unmatched nets of the layout: net@(334.07,5.725) (1 sg13_hv_nmos gate) |

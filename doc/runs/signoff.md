# Recorded sign-off run

Written by scripts/record_signoff.tcl (make record) from `signoff run signoff/goolark.toml`, run on commit 01caf10. Verdict: OPEN. Every figure is from the schematic (no layout is drawn yet), simulated by ngspice at the locked corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output power into the 50 ohm antenna port | at least 10 | 13.279 | dBm | typ | 13.279 | 13.279 | met on the schematic |
| output power into 50 ohm at every corner, VDDPA 0.85 to 0.95 V | at least 10 | 12.084 | dBm | slow_hot | 12.084 | 13.463 | met on the schematic |
| output power over ten fixed-seed mismatch samples | at least 10 | 13.236 | dBm | typ sample 4 | 13.236 | 13.317 | met on the schematic |
| output power at slow, 0.85 V, 85 C, extracted | at least 10 | 12.084 | dBm | slow_hot | 12.084 | 12.084 | met on the schematic |
| drain efficiency at slow, 0.85 V, 85 C, extracted | at least 35 | 50.736 | % | slow_hot | 50.736 | 50.736 | met on the schematic |
| peak drain voltage over EN rising, steady state and EN falling | at most 3.6 | 3.0571 | V | slow_cold | 2.369 | 3.0571 | met on the schematic |
| EN to Pout within 1 dB of its settled value, sequencer included | at most 60 | 33.333 | ns | slow_cold | 28.889 | 33.333 | met on the schematic |
| power-down current, VDDPA and VDDD together | at most 2 | 0.16954 | uA | fast_hot | 0.16954 | 0.16954 | met on the schematic |
| second harmonic at the antenna port, extracted | at most -25 | -38.713 | dBc | typ | -38.713 | -38.713 | met on the schematic |
| DC power from VDDPA and VDDD together | at most 80 | 54.381 | mW | typ | 54.381 | 54.381 | met on the schematic |
| drain efficiency at typical, extracted | at least 50 | 54.703 | % | typ | 54.703 | 54.703 | met on the schematic (stretch) |
| real-number model against the transistors on Pout, same corner | at most 0.5 |  | dB |  |  |  | not measured |
| self-checking bench and reset test, any unknown output counted | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed sequencer, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| violations left after detailed routing | at most 0 |  |  |  |  |  | not measured |
| peak drain voltage with RST_N asserted in the middle of a burst | at most 3.6 | 3.069 | V | slow_cold | 2.3712 | 3.069 | met on the schematic |
| output power of the burst that RST_N interrupts | at least 10 | 12.139 | dBm | slow_hot | 12.139 | 13.489 | met on the schematic |

## Planted faults

| fault | status | what the run saw |
|---|---|---|
| no_clock_gate | pass | caught by spec:idd_off: 2.035055 uA (at most 2) at fast_hot |
| header_on | pass | caught by spec:idd_off: 6771.86 uA (at most 2) at fast_hot |

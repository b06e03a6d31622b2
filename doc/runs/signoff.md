# Recorded sign-off run

Written by scripts/record_signoff.tcl (make record) from `signoff run signoff/goolark.toml`, run on commit eae3674 with uncommitted changes. Verdict: FAIL. Every figure is from the schematic (no layout is drawn yet), simulated by ngspice at the locked corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output power into the 50 ohm antenna port | at least 10 | 13.374 | dBm | typ | 13.374 | 13.374 | met on the schematic |
| output power into 50 ohm at every corner, VDDPA 0.85 to 0.95 V | at least 10 | 12.23 | dBm | slow_hot | 12.23 | 13.501 | met on the schematic |
| output power over ten fixed-seed mismatch samples | at least 10 | 13.359 | dBm | typ sample 1 | 13.359 | 13.407 | met on the schematic |
| output power at slow, 0.85 V, 85 C, extracted | at least 10 | 12.23 | dBm | slow_hot | 12.23 | 12.23 | met on the schematic |
| drain efficiency at slow, 0.85 V, 85 C, extracted | at least 35 | 50.616 | % | slow_hot | 50.616 | 50.616 | met on the schematic |
| peak drain voltage over EN rising, steady state and EN falling | at most 3.6 | 3.3121 | V | typ | 2.27 | 3.3121 | met on the schematic |
| EN to Pout within 1 dB of its settled value, sequencer included | at most 60 | 33.333 | ns | slow_cold | 30 | 33.333 | met on the schematic |
| power-down current, VDDPA and VDDD together | at most 2 | 0.17082 | uA | fast_hot | 0.17082 | 0.17082 | met on the schematic |
| second harmonic at the antenna port, extracted | at most -25 | -38.299 | dBc | typ | -38.299 | -38.299 | met on the schematic |
| DC power from VDDPA and VDDD together | at most 80 | 55.231 | mW | typ | 55.231 | 55.231 | met on the schematic |
| drain efficiency at typical, extracted | at least 50 | 54.659 | % | typ | 54.659 | 54.659 | met on the schematic (stretch) |
| real-number model against the transistors on Pout, same corner | at most 0.5 |  | dB |  |  |  | not measured |
| self-checking bench and reset test, any unknown output counted | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed sequencer, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| violations left after detailed routing | at most 0 |  |  |  |  |  | not measured |
| peak drain voltage with RST_N asserted in the middle of a burst | at most 3.6 | 3.451 | V | typ | 2.27 | 3.451 | met on the schematic |

## Planted faults

| fault | status | what the run saw |
|---|---|---|
| header_on | pass | caught by spec:idd_off: 6697.812 uA (at most 2) at fast_hot |
| no_clock_gate | pass | caught by spec:idd_off: 2.023834 uA (at most 2) at fast_hot |

# Clock inverter left running in power-down

## What failed

The first synthesised sequencer took 0.43 uA from VDDD at ff, 85 C and 1.26 V with EN low and CLK running, against 0.5 uA for the sequencer and a 2 uA row for the whole PA.

## Cause

abc mapped the clock gate as an o21ai with an inverter on CLK, and that inverter switched in power-down.

## Fix

The idle term of the clock gate is kept as its own net (`keep`), so it maps to a NOR2 and an OR2 with CLK straight into the OR. The sequencer now takes 0.072 uA in power-down, of which 0.065 uA is leakage.

# VDDD power raised by a longer wake window

## What failed

After the bias redraw of commit a5008bb, `make typ` on the schematic gave 21.4 mW from VDDD and a PAE of 35.3 %, against about 15 mW and 40.0 % before, and the extracted core gave 35.5 % at typ (design review, finding 25). The driver had not changed.

The power bench (`tclsh scripts/bench.tcl power typ`, schematic, commit 34316d8) splits VDDD's power over the last 20 carrier periods of the burst by block:

| block | power |
|---|---|
| driver header and rail (`pa_drvsup`), of which predriver 4.37 and last stage 8.86 mW | 13.24 mW |
| bias, main copy (`XRAIL`) | 1.34 mW |
| bias, boost copies (`XRAILB`) | 6.86 mW |
| bias, enable buffers, wake logic and boost driver | 0.01 mW |
| sequencer | 0.004 mW |
| VDDD in all | 21.46 mW |

## Cause

The boost copies were still on in the bench's window. The redraw made the wake NAND's NMOS four times wider (16 to 64 um) to swing the boost driver quickly, and kept its 8 um PMOS, so the NAND's output rose only once `wake_rc` had decayed to about 0.13 V. The window then closed 48 ns after BIAS_EN at typ and 68 ns at slow_cold, against 25 to 54 ns when it was sized (`doc/failures/bias-wake-settling.md`). The pa bench averages from 39 ns after EN, so the nine copies' 5.7 mA was counted for about half of its window at typ, and a burst paid for it over the first 50 ns.

## Fix

`XRW` is 40 um long (21 kohm) instead of 80 um, so the window ends sooner and the NAND keeps the fast start that the redraw gave it. The window still spans the latest first drive edge (19.8 ns after EN) at every corner. From BIAS_EN's rise (`tclsh scripts/bench.tcl wake_window CORNER`, the core alone on the schematic with the cells of commit 4429382):

| corner | window opens | window closes | VB at 15.8 ns against its level after the window |
|---|---|---|---|
| fast_hot | 1.4 ns | 25.1 ns | +1.3 mV |
| ff, -40 C | 1.2 ns | 25.4 ns | +1.7 mV |
| typ | 1.9 ns | 33.0 ns | +5.6 mV |
| ss, 85 C, cap bcs | 2.8 ns | 35.8 ns | +4.8 mV |
| slow_hot | 2.8 ns | 42.6 ns | +11.6 mV |
| slow_cold | 2.8 ns | 47.8 ns | +10.8 mV |

The last column is the step that VB takes when the window closes during the burst, as it did before (the boost copies' own level against XMAIN's, schematic, without the ground drop).

Other lengths tried, in the same core-alone deck, with the window taken from the wake driver's rise to its fall: 80 um gave 36.5 (fast_hot), 47.9 (typ) and 68.5 ns (slow_cold); 50 um gave 27.1, 35.6 and 51.0 ns.

With 40 um, the power bench gives 14.59 mW from VDDD at typ on the schematic (boost copies 0.06 mW), and the pa bench at typ on the extracted core gives a PAE of 39.98 % with 49.10 mW from both supplies (see `doc/layout.md`, section Bias ground and supply, for the commit). On the extracted core the last driver stage takes 10.10 mW against 8.85 mW on the schematic, and the bias 1.34 mW, within its 2 mW share.

The rise of the power-down current from 0.171 to 0.237 uA at fast_hot did not come from the bias. The power bench with `burst=0` (schematic, fast_hot) gives the bias 0.045 uA both at commit 4429382 and on the cells of commit e1fc54a, from before the sequencer's latch, while the sequencer went from 0.069 to 0.134 uA. The driver's header and rail take 0.039 uA and VDDPA 0.018 uA in both.

## Toward the 40 % aim

With the driver's two rails of the stop fix (design review, finding 22) and the pa bench's settled window, PAE at typ on the extracted core is 39.06 %, with 49.26 mW from both supplies, VDDD 15.80 mW of it (make pex on 084c56d; the signoff run of c949905 gives the same 49.263 mW). The power bench splits VDDD by block in the datasheet. Three attempts were made on it; the first is the wake window above. The other two were trials on copies of the extracted netlist of commit 552a1bf (the predriver is schematic, the last stage extracted), `GOOLARK_NETLIST=extracted tclsh scripts/bench.tcl pa CORNER`, and are not in the design:

| change | typ: Pout, DE, PAE, VDDD | slow_hot: Pout, DE, PAE |
|---|---|---|
| none (make pex on 084c56d) | 12.85 dBm, 57.55 %, 39.06 %, 15.80 mW | 11.59 dBm, 52.86 %, 35.57 % |
| predriver's output inverter 0.7 times as wide (XMP2 210 um, XMN2 77 um) | 12.86 dBm, 57.45 %, 39.34 %, 15.47 mW | 11.59 dBm, 52.72 %, 35.76 % |
| last stage's PMOS 700 um instead of 900 um (extracted line edited) | 12.78 dBm, 57.61 %, 39.30 %, 15.31 mW | 11.52 dBm, 52.93 %, 35.80 % |

Each saves 0.3 to 0.5 mW of VDDD, and 40 % needs about 1.1 mW at the same Pout. The rest of VDDD is the switch's gate charge through Cc, which sets Pout, and the predriver's drive of the last stage's input. Both trials would also need the stop, the park margin and the wake-up rerun at every corner before they could land, so neither was kept. The aim stays open as `vddd_power` in `signoff/pending`, with its best figure, 39.06 % as built.

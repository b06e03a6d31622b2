# CPU time of the benches

One ngspice run is one thread. The times below are user CPU seconds of one run of `tclsh scripts/bench.tcl BENCH CORNER` (ngspice 45, the IHP PSP models through OSDI, the schematic netlist with the sequencer as sg13g2 transistors), measured with `/usr/bin/time` on the 8-core AMD EPYC machine of this workplace, four runs at once.

| bench | corner | run length | maximum step | CPU time | budget |
|---|---|---|---|---|---|
| pa | slow_cold | 105 ns | 5 ps | 75 s | 120 s |
| wake | slow_cold | 180 ns | 5 ps | 124 s | 240 s |
| pdown | fast_hot | 133.3 ns | 5 ps | 77 s | 60 s |
| pdown | fast_hot | 133.3 ns | 10 ps | 43 s | 60 s |
| reset | slow_cold | 200 ns | 5 ps | 146 s | none set |

The pdown bench runs with a 10 ps maximum step. At fast_hot it gave 0.16954 uA against 0.16983 uA with 5 ps (VDDPA part 0.018310 against 0.018313 uA), a difference of 0.2 %, and it then fits its budget. The other benches keep 5 ps.

The whole `signoff run signoff/goolark.toml` of commit 01caf10 on a clean clone (pa at four corners and ten mismatch samples, wake and reset at four corners, pdown once and once for each of the two planted faults) took 344 s for the specification rows and 53 s for the faults, on 8 cores. The whole `.ci/run` took about 7 minutes.

## With the extracted core

From commit 0627b82 both configurations simulate pa_core from its extraction (`make extract`: 112 rppd, 78 MIM units and 87 merged MOS devices, 1918 capacitors). `signoff sim signoff/goolark.toml pdown --corner fast_hot` on its own took 218 s of wall time and 216 CPU-seconds with the 10 ps step, against 43 s on the schematic: the extraction costs about five times in the pdown bench. An extraction with one device for each finger ran the switch alone 2.4 times slower again, which is why Magic merges the fingers.

Runs on commit b5f6a91, on the 8-core machine, while `make pex` ran seven ngspice runs beside them:

| run | wall time | CPU time |
|---|---|---|
| `signoff run signoff/goolark.toml`: rows (pa at four corners and ten mismatch samples, wake, reset at four corners, pdown once) | 1696 s | |
| the same, the two planted faults | 239 s | |
| the same, in all | 32.3 min | 115 CPU-minutes |
| `signoff run signoff/goolark_core.toml`: drc 133 s, lvs 99 s, pex 91 s, the core bench at four corners 376 s, the layout fault 78 s | 7.6 min | 16.4 CPU-minutes |
| `make pex` (layout, extraction, 40 runs with seven workers) | about 70 min | |

`make test` runs the two configurations side by side, so that the drawn core's checks fill the cores that the tail of the whole-PA runs leaves idle. The whole `.ci/run` of commit d74df82 on a clean clone, with an empty HOME, took 1321 s (22.0 minutes) on the 8-core machine with nothing else running: the layout, extraction and 17 measurement tests first, then the two configurations side by side, `goolark.toml` with 1082 s for its rows and 171 s for its two faults, and `goolark_core.toml` with drc 112 s, lvs 65 s, pex 55 s, the core bench 345 s and its fault 92 s.

## With the model, the sequencer bench and the flow

The model bench is one stepped-supply run of the whole PA (153 ns) a corner, then Icarus. `signoff sim signoff/goolark.toml model --corner typ` took 159 s of wall time and 159 CPU-seconds on commit 5d692ff, about 1.1 times a pa run at typ on the extracted core. `make model` (eleven runs of 213 ns with the stop, five workers) took about 12 minutes. The sequencer bench (four Icarus runs) takes about 29 s and the stock flow of the sequencer about 55 s on two threads.

`make test` on a clean worktree of commit 5d76492, with nothing else running on the 8-core machine, took 1015 s (16.9 minutes): the sequencer netlist, layout, extraction and 63 measurement tests first, then `goolark.toml` with 607 s for its rows and 368 s for its four faults, beside `goolark_core.toml` (drc 48 s, lvs 34 s, pex 31 s, the core bench 185 s, its fault 49 s).

## With the redrawn core

With the redrawn core the extracted switch is its 20 instances of 15 fingers, with the kit's gate resistance in each, and the core carries the drawn drain and ground paths as resistors at its pins. The whole `.ci/run` of commit 1ad9227 (a commit lost from the history when its machine was shut down; its circuits, benches, layout and scripts are those of b708f52) on a clean clone with an empty HOME, on the 8-core machine with nothing else running, took 3332 s (55.5 minutes). The wall time of each run below is from its folder under `build/signoff/` (first to last file written), with the two configurations side by side, so up to 16 ngspice runs shared the 8 cores in the first half of the run.

| part | runs | wall time of one run |
|---|---|---|
| `goolark_core.toml`: drc, lvs, pex, lef | one each | 146 s, 66 s, 54 s, 10 s |
| `goolark_core.toml`: the core bench at four corners, its fault | 4, 1 | 485 s for the four, 87 s |
| `goolark.toml`: pa at four corners and ten mismatch samples | 14 | 337 to 539 s |
| `goolark.toml`: wake at four corners | 4 | 534 to 671 s |
| `goolark.toml`: model at four corners | 4 | 374 to 528 s |
| `goolark.toml`: reset at four corners, pdown at fast_hot | 4, 1 | 477 to 523 s, 199 s |
| `goolark.toml`: seq, seq_flow | one each | 125 s, 80 s |
| `goolark.toml`: the five planted faults | 1400 s in all |

The planted faults run after the rows, one at a time, and the fault in the tank inductor runs the model bench at every corner of the row ``model_pout``, one corner after another, at about 6 minutes each with the core extracted as 20 switch instances. That tail of 1400 s, after 1864 s of rows, is the part of the run that leaves most cores idle. The rows of `goolark.toml` took 1864 s, and `goolark_core.toml` passed in about 15 minutes beside them. The project's 30 minutes on 8 cores is not met; the item stands as ``ci_time`` in `signoff/pending`.

## Ten-picosecond steps and a relative tolerance of 1e-3

The whole-PA benches (pa, wake, reset, model, pdown, core, gap and vswr) run with a maximum step of 10 ps and `reltol=1e-3` under the gear method, where they ran with 5 ps and `reltol=1e-4`. The pa bench at typ on the extracted core of commit b708f52 (`GOOLARK_NETLIST=extracted tclsh scripts/bench.tcl pa typ`, four variants at once on the 8-core machine) gave:

| maximum step | reltol | CPU time | Pout | DE | PAE | HD2 | drain peak | drain at turn-on |
|---|---|---|---|---|---|---|---|---|
| 5 ps | 1e-4 | 174 s | 12.9354 dBm | 58.752 % | 35.547 % | -36.016 dBc | 2.4436 V | 1.1146 V |
| 10 ps | 1e-4 | 137 s | 12.9362 dBm | 58.780 % | 35.559 % | -36.035 dBc | 2.4452 V | 1.1138 V |
| 5 ps | 1e-3 | 127 s | 12.9343 dBm | 58.746 % | 35.542 % | -36.010 dBc | 2.4435 V | 1.1092 V |
| 10 ps | 1e-3 | 81 s | 12.9258 dBm | 58.710 % | 35.486 % | -36.026 dBc | 2.4440 V | 1.0947 V |

The last setting costs 0.01 dB of Pout, 0.04 points of DE and 0.4 mV of drain peak against the first, and runs in 47 % of its time. The drain at the gate's rising edge moves by 20 mV, since it is read at an instant on a steep slope; it bounds no row, and its pending item quotes make pex of ea34fb6, with the new setting. `signoff sim` of the worst corners with the new setting, eight at once, gave user CPU time for the whole sim (every run of the bench at that corner) of: pa at slow_cold and at fast_hot with their ten mismatch samples 1001 s and 1029 s (about 92 s a run), wake 189 s (slow_cold) and 184 s (fast_hot), reset at fast_hot 201 s, model at typ 168 s, pdown at fast_hot 121 s, and the core bench at slow_hot 74 s. The figures of those runs against the sign-off run of commit 1ad9227 (5 ps, 1e-4): Pout at slow_cold 12.359 dBm, at fast_hot 13.263 dBm (13.26), wake 32.2 ns at slow_cold and 30.0 ns at fast_hot (unchanged), drain peak 2.620 V at slow_cold (2.62), idd_off 0.2368 uA (0.240), model error at typ 0.075 dB (0.085 at worst), core Pout at slow_hot 11.701 dBm (11.70).

The fault in the tank inductor is judged on a row of its own at typ, ``model_pout_typ``, so that it reruns one model run and not the four corners of ``model_pout`` in turn; ``model_pout`` still holds the model's figure at every corner.

The whole `.ci/run` of commit ea34fb6 on a clean clone with an empty HOME, on the 8-core machine with nothing else running, took 654 s (10.9 minutes): the sequencer netlist, layout, extraction and 97 measurement tests first, then `goolark.toml` with 466 s for its 19 rows and 144 s for its five planted faults, beside `goolark_core.toml` (drc 60 s, lvs 34 s, pex 28 s, lef 6 s, the core bench at four corners 114 s, its fault 39 s). Against the run of commit 1ad9227 (55.5 minutes), the rows take half the CPU time, and the fault tail, which the tank fault's four model runs in turn had made 1400 s, is 144 s.

## With the stop, the driver's two rails and the settled windows

The pa bench now runs to 140 ns and the pdown bench to 193 ns, so that each measures after VDDD has settled (`doc/failures/pa-window-unsettled.md`, `doc/failures/pdown-predriver-rail.md`), and the extracted core carries the source straps, the clamp as one instance of 40 fingers and the boost copies' ground resistor. The whole `.ci/run` of commit c949905 on a clean clone with an empty HOME, on the 8-core machine, took 1536 s (25.6 minutes), against 654 s for ea34fb6. For its first few minutes `make seq extract seq_flow seq_routed` of another clone ran beside it on one or two cores. The 104 measurement tests passed, `goolark.toml` took 1203 s for its 19 rows and 270 s for its five planted faults, and `goolark_core.toml` drc 142 s, lvs 56 s, pex 44 s, lef 12 s, the core bench 236 s and its fault 94 s, side by side. With both configurations side by side, one run's wall time (first to last file of its folder under `build/signoff/goolark/spec`) was 238 to 283 s for the model bench, 253 to 368 s for the pa bench, 270 to 297 s for reset, 293 to 410 s for wake and 273 s for pdown. The run stays inside the project's 30 minutes with 4.4 minutes to spare; the 1.5 V mode's configurations will need shorter benches before they are added.

## The records of the redrawn core's repairs

Wall times of the records, each in a clean clone of its commit on the 8-core machine, with other records running beside it: `make pex` of commit 084c56d took 4851 s (80.9 minutes, `JOBS=8`, 169 runs, with `make model` at `JOBS=3` and lowest priority beside it); `make model` of 4388f25 took 22 minutes (`JOBS=5`, 11 runs, beside make pex and make corners). A `make pex` of fa8198c, which adds the load-phase sweep at ff, -40 C (about 185 runs), was stopped after 60 minutes with 78 runs done, beside make corners and the density bench: on the full machine it needs about 95 minutes, so the record of 084c56d stands and the ff, -40 C cases it lacks were run one by one (design review, finding 22).

The whole `.ci/run` of commit 089da6e on a clean clone with an empty HOME, on the 8-core machine with nothing else running, took 969 s (16.2 minutes): 104 measurement tests passed, `goolark.toml` took 725 s for its 19 rows and 198 s for its five planted faults, and `goolark_core.toml` drc 74 s, lvs 37 s, pex 30 s, lef 7 s, the core bench 118 s and its fault 42 s, side by side. The cells, layout and benches that CI runs are those of c949905, whose run took 1536 s; that run shared the machine with another clone's build for its first minutes, and the rest of the difference was not traced. Its figures match the record of c949905 (`doc/runs/signoff_goolark.csv`) except the reset bench's rows, which moved by at most 0.05 mV and 0.0001 dB.

## With the clock-stopped bench

The pdown_clkstop bench runs 418.7 ns at fast_hot, a burst, the stop and 250 ns with CLK stopped, and its one run is the longest of the sign-off: 391 s of wall time in the CI run below, against 204 to 235 s for the pa and reset runs beside it. The whole `.ci/run` of commit 9753664 on a clean clone with an empty HOME, on the 8-core machine with nothing else running, took 1201 s (20.0 minutes): 108 measurement tests passed, `goolark.toml` took 944 s for its 21 rows and 213 s for its five planted faults, and `goolark_core.toml` drc 83 s, lvs 46 s, pex 36 s, lef 8 s, the core bench 168 s and its fault 46 s, side by side. The rows took 944 s against 725 s for 089da6e, and the run stays inside the project's 30 minutes with 10 minutes to spare.

The records of commit 49c2d7a, each in a clean clone, ran side by side: `make pex` took 74 minutes with `JOBS=6` (180 runs), beside `make model` with `JOBS=1` (38 minutes) and `make corners` with `JOBS=2`; `make corners` was then restarted alone with `JOBS=8` and took 31 minutes (90 runs).

The whole `.ci/run` of commit 36b6ec8, whose pdown_clkstop bench also reads the burst's output power for the row `pout_before_clkstop`, on a clean clone with an empty HOME, on the 8-core machine with nothing else running, took 1285 s (21.4 minutes): 109 measurement tests passed, `goolark.toml` took 992 s for its 22 rows and 235 s for its five planted faults, and `goolark_core.toml` drc 83 s, lvs 51 s, pex 42 s, lef 9 s, the core bench 157 s and its fault 54 s, side by side. Its figures match the record of 9753664 except the reset bench's rows, which moved by at most 0.03 mV and 0.0001 dB, as between earlier runs.

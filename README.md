# Goolark

```
export PDK_ROOT=/opt/pdk
make typ                # whole PA at typical, VDDPA 0.9 V: Pout, drain efficiency, PAE, drain peak
make typ VDDPA=0.85     # any VDDPA from 0.85 to 0.95 V (ALLOW_OUTSIDE=1 for others)
```

Goolark is the 900 MHz class-E transmit power amplifier of a sub-GHz wireless microcontroller on IHP SG13G2. It delivers at least 10 dBm into the 50 ohm antenna port from a drain supply (VDDPA) of 0.85 to 0.95 V, and the MCU keys it on and off with EN for short FSK bursts. The driver, bias and sequencer run from VDDD, 1.14 to 1.26 V.

The switch is an sg13_hv NMOS whose gate is parked just below threshold by a divider referenced to a replica of the switch. A clamp holds the gate's low level at that park voltage while the drain is high, so the whole swing coupled through Cc lands above it and a 1.2 V drive turns the switch on hard. The low supply keeps the drain peak inside the sg13_hv ratings.

## Block diagram

```
 VDDD ──┬──────────────┬────────────────────────────┐                  VDDPA
        │              │ BIAS_EN                    │                    │
 EN  ──►┌──────────┐   ▼                            ▼               ind_q10 68 nH
 CLK ──►│  pa_seq  ├──► pa_drvsup ── VDRV       ┌──────────┐         + 0.3 ohm
 RST_N ►│ sg13g2   │    (hv header + MIM)       │ pa_bias  │            │ D
        └────┬─────┘         │                  │ replica, │            │
             │ DRV_EN        │                  │ divider, │ VB         │
 RFIN ──► pa_predrv ──► pa_drvout ──┤Cc├── G ───┤ clamp    ├─◄── D      ├── pa_tank ── pa_match ── RFOUT
         (inv, NAND2,   (last inv)        │     └──────────┘            │   C1 + L2    Lm, Cm,      50 ohm
          2 inv)                          └──────── pa_switch ──────────┘              2f0 trap
                        └──────────── pa_core: drvout, bias, switch ─────┘
```

## Results

The extracted column is the recorded `signoff run` of both configurations in the CI run of commit 36b6ec8 on a clean clone (`doc/runs/signoff.md`): pa_core extracted by Magic (capacitance only, the switch as its 20 instances and the clamp as its one), the drawn drain and ground paths as resistors at the core's pins and the boost copies' ground as one in the core, the rest of the PA as schematic, simulated by ngspice at the locked corners typ, slow_hot, slow_cold and fast_hot. signoff labels these figures "met on the schematic", because the sequencer's standard cells are simulated from their SPICE netlists. The crossings, sweeps, mismatch samples of the park margin, VSWR, EN gap, clock-stopped and routed-sequencer runs are `make pex` on 49c2d7a (`doc/runs/corners_pex.md`, extracted core), the model's records are `make model` on 49c2d7a (`doc/runs/model.md`), and the schematic record is `make corners` on 49c2d7a (`doc/runs/corners.md`), each in a clean clone of its commit. Commit 36b6ec8 holds the circuits, layout and RTL of 49c2d7a; its pdown_clkstop bench also prints the output power of the burst before EN falls, which the records of 49c2d7a lack. A figure is the worst over the locked corners unless a corner is named.

The whole `.ci/run` of commit 36b6ec8 took 1285 s (21.4 minutes) on the 8-core machine with nothing else running, against the project's 30 minutes (`doc/cpu_times.md`).

| figure | limit | extracted core | where |
|---|---|---|---|
| Pout | at least 10 dBm | 12.85 dBm | typ |
| Pout, every corner | at least 10 dBm | 11.59 dBm (11.59 to 13.21) | slow_hot |
| Pout, ten mismatch samples | at least 10 dBm | 12.82 dBm (12.82 to 12.89) | typ |
| drain efficiency | at least 35 % | 52.9 % | slow_hot |
| drain efficiency (stretch) | at least 50 % | 57.5 % | typ |
| PAE, both supplies (make pex) | at least 40 % at typ (aim) | 39.1 % at typ, 35.6 % at slow_hot | |
| peak drain voltage, EN up, burst, EN down | at most 3.6 V | 2.46 V (2.33 to 2.46) | slow_cold |
| peak drain voltage, RST_N mid-burst (project row) | at most 3.6 V | 2.46 V (2.33 to 2.46) | slow_cold |
| Pout of the burst that RST_N interrupts (project row) | at least 10 dBm | 11.59 dBm (11.59 to 13.21) | slow_hot |
| drain voltage at the gate's rising mid-swing (make pex) | | 1.12 V at typ, 1.50 V at ff, -40 C | |
| park margin below the switch threshold (1 uA/um), first drive edge, with mismatch samples (make pex) | 20 to 80 mV (plan) | 32.1 to 67.3 mV | fast_hot, slow_hot |
| wake-up from EN, sequencer included | at most 60 ns | 32.2 ns (30 to 32.2) | slow_hot |
| power-down current, both supplies | at most 2 uA | 0.247 uA | fast_hot |
| power-down current, EN falling and CLK stopped before the stop, 167 to 250 ns after EN (project row) | at most 2 uA | 0.368 uA | fast_hot |
| peak drain voltage, burst and stop with CLK stopped (project row) | at most 3.6 V | 2.41 V | fast_hot |
| Pout of the burst before EN falls with CLK then stopped (project row) | at least 10 dBm | 13.21 dBm | fast_hot |
| second harmonic | at most -25 dBc | -36.5 dBc at typ, -34.4 dBc at worst (slow_cold, make pex) | typ |
| DC power, both supplies | at most 80 mW | 49.3 mW | typ |
| model against the transistors on Pout, same corner | at most 0.5 dB | 0.087 dB (0.036 to 0.087) | typ |
| the model's own Pout (project rows, every corner and typ alone) | at least 10 dBm | 11.54 dBm (11.54 to 13.17) | slow_hot |
| sequencer testbench and reset test | no failure | 0 failures | RTL |
| routed sequencer, worst setup and hold slack at slow and fast, 5 % derate | at least 0 ns | 0.808 ns and 0.129 ns | slow, fast |
| routed sequencer, violations after detailed routing | none | 0 | |
| drawn core: core_pout at every corner | at least 10 dBm | 11.60 dBm (11.60 to 13.21) | slow_hot |
| drawn core: DRC, LVS, extraction, LEF | zero errors, match | passed (signoff run) | |
| drain, ground and gate paths, pin to farthest instance, 85 C (from the drawing) | 0.1, 0.1, 0.5 ohm | 44.1, 60.8, 79.0 mOhm | `doc/layout.md` |
| core size | aspect at most 3:1 | 560.5 um by 298.1 um, 0.167 mm² | |

The first drawn core had 3.1 ohm of Metal4 in its ground return that no run saw: with it in the pa bench at slow_hot on the extracted core of commit a3b486c, Pout was 9.36 dBm and drain efficiency 38.0 % (`doc/failures/core-ground-return.md`); that commit is cited on purpose, as the failing layout. The redrawn core gives 11.59 dBm and 52.9 % there with its drawn paths in place (signoff run).

The switch has L = 0.45 um. The kit's sg13_hv model card gives VDS, VGD, VGS and VGB limits of 3.0 V and drain- and source-to-bulk limits of 1.6 V, and the specification bounds the drain at 3.6 V. In a 50 ohm load the drain stays at or below 2.66 V and the drain-to-gate voltage at or below 2.15 V in every run of make pex, and the switch conducts only while its drain is near zero (at most 0.15 V at the end of the on-phase, slow_hot). The drain is also the switch's drain-to-bulk voltage, so every burst exceeds the card's 1.6 V junction limit; the datasheet's stress table gives each limit with its source and every margin. Into a VSWR 3:1 antenna the stop now fades the drive over about 20 ns on the last stage's own rail, so at fast_hot the stop peaks at 3.13 V, no more than the steady burst there (make pex; 4.22 V before, at load phase 315). At ff, -40 C, 0.95 V the last stage still stalls before the choke's current has ended: at load phase 315 the stop rings the drain to 3.72 V with the switch conducting, and the steady burst reaches 3.11 V at fast_hot and 3.27 V at ff, -40 C at load phase 270, above the card's 3.0 V. Those cases are open (`vswr_stop` in `signoff/pending`). The drain still stands at 1.12 V (typ) to 1.50 V (ff, -40 C) when the gate rises, so turn-on is not at zero voltage (`zero_voltage_turnon`).

Since the bias's gated rails have pull-downs in power-down, every run of make pex found its operating point by gmin stepping or directly, none through ngspice's transient fallback (the record lists each run's method).

The review findings and the runs that cover them are in `doc/design_review.rst`, and the design failures met so far are in `doc/failures/`.

## Blocks

| cell | file | contents |
|---|---|---|
| `goolark` | `cells/goolark.sp` | top level, feed choke, the drawn drain and ground paths at the core's pins, estimated wire loads outside the core |
| `pa_seq` | `rtl/pa_seq.sv` | EN sequencer with its clock gate, mapped to sg13g2 cells by `scripts/synth_seq.tcl` |
| `pa_drvsup`, `pa_predrv`, `pa_drvout` | `cells/pa_driver.sp` | rail headers (VDRV for the last stage, VPRE for the predriver, with the hold that ends VPRE when CLK has stopped), predriver, last stage with Cc |
| `pa_bias`, `pa_bias_ref` | `cells/pa_bias.sp` | replica bias with wake boost, enable buffer, power-down pull-downs, VB decoupling, Rg; the reference copy placed ten times |
| `pa_switch`, `pa_tank` | `cells/pa_switch.sp` | 3 mm switch as 20 instances, shunt MIM and clamp; series branch C1 and L2 |
| `pa_match` | `cells/pa_match.sp` | L-match and 1.8 GHz trap |
| `ind_q10` | `cells/inductor.sp` | lumped inductor, Q of 10 at 900 MHz |
| `pa_core` | `cells/pa_core.sp`, `layout/pa_core.tcl` | the drawn core: last driver stage, bias, switch |

## Model

`model/pa_model.sv` is a real-number SystemVerilog model of the PA. Its settled output power is the ideal class-E power 0.577 VDDPA^2/R into R = 15 ohm, scaled by K_POUT (VDDPA/V_REF)^(N_POUT - 2) and by a linear temperature term, and its drain efficiency is a power law of VDDPA of its own. It instantiates `rtl/pa_seq.sv`, so BIAS_EN and DRV_EN follow the sequencer's RTL, and the output amplitude rises as 1 - exp(-(t - T_RISE)/TAU_RISE) after DRV_EN is set and fades as exp(-(t - T_FADE)/TAU_FADE) after BIAS_EN falls.

The parameters come from one transient of the whole PA (extracted core) at each corner, in which VDDPA is held at the corner's own value through the wake-up and then stepped by +50, -50 and -100 mV (`benches/model.sp`). The power laws are fitted on the three stepped levels and the rise on the wake-up; the model then runs in Icarus with the same clock, EN timing and supply, and its Pout is compared with the transistors at the corner's own VDDPA, the level that the fit did not use. The command bench `model` does this at every locked corner in `signoff run` and prints `pout_error_db` and the model's own `pout_dbm`. `make model` does the same at every corner and crossing, adds EN falling to fit the fade, derives the temperature terms of the typical fit from tt at -40, 27 and 85 C, and writes `doc/runs/model.md` with its tables (generated, committed with their generator). The model's default parameters are that typical fit, which `make model` writes into `model/pa_model_typical.svh` (generated, committed with its generator).

## Sequencer

`rtl/pa_seq.sv` drives BIAS_EN from EN and RST_N through one AND gate, whose third input is a latch (`allow`) that is open only while the sequencer is idle. Any low on EN or RST_N clears the latch at once, so after any fall of the bias it stays off until the stop has run, and the gate bias never rises while DRV_EN is still high. Two flip-flops, held clear while BIAS_EN is high, count the stop from the next rising CLK edge, and DRV_EN falls on the second. DRV_EN rises on the first rising edge with the bias on. The flip-flops run from a gated clock, `gclk = CLK | idle`, so that none is clocked in power-down. The latch, the AND gate and the clock gate's OR are placed kit cells, because synthesis would otherwise fold the latch's reset into its gate and put CLK on an inverting input (`doc/failures/seq-latch-mapping.md`).

`make seq_bench` runs the Icarus testbench around the model (`benches/seq/seq_tb.sv`) and the reset test (`benches/seq/seq_reset_tb.sv`), and prints the failures as one figure (command bench `seq`). The testbench's reference is a phase model written from the sequencing rule, not from the RTL. It drives gaps that hold one, two and three CLK edges, EN glitches with no edge, short resets, resets with CLK stopped at either level, the clock stopped mid-burst and 400 fixed-seed random bursts, at one and two settling edges. The reset test starts from every power-up state of the flip-flops and from an unknown one, and any unknown output after reset is a failure. `make seq_flow` takes `pa_seq` through the stock OpenROAD flow for ihp-sg13g2 (`flow/pa_seq/`) with the slow and fast corners, a 5 % derate and EN's 1 to 5 ns input delay, and prints the worst setup and hold slack and the violations left after detailed routing (command bench `seq_flow`). The flow's own `make lvs` fails as installed on this machine and is not run. `make seq_routed` turns the routed netlist into SPICE, and `scripts/seq_routed.tcl` runs a bench with it in place of the mapped one (make pex runs the wake and reset benches so).

## Layout

`pa_core` is drawn by Magic from Tcl (`layout/*.tcl`, one script a cell) with the kit's own device generators, around the switch's current loop: the switch in four columns by five rows with its drain and ground on TopMetal1 and TopMetal2, the D and VSS pins on TopMetal2 on the core's edge beside it, the main replica right above it, and every pin on the edge. `doc/layout.md` explains the floorplan and gives the resistance of the drain, ground and gate paths worked out from the drawing, the current densities and the core's size. `make layout` runs Magic, then a KLayout step (`scripts/extblock.py`) adds the EXTBlock shapes that Magic's IHP output lacks over each rppd, and Magic writes the LEF abstract `build/lef/pa_core.lef`. `make picture` draws `doc/figures/pa_core_layout.png` with `scripts/layout_png.py` (generated, committed with its generator). `make extract` extracts the core with Magic, capacitance only, into `build/pex/`: the switch stays as its 20 instances of 15 fingers, other parallel fingers are merged into one device with a multiplier, each rppd body's capacitance is split onto its two heads, and the kit's pre-layout overlap and fringe are turned off. The extraction sees no wire resistance, so the drawn drain and ground paths are carried as resistors at the core's pins in the top level and the core bench. `signoff/goolark_core.toml` signs the drawn core off (DRC with the kit's KLayout deck, LVS with netgen, the extraction, the LEF and the bench `core`); `signoff/goolark.toml` simulates the whole PA with the extracted core. No GDS or extraction output is committed.

![pa_core layout](doc/figures/pa_core_layout.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| RFIN | in | 0 to VDDD | 900 MHz square carrier from the MCU |
| EN | in | 0 to VDDD | transmit enable, launched 1 to 5 ns after a rising CLK edge |
| CLK | in | 0 to VDDD | sequencer clock, 48 MHz |
| RST_N | in | 0 to VDDD | reset, active low |
| RFOUT | out | | antenna port, 50 ohm |
| VDDPA | supply | 0.85 to 0.95 V | drain supply through the feed choke |
| VDDD | supply | 1.14 to 1.26 V | driver, bias and sequencer |
| VSS | ground | | |

EN high turns on the bias and the driver rail at once, and the carrier is released on the next rising CLK edge. EN low (or RST_N low) turns them off at once, and the carrier gate closes on the second rising CLK edge after, so the drive fades out with the rail. The PA does not start again before that edge, however short the gap in EN. If CLK stops before that edge, the predriver's rail goes off on its own when a hold charged during the burst runs out, so the PA still reaches power-down. The datasheet states what RFIN, EN, CLK and RST_N must do.

## Use

`make typ` runs the whole PA at typical, 900 MHz, from a 50 ohm source with real edges, and prints Pout, drain efficiency, PAE and the peak drain voltage (`make typ VDDPA=0.85` sets the drain supply, and a value that is no voltage or lies outside 0.85 to 0.95 V stops it with one line, unless `ALLOW_OUTSIDE=1` is given). `make wake` steps EN and reports the wake-up time (`CORNER=slow_cold` picks a corner). `make corners` runs the corners, the crossings, the stop- and reset-phase sweeps and ten mismatch samples of the park margin at typ and fast_hot on the schematic, and writes `doc/runs/corners.md`; `make pex` draws and extracts the core and runs the same on the extracted core, with the VSWR 3:1 sweep, the EN gap runs, the routed sequencer and the switch current at each locked corner, into `doc/runs/corners_pex.md`. Both records say how ngspice found each run's operating point. `make layout` and `make extract` draw and extract the core alone, `make picture` draws its picture, and `make record` writes the last `signoff run` of each configuration into `doc/runs/signoff.md`, with its figures in `doc/runs/signoff_goolark.csv` and `doc/runs/signoff_goolark_core.csv`. `make model`, `make seq_bench` and `make seq_flow` run the model fit, the sequencer's testbench and its flow (see above). `make datasheet` comes last: it writes `doc/datasheet.md` and its plots from those records and one waveform run at typical. The datasheet is [doc/datasheet.md](doc/datasheet.md).

Each target simulates the drawn core as follows. The rest of the PA is always its schematic.

| target | pa_core simulated as | writes |
|---|---|---|
| `make typ`, `make wake` | its schematic, or its extraction with `GOOLARK_NETLIST=extracted` after `make extract`; the first line printed names which | nothing |
| `make corners` | its schematic | `doc/runs/corners.md` |
| `make pex` | its extraction | `doc/runs/corners_pex.md` |
| `make model` | its extraction | `doc/runs/model*` |
| `make datasheet` | its extraction, in its one waveform run | `doc/datasheet.md`, `doc/figures` |
| `make test` | its extraction (`signoff run`) | `build/test` |

The test command is:

```
make test
```

It builds the sequencer netlist, draws and extracts the core, runs the measurement tests in `tests/`, and then `signoff run` on every configuration in `signoff/` (`goolark.toml`: the whole PA with the extracted core, the model, the sequencer's testbench and its flow; `goolark_core.toml`: the drawn core), the two side by side, and prints their reports in turn. CI (`.ci/run`) runs exactly this and prints `signoff/pending`, the list of rows and parts not met or not built yet. On the 8-core machine with nothing else running, the whole `.ci/run` of commit 36b6ec8 on a clean clone took 1285 s (21.4 minutes), installing its packages and then running `make test` (`doc/cpu_times.md`).

## Tools

The project needs ngspice, Yosys, Magic, KLayout (with its Python), netgen, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 (with tcllib for `make record`) and the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `make datasheet` draws its plots with gnuplot (Debian's `gnuplot-nox`, `apt-get install gnuplot-nox`). `signoff run` is the sign-off: only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

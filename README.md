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

The extracted column is the recorded `signoff run` of both configurations on commit 5d76492 (`doc/runs/signoff.md`): pa_core extracted by Magic (capacitance only), the rest of the PA as schematic, simulated by ngspice at the locked corners typ, slow_hot, slow_cold and fast_hot. signoff labels these figures "met on the schematic", because the sequencer's standard cells are simulated from their SPICE netlists; the run's netlist holds the extracted core (read in `build/signoff/goolark/spec/pa/typ/cells.spice`). No circuit, bench of the transistors or layout changed between commit b5f6a91 and that run, and every figure of the rows that both runs hold is the same. The schematic column is `make corners` on commit b5f6a91 (`doc/runs/corners.md`), the same benches with the drawn core's schematic. The drain voltage at turn-on and the park margin, which no row of the specification bounds, are from `make pex` and `make corners` on b5f6a91, over the corners and crossings. The model rows come from the model bench of the same sign-off run (the model in Icarus against the whole PA with the extracted core), and the sequencer rows from its testbench (RTL and model in Icarus) and its stock flow (routed netlist in OpenSTA). A figure is the worst case over the locked corners unless a corner is named. Crossings and sweeps on the extracted core are in `doc/runs/corners_pex.md` (make pex).

| figure | limit | extracted | schematic | where |
|---|---|---|---|---|
| Pout | at least 10 dBm | 13.07 dBm | 13.03 dBm | typ |
| Pout, every corner | at least 10 dBm | 11.86 dBm (11.86 to 13.40) | 11.88 dBm | slow_hot |
| Pout, ten mismatch samples | at least 10 dBm | 13.04 dBm (13.04 to 13.10) | not run | typ |
| drain efficiency | at least 35 % | 54.5 % | 52.4 % | slow_hot |
| drain efficiency (stretch) | at least 50 % | 59.6 % | 57.3 % | typ |
| PAE | | 40.8 % at typ, 33.6 % at slow_hot | 40.0 %, 33.4 % | |
| peak drain voltage, EN up, burst, EN down | at most 3.6 V | 2.65 V (2.39 to 2.65) | 2.57 V | slow_cold |
| peak drain voltage, RST_N mid-burst (project row) | at most 3.6 V | 2.65 V (2.39 to 2.65) | 2.51 V at fast_hot, reset phase 0 (the only locked corner run) | slow_cold |
| Pout of the burst that RST_N interrupts (project row) | at least 10 dBm | 11.87 dBm | not run | slow_hot |
| drain voltage at the gate's rising mid-swing | | 0.99 V at typ, 1.38 V at fast_hot | 1.11 V, 1.47 V | |
| park margin below the switch threshold (1 uA/um), first drive edge | 20 to 80 mV (plan) | 21.1 to 79.4 mV | 21.0 to 77.6 mV | fast_hot, slow_hot |
| wake-up from EN, sequencer included | at most 60 ns | 32.2 ns (30 to 32.2) | 32.2 ns | slow_hot |
| power-down current, both supplies | at most 2 uA | 0.171 uA | 0.169 uA | fast_hot |
| second harmonic | at most -25 dBc | -35.6 dBc at typ, -33.7 dBc at worst (slow_cold) | -35.4 dBc; slow_cold failed, see below | typ |
| DC power, both supplies | at most 80 mW | 49.8 mW | 50.2 mW | typ |
| model against the transistors on Pout, same corner | at most 0.5 dB | 0.092 dB (0.045 to 0.092) | | typ |
| the model's own Pout (project row) | at least 10 dBm | 11.81 dBm (11.81 to 13.36) | | slow_hot |
| sequencer testbench and reset test | no failure | 0 failures | | RTL |
| routed sequencer, worst setup and hold slack at slow and fast, 5 % derate | at least 0 ns | 1.041 ns and 0.159 ns | | slow, fast |
| routed sequencer, violations after detailed routing | none | 0 | | |
| drawn core: core_pout at every corner | at least 10 dBm | 11.89 dBm (11.89 to 13.40) | | slow_hot |
| drawn core: DRC, LVS | zero errors, match | 0 errors; 180 devices and 8 ports match | | |

The switch has L = 0.45 um, and the kit limits the sg13_hv gate-to-source voltage to 3.3 V for L of 0.6 um and more and gives no drain-to-gate rating. On the extracted core the drain-to-gate voltage stays below 2.2 V in every run of make pex, and the switch conducts only while its drain is near zero (at most 0.16 V at the end of the on-phase, slow_hot). The drain still stands at 0.99 V (typ) to 1.38 V (fast_hot) when the gate rises, so turn-on is not at zero voltage; see the review of the first cut in `doc/design_review.rst`.

The pa bench at slow_cold on the schematic is listed as failed in `doc/runs/corners.md`, and the wake bench at slow_cold on the extracted core in `doc/runs/corners_pex.md`: in both, ngspice found the operating point only through its transient fallback, after gmin and source stepping failed, and the project's reader of ngspice logs refuses such a run. signoff accepts it with a note, and its figures at slow_cold are in the extracted column. The cause is not known yet.

The review findings and the runs that cover them are in `doc/design_review.rst`, and the design failures met so far are in `doc/failures/`.

## Blocks

| cell | file | contents |
|---|---|---|
| `goolark` | `cells/goolark.sp` | top level, feed choke, the drawn drain and ground paths at the core's pins, estimated wire loads outside the core |
| `pa_seq` | `rtl/pa_seq.sv` | EN sequencer with its clock gate, mapped to sg13g2 cells by `scripts/synth_seq.tcl` |
| `pa_drvsup`, `pa_predrv`, `pa_drvout` | `cells/pa_driver.sp` | driver rail header, predriver, last stage with Cc |
| `pa_bias`, `pa_bias_ref` | `cells/pa_bias.sp` | replica bias with wake boost, enable buffer, power-down pull-downs, VB decoupling, Rg; the reference copy placed ten times |
| `pa_switch`, `pa_tank` | `cells/pa_switch.sp` | 3 mm switch as 20 instances, shunt MIM and clamp; series branch C1 and L2 |
| `pa_match` | `cells/pa_match.sp` | L-match and 1.8 GHz trap |
| `ind_q10` | `cells/inductor.sp` | lumped inductor, Q of 10 at 900 MHz |
| `pa_core` | `cells/pa_core.sp`, `layout/pa_core.tcl` | the drawn core: last driver stage, bias, switch |

## Model

`model/pa_model.sv` is a real-number SystemVerilog model of the PA. Its settled output power is the ideal class-E power 0.577 VDDPA^2/R into R = 15 ohm, scaled by K_POUT (VDDPA/V_REF)^(N_POUT - 2) and by a linear temperature term, and its drain efficiency is a power law of VDDPA of its own. It instantiates `rtl/pa_seq.sv`, so BIAS_EN and DRV_EN follow the sequencer's RTL, and the output amplitude rises as 1 - exp(-(t - T_RISE)/TAU_RISE) after DRV_EN is set and fades as exp(-(t - T_FADE)/TAU_FADE) after BIAS_EN falls.

The parameters come from one transient of the whole PA (extracted core) at each corner, in which VDDPA is held at the corner's own value through the wake-up and then stepped by +50, -50 and -100 mV (`benches/model.sp`). The power laws are fitted on the three stepped levels and the rise on the wake-up; the model then runs in Icarus with the same clock, EN timing and supply, and its Pout is compared with the transistors at the corner's own VDDPA, the level that the fit did not use. The command bench `model` does this at every locked corner in `signoff run` and prints `pout_error_db` and the model's own `pout_dbm`. `make model` does the same at every corner and crossing, adds EN falling to fit the fade, derives the temperature terms of the typical fit from tt at -40, 27 and 85 C, and writes `doc/runs/model.md` with its tables (generated, committed with their generator). The model's default parameters are that typical fit.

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

EN high turns on the bias and the driver rail at once, and the carrier is released on the next rising CLK edge. EN low (or RST_N low) turns them off at once, and the carrier gate closes on the second rising CLK edge after, so the drive fades out with the rail. The PA does not start again before that edge, however short the gap in EN. The datasheet states what EN, CLK and RST_N must do.

## Use

`make typ` runs the whole PA at typical, 900 MHz, from a 50 ohm source with real edges, and prints Pout, drain efficiency, PAE and the peak drain voltage (`make typ VDDPA=0.85` sets the drain supply, and a value that is no voltage or lies outside 0.85 to 0.95 V stops it with one line, unless `ALLOW_OUTSIDE=1` is given). `make wake` steps EN and reports the wake-up time (`CORNER=slow_cold` picks a corner). `make corners` runs the corners, the crossings, the stop- and reset-phase sweeps and ten mismatch samples of the park margin at typ and fast_hot on the schematic, and writes `doc/runs/corners.md`; `make pex` draws and extracts the core and runs the same on the extracted core, with the VSWR 3:1 sweep, the EN gap runs, the routed sequencer and the switch current at each locked corner, into `doc/runs/corners_pex.md`. Both records say how ngspice found each run's operating point. `make layout` and `make extract` draw and extract the core alone, `make picture` draws its picture, and `make record` writes the last `signoff run` of each configuration into `doc/runs/signoff.md`, with its figures in `doc/runs/signoff_goolark.csv` and `doc/runs/signoff_goolark_core.csv`. `make model`, `make seq_bench` and `make seq_flow` run the model fit, the sequencer's testbench and its flow (see above). `make datasheet` comes last: it writes `doc/datasheet.md` and its plots from those records and one waveform run at typical. The datasheet is [doc/datasheet.md](doc/datasheet.md).

The test command is:

```
make test
```

It builds the sequencer netlist, draws and extracts the core, runs the measurement tests in `tests/`, and then `signoff run` on every configuration in `signoff/` (`goolark.toml`: the whole PA with the extracted core, the model, the sequencer's testbench and its flow; `goolark_core.toml`: the drawn core), the two side by side, and prints their reports in turn. CI (`.ci/run`) runs exactly this and prints `signoff/pending`, the list of rows and parts not met or not built yet.

## Tools

The project needs ngspice, Yosys, Magic, KLayout (with its Python), netgen, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 (with tcllib for `make record`) and the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `make datasheet` draws its plots with gnuplot (Debian's `gnuplot-nox`, `apt-get install gnuplot-nox`). `signoff run` is the sign-off: only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

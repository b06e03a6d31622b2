# Goolark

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

Every figure below is from the schematic with the first-cut network, before pa_core was drawn (make layout) and the network retuned on its extraction (make extract), simulated by ngspice in the `signoff run signoff/goolark.toml` of commit 01caf10 on a clean clone, recorded in `doc/runs/signoff.md`. A figure is the worst case over the locked corners typ, slow_hot, slow_cold and fast_hot unless a corner is named. The rows that the specification binds on the extracted core are judged on the schematic until the core is drawn.

| figure | limit | result | where |
|---|---|---|---|
| Pout | at least 10 dBm | 13.28 dBm | typ |
| Pout, every corner | at least 10 dBm | 12.08 dBm (12.08 to 13.46) | slow_hot |
| Pout, ten mismatch samples | at least 10 dBm | 13.24 dBm (13.24 to 13.32) | typ |
| drain efficiency | at least 35 % | 50.7 % | slow_hot |
| drain efficiency (stretch) | at least 50 % | 54.7 % | typ |
| PAE | | 39.1 % at typ, 33.1 % at slow_hot | |
| peak drain voltage, EN up, burst, EN down | at most 3.6 V | 3.06 V (2.37 to 3.06) | slow_cold |
| peak drain voltage, RST_N mid-burst (project row) | at most 3.6 V | 3.07 V (2.37 to 3.07) | slow_cold |
| Pout of the burst that RST_N interrupts (project row) | at least 10 dBm | 12.14 dBm | slow_hot |
| peak drain-to-gate voltage | 3.3 V gate rating | 2.34 V | typ, wake bench |
| wake-up from EN, sequencer included | at most 60 ns | 33.3 ns (28.9 to 33.3) | slow_cold |
| power-down current, both supplies | at most 2 uA | 0.170 uA (VDDD 0.151, VDDPA 0.018) | fast_hot |
| second harmonic | at most -25 dBc | -38.7 dBc at typ, -36.1 dBc at worst | typ, slow_cold |
| DC power, both supplies | at most 80 mW | 54.4 mW | typ |

The switch has L = 0.45 um, and the kit states its 3.3 V gate rating for L of 0.6 um and more. In the steady burst the gate swings from 0.49 to 1.46 V (fast_hot) and from 0.63 to 1.64 V (slow_cold), so VGS stays below 1.7 V, the drain-to-gate voltage stays below 2.4 V in every run, and the switch conducts only while its drain is near zero (at most 0.125 V at the end of the on-phase, slow_hot).

The crossings of the specification's ranges and the stop-phase and reset-phase sweeps are in `doc/runs/corners.md` (make corners). The review findings and the runs that cover them are in `doc/design_review.rst`, and the design failures met so far are in `doc/failures/`.

## Blocks

| cell | file | contents |
|---|---|---|
| `goolark` | `cells/goolark.sp` | top level, feed choke, estimated wire loads |
| `pa_seq` | `rtl/pa_seq.sv` | EN sequencer with its clock gate, mapped to sg13g2 cells by `scripts/synth_seq.tcl` |
| `pa_drvsup`, `pa_predrv`, `pa_drvout` | `cells/pa_driver.sp` | driver rail header, predriver, last stage |
| `pa_bias` | `cells/pa_bias.sp` | replica bias with wake boost, VB decoupling, Rg, clamp, Cc |
| `pa_switch`, `pa_tank` | `cells/pa_switch.sp` | 3 mm switch and shunt MIM, series branch C1 and L2 |
| `pa_match` | `cells/pa_match.sp` | L-match and 1.8 GHz trap |
| `ind_q10` | `cells/inductor.sp` | lumped inductor, Q of 10 at 900 MHz |
| `pa_core` | `cells/pa_core.sp` | the core that will be drawn: last driver stage, bias, switch |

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

EN high turns on the bias and the driver rail at once, and the carrier is released on the next rising CLK edge. EN low (or RST_N low) turns them off at once, and the carrier gate closes two clock edges later, so the drive fades out with the rail. RST_N reaches the flip-flops only through BIAS_EN, so a reset in the middle of a burst stops the PA as gently as EN does.

## Use

`make typ` runs the whole PA at typical, 900 MHz, from a 50 ohm source with real edges, and prints Pout, drain efficiency, PAE and the peak drain voltage (`make typ VDDPA=0.85` sets the drain supply). `make wake` steps EN and reports the wake-up time (`CORNER=slow_cold` picks a corner). `make corners` runs the corners, the crossings and the sweeps and writes `doc/runs/corners.md`.

The test command is:

```
make test
```

It builds the sequencer netlist, runs the measurement tests in `tests/`, and then `signoff run` on every configuration in `signoff/`. CI (`.ci/run`) runs exactly this and prints `signoff/pending`, the list of rows and parts not met or not built yet.

## Tools

The project needs ngspice, Yosys, Tcl 8.6 (with tcllib for `make record`) and the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` is the sign-off: only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

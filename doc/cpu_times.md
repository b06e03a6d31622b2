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

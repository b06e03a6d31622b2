Known-answer case for the drain while the switch conducts
* EN rises at 10 ns and falls at 60 ns. After EN falls the gate sits at 0.9 V
* from 68 to 72 ns, 0.8 V above the core's VSS and so above the 0.6 V
* threshold of the copy (5 mA per volt, 3 mA at 0.6 V), while the drain
* peaks at 3.1 V at 70 ns. The drain's higher peak, 3.3 V at 80 ns, comes
* with the gate back at 0.4 V. The burst peaks at 2.5 V at 30 ns with the gate
* at 0.3 V, so its drain-to-gate peak is 2.2 V.
.subckt standin
VD d 0 pwl(0 0.9 29n 0.9 30n 2.5 31n 0.9 69n 0.9 70n 3.1 71n 0.9 79n 0.9 80n 3.3 81n 0.9)
VG g 0 pwl(0 0.4 29n 0.4 30n 0.3 31n 0.4 67n 0.4 68n 0.9 72n 0.9 73n 0.4)
RD d 0 1k
RG g 0 1k
VSC vssc 0 0.1
.ends standin

XPA standin
VEN ensrc 0 pwl(0 0 10n 0 10.25n 1.26 60n 1.26 60.25n 0)
REN ensrc en 50
RENL en 0 1meg
VVTD vtd 0 0.9
GVT vtd 0 vtg 0 5m
VVTG vtg 0 pwl(0 0 90n 1.2)

.control
set num_threads=1
tran 10p 90n 0 10p
.endc
.include ../../benches/measure_stress.inc
.include ../../benches/measure_vswr.inc
.end

Known-answer case for the burst and stop drain peaks, higher in the burst
* EN rises at 10 ns and falls at 60 ns. The drain peaks at 3.1 V at 30 ns,
* in the burst, and at 2.8 V at 70 ns, after EN falls. The gate sits at
* 0.4 V and peaks at 1.5 V at 40 ns. The core's VSS sits at 0.1 V.
.subckt standin
VD d 0 pwl(0 0.9 29n 0.9 30n 3.1 31n 0.9 69n 0.9 70n 2.8 71n 0.9)
VG g 0 pwl(0 0.4 39n 0.4 40n 1.5 41n 0.4)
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

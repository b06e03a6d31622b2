Garbled input: EN never falls
* Without a fall of EN there is no stop, so the burst and stop peaks
* cannot be told apart and the run must stop.
.subckt standin
VD d 0 pwl(0 0.9 29n 0.9 30n 2.8 31n 0.9)
VG g 0 0.4
RD d 0 1k
RG g 0 1k
VSC vssc 0 0
.ends standin

XPA standin
VEN ensrc 0 pwl(0 0 10n 0 10.25n 1.26)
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

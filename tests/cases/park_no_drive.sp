Garbled input: DRV_EN never rises
* DRV_EN pulses only at power-up, before EN, so there is no first drive edge
* and the measurement
* must stop with an error.

.subckt standin
VB vb 0 pwl(0 0 10n 0.4 20n 0.55 40n 0.6)
VDE drv_en 0 pwl(0 0 1.9n 0 2.1n 1.2 3.9n 1.2 4.1n 0)
RVB vb 0 1k
RDE drv_en 0 1k
.ends standin

XPA standin
VEN en 0 pwl(0 0 11.9n 0 12.1n 1.2)
VVTD vtd 0 0.9
GVT vtd 0 vtg 0 5m
VVTG vtg 0 pwl(0 0 60n 1.2)

.control
set num_threads=1
tran 10p 60n 0 10p
.endc
.include ../../benches/measure_park.inc
.end

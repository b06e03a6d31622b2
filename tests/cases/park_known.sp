Known-answer case for the park margin
* EN rises at 12 ns. A power-up pulse of DRV_EN at 2 ns comes before EN and
* must be passed over. DRV_EN rises at 20 ns, where VB is at 0.55 V on its way from 0.4 V at
* 10 ns to 0.6 V at 40 ns. The threshold copy draws 5 mA per volt of gate,
* so it passes 3 mA at 0.6 V on the gate ramp: the margin is 50 mV.

.subckt standin
VB vb 0 pwl(0 0 10n 0.4 20n 0.55 40n 0.6)
VDE drv_en 0 pwl(0 0 1.9n 0 2.1n 1.2 3.9n 1.2 4.1n 0 19.9n 0 20.1n 1.2)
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

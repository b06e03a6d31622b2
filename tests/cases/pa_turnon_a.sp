Drain at turn-on of unequal height, the lower first
* The gate rises at every whole carrier period. The drain sits at 0.2 V but
* for 0.9 V at the rise of period 20 and 1.3 V at the rise of period 24,
* both inside the window, so the worst turn-on drain voltage is 1.3 V.

.subckt standin rfin rfout vddpa vddd
VO1 rfout mid 0 sin(0 1 900e6)
VO2 mid 0 0 sin(0 0.1 1.8e9)
RPA vddpa 0 45
RDD vddd 0 240
RIN rfin 0 1k
VD d 0 pwl(0 0.2 22.1222n 0.2 22.1722n 0.9 22.2722n 0.9 22.3222n 0.2 26.5667n 0.2 26.6167n 1.3 26.7167n 1.3 26.7667n 0.2)
VG g 0 pulse(0 0.5 0 1p 1p {0.5/900e6-1p} {1/900e6})
RD d 0 1k
RG g 0 1k
.ends standin

XPA rfin rfout vddpa vddd standin
VPA vddpa 0 0.9
VDD vddd 0 1.2
VRF rfsrc 0 1
RRF rfsrc rfin 50
RL rfout 0 50

.control
set num_threads=1
tran 1p 30n 0 2p
.endc
.include ../../benches/measure_pa.inc
.end

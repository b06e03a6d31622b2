Known answer for the drain at the gate's edges
* Drain 1 + sin, gate high from a quarter to three quarters of the period:
* the gate rises where the drain is at 2 V and falls where it is at 0 V.

.subckt standin rfin rfout vddpa vddd
VO1 rfout mid 0 sin(0 1 900e6)
VO2 mid 0 0 sin(0 0.1 1.8e9)
RPA vddpa 0 45
RDD vddd 0 240
RIN rfin 0 1k
VD d 0 dc 0 sin(1 1 900e6)
VG g 0 pulse(0 0.5 {0.25/900e6} 1p 1p {0.5/900e6-1p} {1/900e6})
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

VDDD's power steps within the measured window, so the burst is not settled
* 5 mA from 1.2 V until 25 ns, 6 mA after: the window's second half draws
* more than its first, and the measurement must stop with an error.

.subckt standin rfin rfout vddpa vddd
VO1 rfout mid 0 sin(0 1 900e6)
VO2 mid mid3 0 sin(0 0.1 1.8e9)
VO3 mid3 0 0 sin(0 0.05 2.7e9)
RPA vddpa 0 45
BDD vddd 0 i={time < 25n ? 5m : 6m}
RIN rfin 0 1k
VD d 0 dc 0 sin(1 1 900e6)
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

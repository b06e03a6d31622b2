Drain peaks of unequal height, the lower first
* The drain peaks at 3.0 V at 12 ns and 3.3 V at 20 ns, both inside the
* window, so the peak drain voltage is 3.3 V in either order. The gate's
* high level carries spikes to 0.6 V at 13.6 ns and 0.7 V at 21.4 ns.

.subckt standin rfin rfout vddpa vddd
VO1 rfout mid 0 sin(0 1 900e6)
VO2 mid 0 0 sin(0 0.1 1.8e9)
RPA vddpa 0 45
RDD vddd 0 240
RIN rfin 0 1k
VD d 0 pwl(0 1 11.9n 1 12n 3.0 12.1n 1 19.9n 1 20n 3.3 20.1n 1)
VG gp 0 pulse(0 0.5 0 1p 1p {0.5/900e6-1p} {1/900e6})
VGK g gp pwl(0 0 13.56n 0 13.61n 0.1 13.66n 0 21.34n 0 21.39n 0.2 21.44n 0)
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

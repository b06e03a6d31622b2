Known-answer case for the steady-burst figures
* 1 V at 900 MHz, 0.1 V at 1.8 GHz and 0.05 V at 2.7 GHz into the port:
* 10.125 mW, 10.054 dBm, -20 dBc and -26.02 dBc.
* 20 mA from 0.9 V and 5 mA from 1.2 V: 18 mW and 6 mW, drain efficiency 56.25 %.
* 1 V behind 50 ohm into 1 kohm at RFIN: 0.907 mW, so PAE is 38.41 %.
* Drain 1 + sin, gate 0.5 V for the first half period: peak 2 V, drain-gate
* peak 1.5 V, drain 1.0 V where the gate falls.

.subckt standin rfin rfout vddpa vddd
VO1 rfout mid 0 sin(0 1 900e6)
VO2 mid mid3 0 sin(0 0.1 1.8e9)
VO3 mid3 0 0 sin(0 0.05 2.7e9)
RPA vddpa 0 45
RDD vddd 0 240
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

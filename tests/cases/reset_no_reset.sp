Garbled input: RST_N never falls after its release
* The edge search finds no falling edge, so the measurement must stop with an
* error rather than report a burst power.

.subckt standin rfout
BOUT rfout 0 v=sin(2*3.14159265358979*900e6*time)
VD d 0 1
VG g 0 0.5
RD d 0 1k
RG g 0 1k
VSC vssc 0 0
.ends standin

XPA rfout standin
VRST rstsrc 0 pwl(0 0 30n 0 30.25n 1.2)
RRST rstsrc rst_n 50
RL rfout 0 50
RLR rst_n 0 1meg

.control
set num_threads=1
tran 2p 140n 0 2p
.endc
.include ../../benches/measure_stress.inc
.include ../../benches/measure_reset.inc
.end

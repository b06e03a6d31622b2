Known-answer case for the burst power before a reset
* RST_N rises at 30 ns and crosses mid-level falling at 120.1 ns. The port
* carries 1 V at 900 MHz until 119.5 ns and 0.5 V after it, so the 10 periods
* that end 1 ns before the edge see 10 mW, 10.0 dBm. A bench that read after
* the fall would see 2.5 mW, 4.0 dBm.

.subckt standin rfout
VAMP amp 0 pwl(0 1 119.5n 1 119.501n 0.5)
BOUT rfout 0 v=v(amp)*sin(2*3.14159265358979*900e6*time)
VD d 0 1
VG g 0 0.5
RD d 0 1k
RG g 0 1k
VSC vssc 0 0
.ends standin

XPA rfout standin
VRST rstsrc 0 pwl(0 0 30n 0 30.25n 1.2 120n 1.2 120.25n 0)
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

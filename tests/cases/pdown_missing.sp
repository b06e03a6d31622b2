Garbled input: the VDDD source is missing
* Without VDD there is no current vector i(vdd), so the measurement must stop
* with an error rather than report a power-down current.

.subckt standin vddpa
IPA vddpa 0 0.4u
.ends standin

XPA vddpa standin
VPA vddpa 0 0.95

.control
set num_threads=1
tran 10p 133.3333n 0 10p
.endc
.include ../../benches/measure_pdown.inc
.end

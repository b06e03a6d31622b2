VDDD's current still falling in the window, so power-down has not settled
* 0.9 uA plus a ramp from 5 uA at 0 to 0 at the end of the run: the window's
* first half draws 1.56 uA more than its second, and the measurement must
* stop with an error.

.subckt standin vddpa vddd
IPA vddpa 0 0.4u
IDD vddd 0 0.9u
ITAIL vddd 0 pwl(0 5u 133.3333n 0)
.ends standin

XPA vddpa vddd standin
VPA vddpa 0 0.95
VDD vddd 0 1.26

.control
set num_threads=1
tran 10p 133.3333n 0 10p
.endc
.include ../../benches/measure_pdown.inc
.end

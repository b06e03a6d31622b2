Known-answer case for the power-down current
* VDDPA feeds 0.4 uA. VDDD feeds 0.9 uA plus a 48 MHz square of 10 uA
* peak-to-peak about zero, which averages out over the four clock periods
* of the window. The total is 1.3 uA.

.subckt standin vddpa vddd
IPA vddpa 0 0.4u
IDD vddd 0 0.9u
ICK vddd 0 pulse(-5u 5u 1n 10p 10p {0.5/48e6-10p} {1/48e6})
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

A drain source with another name stops the switch current measure
.param vdd=0.9 vddd=1.2
VDRAIN d 0 0
R1 d 0 1

.control
set num_threads=1
dc vdrain 0 1 0.01
.endc
.include ../../benches/measure_switch_iv.inc
.end

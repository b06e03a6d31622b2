Known-answer case for the switch current
* 0.5 ohm up to 0.1 V, then 2 ohm: 200 mA at 0.1 V, 250 mA at 0.2 V, Ron 0.5 ohm
.param vdd=0.9 vddd=1.2
VD d 0 0
BSW d 0 i = v(d) < 0.1 ? v(d)/0.5 : 0.2 + (v(d) - 0.1)/2

.control
set num_threads=1
dc vd 0 1 0.01
.endc
.include ../../benches/measure_switch_iv.inc
.end

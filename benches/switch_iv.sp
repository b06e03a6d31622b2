Goolark switch: drain current against drain voltage at the gate's on-level
.include ../cells/pa_switch.sp
.param vdd=0.9 vddd=1.2
* gate at its on-level (the pa bench's g_high at the corner), VB at a park level
.param vg_on=1.535 vb_park=0.5
.options method=gear reltol=1e-4

XSW d g vb 0 pa_switch
VD d 0 0
VG g 0 {vg_on}
VB vb 0 {vb_park}

.control
set num_threads=1
save i(vd)
dc vd 0 1 0.01
.endc
.include measure_switch_iv.inc
.end

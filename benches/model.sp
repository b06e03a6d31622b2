Goolark model: steady burst with VDDPA stepped, for the real-number model's fit
.include ../cells/goolark.sp
.include stimulus.inc
.param vdd=0.9 vddd=1.2
.options method=gear reltol=1e-3

* the corner's own VDDPA first, held out of the fit, then three fitted levels
.param step_1=0.05 step_2=-0.05 step_3=-0.1
.param t_step=20n t_level_0=93n
.csparam vdd_level={vdd}
.csparam step_1_v={step_1}
.csparam step_2_v={step_2}
.csparam step_3_v={step_3}
.csparam t_step_s={t_step}
.csparam t_level_0_s={t_level_0}

* EN falls after the last level only when t_off is set (make model)
.param t_off=1
.csparam t_off_s={t_off}
VEN ensrc 0 pwl(0 0 {t_en} 0 {t_en+250p} {vddd} {t_off} {vddd} {t_off+250p} 0)
REN ensrc en 50
VRST rstsrc 0 pwl(0 0 {t_rst} 0 {t_rst+250p} {vddd})
RRST rstsrc rst_n 50

.control
set num_threads=1
save v(rfout) v(vddpa) i(vpa) v(clk) v(xpa.bias_en)

* supply levels, 1 ns ramps
let level_1 = vdd_level + step_1_v
let level_2 = vdd_level + step_2_v
let level_3 = vdd_level + step_3_v
let t_1 = t_level_0_s
let t_2 = t_1 + t_step_s
let t_3 = t_2 + t_step_s
let t_end = t_3 + t_step_s
let t_1r = t_1 + 1n
let t_2r = t_2 + 1n
let t_3r = t_3 + 1n
alter @vpa[pwl] = [ 0 $&vdd_level $&t_1 $&vdd_level $&t_1r $&level_1 $&t_2 $&level_1 $&t_2r $&level_2 $&t_3 $&level_2 $&t_3r $&level_3 ]
if t_off_s < 1
  let t_end = t_off_s + 44n
end
tran 10p $&t_end 0 10p
.endc
.include measure_model.inc
.end

Broken case for the stepped-supply figures: no clock

.param per={1/900e6} tclk={1/48e6}
.param t_release={1.125n+3*tclk} t_bias={160.1n}
.subckt standin rfout vddpa
VAMP amp 0 pwl(0 0 {t_release+5.5*per} 0 {t_release+5.5*per+1p} 1 93.5n 1 93.501n 1.41421356 113.5n 1.41421356 113.501n 0.5
+ 133.5n 0.5 133.501n 2 {t_bias+10.5*per} 2 {t_bias+10.5*per+1p} 0)
BOUT rfout 0 v=v(amp)*sin(2*3.14159265358979*900e6*time)
RPA vddpa 0 45
VBIAS bias_en 0 pwl(0 1.2 160n 1.2 160.2n 0)
RBIAS bias_en 0 1k
.ends standin

XPA rfout vddpa standin
VPA vddpa 0 pwl(0 0.9 93n 0.9 93.5n 0.95 113n 0.95 113.5n 0.85 133n 0.85 133.5n 0.8)
RL rfout 0 50

.csparam t_level_0_s={93n}
.csparam t_step_s={20n}
.csparam t_off_s={160n}
.control
set num_threads=1
tran 2p 204n 0 2p
.endc
.include ../../benches/measure_model.inc
.end

Known-answer case for the stepped-supply figures
* Levels end at 93, 113, 133 and 153 ns with VDDPA 0.9, 0.95, 0.85 and 0.8 V
* and a carrier of 1, 1.4142, 0.5 and 2 V: 10.000, 13.010, 3.979 and 16.021 dBm.
* 45 ohm on VDDPA takes 18.0, 20.06, 16.06 and 14.22 mW: drain efficiency
* 55.56, 99.72, 15.57 and 281.3 %. The fourth clock edge crosses mid-swing at
* 63.625 ns; the carrier starts half-way through period 5 after it, so period 5
* carries half power (6.990 dBm) and period 6 full. BIAS_EN falls through
* mid-swing at 160.1 ns and the carrier stops half-way through period 10 after it.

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
VCLK clk 0 pulse(0 1.2 1n 250p 250p {tclk/2-250p} {tclk})
RCLK clk 0 1k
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

* antenna at a VSWR of vswr: R in series with L or C, so that the port
* sees |gamma| = (vswr-1)/(vswr+1) at load_phase degrees at 900 MHz (VSWR 3:1
* at 0: 150 ohm, at 180: 16.7 ohm; VSWR 1: 50 ohm at any phase).
* A C of 1 F stands for a short and an L of 1 fH for none.
.param rad={load_phase*3.14159265358979/180}
.param gamma_abs={(vswr-1)/(vswr+1)}
.param gamma_re={gamma_abs*cos(rad)} gamma_im={gamma_abs*sin(rad)}
.param den={(1-gamma_re)*(1-gamma_re)+gamma_im*gamma_im}
.param r_ant={50*(1-gamma_re*gamma_re-gamma_im*gamma_im)/den}
.param x_ant={100*gamma_im/den} w0={2*3.14159265358979*900e6}
.param l_ant={x_ant > 0 ? x_ant/w0 : 1e-15} c_ant={x_ant < 0 ? -1/(w0*x_ant) : 1}
LANT rfout ant1 {l_ant}
CANT ant1 ant2 {c_ant}
RANT ant2 0 {r_ant}

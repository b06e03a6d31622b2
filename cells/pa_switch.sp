* Class-E switch with its shunt MIM and gate clamp, and the series-tuned branch

.subckt pa_switch D G VB VSS
* The kit's sg13_hv model puts 35 ohm of gate resistance (rgo) in every
* instance, whatever its finger count, so one 300-finger device turns off
* with a 100 ps tail and burns 50 mW while the drain rises. We repeat the
* instance 20 times to bring that to 1.75 ohm.
* 3 mm in all: 141 mA at Vds 0.2 V and Vgs 1.65 V at ss 85 C, drain C 1.05 pF at 1.5 V
XM1  D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM2  D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM3  D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM4  D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM5  D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM6  D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM7  D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM8  D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM9  D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM10 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM11 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM12 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM13 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM14 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM15 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM16 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM17 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM18 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM19 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15
XM20 D G VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15

* shunt MIM, 0.71 pF in two units: with the switch's 1.05 pF and the drawn
* drain's 1.04 pF, tuned in the transient on the extracted core. The drawn
* drain grew by 0.34 pF with the Metal2 source straps, and the MIM gave it up.
XCSH D VSS cap_cmim w=15.3u l=15.3u m=2

* gate clamp to VB while the drain is high
XCLAMP G D VB VSS sg13_hv_nmos w=400u l=0.45u ng=40              ; keeps the low level 40 to 90 mV under VB while D is high
.ends pa_switch

.subckt pa_tank D OUT
* C1 84 pF in 16 units is little more than a DC block (2 ohm at 900 MHz),
* so L2 sets the branch's reactance without coil loss spent on cancelling C1
XC1 D N1 cap_cmim w=59.1u l=59.1u m=16
* L2 4.5 nH, with the match's reactance about 12 ohm of excess reactance
XL2 N1 OUT ind_q10 l=4.5n
.ends pa_tank

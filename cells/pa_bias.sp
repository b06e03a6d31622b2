* pa_bias: gate pre-bias of the class-E switch, with its replica references

.subckt pa_bias VDDD BIAS_EN G VB VSS

* enable inverter
XINP en_b BIAS_EN VDDD VDDD sg13_hv_pmos w=40u l=0.45u ng=4      ; en_b high in power-down, hv for low leakage
XINN en_b BIAS_EN VSS VSS sg13_hv_nmos w=320u l=0.45u ng=32      ; pulls the 4 mm of header gates low in about 1 ns at ss

* wake window
XRW en_b wake_rc VSS rppd w=0.5u l=80u                           ; 41 kohm, RC about 16 ns with XCW
XCW wake_rc VSS cap_cmim w=16u l=16u                             ; 0.38 pF
XNDP1 wake_n BIAS_EN VDDD VDDD sg13_hv_pmos w=8u l=0.45u         ; NAND of BIAS_EN and wake_rc
XNDP2 wake_n wake_rc VDDD VDDD sg13_hv_pmos w=8u l=0.45u
XNDN1 wake_n BIAS_EN nand_mid VSS sg13_hv_nmos w=16u l=0.45u
XNDN2 nand_mid wake_rc VSS VSS sg13_hv_nmos w=16u l=0.45u
XB1P wake wake_n VDDD VDDD sg13_hv_pmos w=256u l=0.45u ng=32     ; drives ON of nine boost copies, about 3 pF
XB1N wake wake_n VSS VSS sg13_hv_nmos w=128u l=0.45u ng=16       ; fast fall so the copies stop together

* power headers
* The boost header is nine times the main one, so every copy sees the same
* drop and runs at the same density during the wake window.
XRAIL vdd_main en_b VDDD VDDD sg13_hv_pmos w=400u l=0.45u ng=40       ; about 50 mV at 1.2 mA, 4 nA off at ff 85 C
XRAILB vdd_boost en_b VDDD VDDD sg13_hv_pmos w=3600u l=0.45u ng=360   ; 9 x XRAIL for the boost copies

* replica references
* The nine boost copies run only in the wake window. They are identical to
* XMAIN and share its VB, so they charge the VB capacitor ten times faster
* without moving the settled value.
XMAIN vdd_main vdd_main VB VSS pa_bias_ref
XBOOST1 vdd_boost wake VB VSS pa_bias_ref
XBOOST2 vdd_boost wake VB VSS pa_bias_ref
XBOOST3 vdd_boost wake VB VSS pa_bias_ref
XBOOST4 vdd_boost wake VB VSS pa_bias_ref
XBOOST5 vdd_boost wake VB VSS pa_bias_ref
XBOOST6 vdd_boost wake VB VSS pa_bias_ref
XBOOST7 vdd_boost wake VB VSS pa_bias_ref
XBOOST8 vdd_boost wake VB VSS pa_bias_ref
XBOOST9 vdd_boost wake VB VSS pa_bias_ref

* bias node
XPDN VB en_b VSS VSS sg13_hv_nmos w=10u l=0.45u                  ; holds VB at ground in power-down
XCVB VB VSS cap_cmim w=26u l=26u m=50                            ; 50.7 pF in 26 um units, at least 50 pF on VB

* gate feed
XRG VB G VSS rppd w=4u l=15u                                     ; 990 ohm, top of range to limit droop of the high level

.ends pa_bias

.subckt pa_bias_ref VDDR ON VB VSS

* current mirror
XOFF mirror ON VDDR VDDR sg13_lv_pmos w=40u l=0.13u ng=4         ; stops the leg before the tails open
XREFD mirror mirror VDDR VDDR sg13_lv_pmos w=20u l=1u ng=2       ; 1:4 with XLEG, long L for matching
XRREF mirror tail_ref VSS rppd w=2u l=8u                         ; 1.07 kohm, 0.24 mA at typ
XTREF tail_ref ON VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4        ; own tail, so an idle copy has no path from VDDR into VB
XLEG rep mirror VDDR VDDR sg13_lv_pmos w=80u l=1u ng=8           ; 0.9 mA into rep at typ

* replica and divider
* XSINK draws a fixed fraction of the replica current through XRTOP, so VB
* drops as the mirror current rises. This cancels most of the replica's
* log dependence on a current that moves almost 2 times over corners.
XREP rep rep tail VSS sg13_hv_nmos w=450u l=0.45u ng=45          ; switch L and 10 um fingers, about 1.5 uA/um
XSINK VB rep tail VSS sg13_hv_nmos w=150u l=0.45u ng=15          ; pulls a third of the replica current through XRTOP
XRTOP rep VB VSS rppd w=4u l=4.05u                               ; 280 ohm, VB 21 to 79 mV below the switch threshold over corners
* XRBOT is drawn as five straight segments in series. Each is shortened so
* that the four extra pairs of heads keep the total at 51.45 kohm.
XRBOT1 VB rbot1 VSS rppd w=1u l=39.78u                           ; 51 kohm in all, DC path while the sink is off
XRBOT2 rbot1 rbot2 VSS rppd w=1u l=39.78u
XRBOT3 rbot2 rbot3 VSS rppd w=1u l=39.78u
XRBOT4 rbot3 rbot4 VSS rppd w=1u l=39.78u
XRBOT5 rbot4 tail VSS rppd w=1u l=39.78u
XTAIL tail ON VSS VSS sg13_lv_nmos w=200u l=0.13u ng=20          ; 4 mV at 1.2 mA

.ends pa_bias_ref

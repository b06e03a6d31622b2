* pa_bias: gate pre-bias of the class-E switch, with its replica references

.subckt pa_bias VDDD BIAS_EN G VB VSS

* enable buffer and inverter
* BIAS_EN comes from a small standard cell, which took 4 ns at ss to swing
* the 360 um of XINP and XINN. Two small stages now take that load.
XEN1P en_n BIAS_EN VDDD VDDD sg13_hv_pmos w=16u l=0.45u ng=2     ; input load 48 um, BIAS_EN up in 1 ns at ss
XEN1N en_n BIAS_EN VSS VSS sg13_hv_nmos w=32u l=0.45u ng=4       ; N strong, switches early on the rising edge
XEN2P en_buf en_n VDDD VDDD sg13_hv_pmos w=120u l=0.45u ng=12
XEN2N en_buf en_n VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
XINP en_b en_buf VDDD VDDD sg13_hv_pmos w=40u l=0.45u ng=4      ; en_b high in power-down, hv for low leakage
XINN en_b en_buf VSS VSS sg13_hv_nmos w=320u l=0.45u ng=32      ; pulls the 4 mm of header gates low in about 1 ns at ss

* wake window
XRW en_b wake_rc VSS rppd w=0.5u l=40u                           ; 21 kohm, window closes 25 to 48 ns after BIAS_EN
XCW wake_rc VSS cap_cmim w=16u l=16u                             ; 0.38 pF
XNDP1 wake_n en_buf VDDD VDDD sg13_hv_pmos w=8u l=0.45u         ; NAND of BIAS_EN and wake_rc
XNDP2 wake_n wake_rc VDDD VDDD sg13_hv_pmos w=8u l=0.45u
XNDN1 wake_n en_buf nand_mid VSS sg13_hv_nmos w=64u l=0.45u ng=4 ; swings the 640 um of XB1P and XB1N in 0.5 ns at ss
XNDN2 nand_mid wake_rc VSS VSS sg13_hv_nmos w=64u l=0.45u ng=4
XB1P wake wake_n VDDD VDDD sg13_hv_pmos w=512u l=0.45u ng=64     ; drives ON of nine boost copies, about 4.5 pF
XB1N wake wake_n VSS VSS sg13_hv_nmos w=128u l=0.45u ng=16       ; fast fall so the copies stop together

* power headers
* The boost header is nine times the main one, so every copy sees the same
* drop and runs at the same density during the wake window.
XRAIL vdd_main en_b VDDD VDDD sg13_hv_pmos w=400u l=0.45u ng=40       ; about 50 mV at 1.2 mA, 4 nA off at ff 85 C
XRAILB vdd_boost en_b VDDD VDDD sg13_hv_pmos w=3600u l=0.45u ng=360   ; 9 x XRAIL for the boost copies
XPDM vdd_main en_b VSS VSS sg13_hv_nmos w=1u l=0.45u                  ; holds the gated rails at ground in power-down
XPDB vdd_boost en_b VSS VSS sg13_hv_nmos w=1u l=0.45u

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
* XSINK copies the replica current through XRTOP, so VB drops as the mirror
* current rises. This cancels most of the replica's log dependence on a
* current that moves almost 2 times over corners. The sink takes half of the
* leg, and its gain lowers the copy's output resistance, so VB droops less
* while Rg is still charging the gate at the first drive edge.
XREP rep rep tail VSS sg13_hv_nmos w=450u l=0.45u ng=45          ; switch L and 10 um fingers, about 1 uA/um
XSINK VB rep tail VSS sg13_hv_nmos w=450u l=0.45u ng=45          ; as XREP
XRTOP rep VB VSS rppd w=4u l=1.6u                                ; 121 ohm, sets VB about 50 mV below the switch threshold at typ
* XRBOT is drawn as five straight segments in series. Each is shortened so
* that the four extra pairs of heads keep the total at 51.45 kohm.
XRBOT1 VB rbot1 VSS rppd w=1u l=39.78u                           ; 51 kohm in all, DC path while the sink is off
XRBOT2 rbot1 rbot2 VSS rppd w=1u l=39.78u
XRBOT3 rbot2 rbot3 VSS rppd w=1u l=39.78u
XRBOT4 rbot3 rbot4 VSS rppd w=1u l=39.78u
XRBOT5 rbot4 tail VSS rppd w=1u l=39.78u
XTAIL tail ON VSS VSS sg13_lv_nmos w=200u l=0.13u ng=20          ; 4 mV at 1.2 mA

.ends pa_bias_ref

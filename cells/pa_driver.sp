* Goolark PA carrier driver

* switched driver rails
* VDRV feeds only the last stage and goes off with BIAS_EN. Its header turns
* off at once and the last stage's own load then drains the 172 pF, so the
* gate swing fades over about 20 ns while the predriver, on VPRE, still runs
* at full swing. A faster fade rings the choke's current into the drain
* (design review, finding 22). VPRE stays up until DRV_EN falls, or until its
* hold runs out if CLK has stopped, and comes up with BIAS_EN ahead of VDRV,
* so the last stage's input is never left low while VDRV drives.
.subckt pa_drvsup VDDD BIAS_EN DRV_EN VDRV VPRE VSS
XMPG HG BIAS_EN VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=2       ; header off within 2 ns of BIAS_EN
XMNG HG BIAS_EN VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6         ; VDRV up well before the first edge at 16 ns
XMPH VDRV HG VDDD VDDD sg13_hv_pmos w=4400u l=0.45u ng=440      ; 46 mV drop at ss 85 C, 41 nA off at ff 85 C
XMND VDRV HG VSS VSS sg13_hv_nmos w=4u l=0.45u                  ; weak, so that the last stage's load sets the fade
XMNE VDRV HP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8            ; empties VDRV once VPRE is off, to 10 mV within 70 ns at ss -40 C
XCD VDRV VSS cap_cmim w=240u l=240u m=2                         ; 172 pF, sets the fade with the last stage's load

* predriver rail hold
* DRV_EN falls only on a CLK edge, so with CLK stopped it would hold VPRE and
* the running predriver on for good. hold is charged while BIAS_EN is high
* and discharges through XRH after it falls, which ends VPRE's DRV_EN term
* 59 to 94 ns later. The second CLK edge, at most 42 ns after BIAS_EN, comes
* first whenever CLK runs, and by then the drive has faded at every corner.
* hold is low at power-up, so a DRV_EN that powers up high leaves VPRE off.
XHC hold HG VDDD VDDD sg13_hv_pmos w=16u l=0.45u ng=2           ; hold up 7 to 19 ns after BIAS_EN, as HG falls
XHN hold_r HG VSS VSS sg13_hv_nmos w=2u l=0.45u                 ; no current in XRH while BIAS_EN is high
XRH hold hold_r VSS rppd w=0.5u l=130u                          ; 68 kohm, with XCH the hold outlasts the second CLK edge by 17 ns at ff -40 C
XCH hold VSS cap_cmim w=30u l=30u                               ; 1.34 pF, the largest single unit Magic's cap_cmim draws
XHK hold HP VSS VSS sg13_hv_nmos w=2u l=0.45u                   ; clears hold once VPRE is off, so the trip is clean and the lv pair stops leaking

* predriver rail, on while BIAS_EN is high, or while DRV_EN and hold both are
* The hold input is an lv pair, so that its trip stays near mid-rail at every
* corner. An hv pair, whose two thresholds nearly fill VDDD at ss, -40 C,
* tripped 38 ns later there.
XNRP1 nr_mid BIAS_EN VDDD VDDD sg13_hv_pmos w=16u l=0.45u ng=2
XNRP2 nr DRV_EN nr_mid VDDD sg13_hv_pmos w=16u l=0.45u ng=2
XNRP3 nr hold nr_mid VDDD sg13_lv_pmos w=4u l=0.13u             ; twice XNRN3 for the lv mobility ratio, trip near mid-rail
XNRN1 nr BIAS_EN VSS VSS sg13_hv_nmos w=4u l=0.45u              ; small, BIAS_EN's edge sets the park margin
XNRN2 nr DRV_EN nr_ns VSS sg13_hv_nmos w=4u l=0.45u
XNRN3 nr_ns hold VSS VSS sg13_lv_nmos w=2u l=0.13u              ; small, it only leaks through XNRN2 in power-down
XB1P nr_b nr VDDD VDDD sg13_hv_pmos w=16u l=0.45u ng=2
XB1N nr_b nr VSS VSS sg13_hv_nmos w=8u l=0.45u
XB2P HP nr_b VDDD VDDD sg13_hv_pmos w=80u l=0.45u ng=8
XB2N HP nr_b VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
XMPP VPRE HP VDDD VDDD sg13_hv_pmos w=1200u l=0.45u ng=120      ; about 3 mA for the predriver
XMNP VPRE HP VSS VSS sg13_hv_nmos w=10u l=0.45u
XCP VPRE VSS cap_cmim w=116u l=116u                             ; 20 pF for the predriver's edges
.ends pa_drvsup

* gated predriver
* The carrier is inverted once before the NAND, so that with DRV_EN low the
* chain rests with DRV low and the switch off.
.subckt pa_predrv RFIN DRV_EN OUT VPRE VSS
XMP0 RFB RFIN VPRE VPRE sg13_lv_pmos w=16u l=0.13u ng=2         ; 23 um load on RFIN, drives the 32 um NAND input
XMN0 RFB RFIN VSS VSS sg13_lv_nmos w=7u l=0.13u ng=1            ; P/N 2.3 for 50 % duty
XMPA N1 RFB VPRE VPRE sg13_lv_pmos w=20u l=0.13u ng=2         ; NAND pull-up, P/N ratio for 50 % duty
XMPB N1 DRV_EN VPRE VPRE sg13_lv_pmos w=20u l=0.13u ng=2       ; as XMPA
XMNA N1 RFB NS VSS sg13_lv_nmos w=12u l=0.13u ng=2             ; series pair
XMNB NS DRV_EN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2          ; as XMNA
XMP1 N2 N1 VPRE VPRE sg13_lv_pmos w=72u l=0.13u ng=6           ; taper 3 from the NAND
XMN1 N2 N1 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=6             ; P/N 2.2 for 50 % duty
XMP2 OUT N2 VPRE VPRE sg13_lv_pmos w=300u l=0.13u ng=22        ; taper 4, sets the DRV fall edge
XMN2 OUT N2 VSS VSS sg13_lv_nmos w=110u l=0.13u ng=22          ; sets the DRV rise edge
.ends pa_predrv

* last stage and the coupling capacitor
.subckt pa_drvout IN DRV G VDRV VSS
XMP DRV IN VDRV VDRV sg13_lv_pmos w=900u l=0.13u ng=76         ; rise set by the switch Miller charge, wider only adds self load
XMN DRV IN VSS VSS sg13_lv_nmos w=380u l=0.13u ng=76           ; fall below 80 ps at ss 85 C
XCC G DRV cap_cmim w=28.4u l=28.4u m=25                        ; 30.2 pF in 28.4 um units, 8 x the 3.75 pF on-state gate
.ends pa_drvout

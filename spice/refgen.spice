.subckt refgen IB VCM VW VRW WIN WINB WLO WLOB BYP BYPB VRST VLOG VDD VSS
* BIAS
XMB IB IB VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA diode, also the reference of the window replica
XMB1 PRD IB VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA into the pmos diode, equal to XMB
XMPR PRD PRD VDD VDD sg13_hv_pmos w=2.8u l=4u ng=1  ; gm/ID 2.6, one 12.6th of XMPS

* V_CM FILTER
* XMPS copies the reference 12.6 times into the follower, so its gate is filtered to about 50 kHz
* by a pmos in triode and XCPR, a time constant of 3 to 4 us at power-up.
XMRP PRD VSS PR PRD sg13_hv_pmos w=0.5u l=20u ng=1  ; 0.65 to 1 MOhm over the corners, own well at PRD
XCPR VDD PR cap_cmim w=51.6u l=51.6u  ; 4 pF
XMBP PRD BYPB PR PRD sg13_hv_pmos w=1u l=0.45u ng=1  ; shorts the filter in reset; well at PRD, since with the body effect of a well at VDD it left PR 64 mV behind at 9 us at ss

* V_CM
* a pmos follower with its gate at ground, so V_CM is one VSG (about 0.85 V) and ignores VDD;
* a poly divider from VRST stalled the simulator (its model leaves its range 2.8 V above the substrate)
XMPF VSS VSS VCM VCM sg13_hv_pmos w=30u l=0.45u ng=3  ; sinks the C_R kick at XFER, 1/gm about 2 kOhm at 69 uA
XMPS VCM PR VDD VDD sg13_hv_pmos w=35.2u l=4u ng=4  ; 69 uA at gm/ID 2.6, low gm so its own noise stays below the follower's
XCDEC VCM VSS cap_cmim w=40u l=40u  ; 2.4 pF holds V_CM while the follower takes over

* WINDOW REPLICA
* A stack ten times the pixel's, fed a reference current that falls as VDD rises, so the decades
* follow the output range, whose top moves with VDD. A weak-inversion pmos pair compares VDD/7 with
* VRST/7 and steers its tail away from the stack as VDD climbs above VRST. The stack turns the current
* ratio back into volts with the same U_T, so the shift, about twice the pair's input difference,
* does not move with temperature. At VDD = 3.0 V the stack carries about 3.5 nA, which centres
* 20 nA to 200 pA in the output range at ss_hot. WLO swaps XMD5 for XMD6, a tenth of its current,
* so the stack sits one decade lower and the test's last two frames read 200 pA and 20 pA.
* The mirrors work in weak inversion, where a current's error is its VT mismatch over n U_T (about
* 40 mV at 70 C), so each device has 16 um2 or more.
XMD1 PD1 IB VSS VSS sg13_hv_nmos w=2u l=8u ng=1  ; 250 nA, XMB's W/L over 20
XMD2 PD1 PD1 VDD VDD sg13_hv_pmos w=20u l=4u ng=2  ; 250 nA diode, long L so the 30 nA copy tracks it
XMD3 TS PD1 VDD VDD sg13_hv_pmos w=4.8u l=8u ng=1  ; 30 nA pair tail
XMWA ND3 VA TS TS sg13_hv_pmos w=20u l=4u ng=2  ; pair, own well, weak inversion at 30 nA, 80 um2 for its offset
XMWB VSS VB TS TS sg13_hv_pmos w=20u l=4u ng=2  ; matched to XMWA, dumps the steered share
XMD4 ND3 ND3 VSS VSS sg13_hv_nmos w=36u l=4u ng=4  ; diode for XMWA's current, long L for the nA copies
XMD5 PHU ND3 VSS VSS sg13_hv_nmos w=10.4u l=4u ng=1  ; upper position, 3.5 nA at 3.0 V
XMD6 PHL ND3 VSS VSS sg13_hv_nmos w=3.7u l=20u ng=1  ; lower position, a tenth of XMD5 on 1/14 of its W/L, because the long channel carries more than its W/L
XMKU PHR WLOB PHU VSS sg13_hv_nmos w=1u l=1u ng=1  ; selects XMD5, L 1 um keeps its leakage near 0.1 pA when open
XMKL PHR WLO PHL VSS sg13_hv_nmos w=1u l=1u ng=1  ; selects XMD6, as XMKU
XMLA XLR XLR VLOG VLOG sg13_hv_pmos w=20u l=2u ng=2  ; pixel load times ten, own well
XMLB PHR PHR XLR XLR sg13_hv_pmos w=20u l=2u ng=2  ; second load times ten, own well

* supply and reset level in sevenths, pmos diodes each in its own well, so equal devices share the
* voltage exactly; VA and VB are their lowest taps. The two taps' mismatch is the pair's input
* offset, doubled at the window, so each diode has four times the area of a 10/1 um one.
XMSA1 SA1 SA1 VDD VDD sg13_hv_pmos w=20u l=2u ng=2  ; 0.43 to 0.51 V each, 10 pA to 0.3 uA
XMSA2 SA2 SA2 SA1 SA1 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSA1
XMSA3 SA3 SA3 SA2 SA2 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSA1
XMSA4 SA4 SA4 SA3 SA3 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSA1
XMSA5 SA5 SA5 SA4 SA4 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSA1
XMSA6 VA VA SA5 SA5 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSA1
XMSA7 VSS VSS VA VA sg13_hv_pmos w=20u l=2u ng=2  ; as XMSA1
XMSB1 SB1 SB1 VRST VRST sg13_hv_pmos w=20u l=2u ng=2  ; the same stack on VRST
XMSB2 SB2 SB2 SB1 SB1 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSB1
XMSB3 SB3 SB3 SB2 SB2 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSB1
XMSB4 SB4 SB4 SB3 SB3 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSB1
XMSB5 SB5 SB5 SB4 SB4 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSB1
XMSB6 VB VB SB5 SB5 sg13_hv_pmos w=20u l=2u ng=2  ; as XMSB1
XMSB7 VSS VSS VB VB sg13_hv_pmos w=20u l=2u ng=2  ; as XMSB1

* replica followers at five times the column current. The row selects are five times the pixel's old
* 1 um; the pixel's is now 8 um, so each replica drops 15 to 31 mV more than five pixels' would (tt to
* ss_cold, from the pixel's drops at 1 and 8 um). The two replicas drop alike, so the window moves
* far less, and the test window's measured margins include what is left.
XMSW VDD PHR SW VSS sg13_hv_nmos w=20u l=1.2u ng=4  ; follower, five times the pixel's W/L, L doubled for 24 um2 against XMSR
XMRW SW VDD VWB VSS sg13_hv_nmos w=5u l=0.45u ng=1  ; row select, see below
XMIW VWB IB VSS VSS sg13_hv_nmos w=30u l=2u ng=3  ; 15 uA
XMSR VDD VRST SR VSS sg13_hv_nmos w=20u l=1.2u ng=4  ; as XMSW, from the reset level
XMRR SR VDD VRWB VSS sg13_hv_nmos w=5u l=0.45u ng=1  ; as XMRW
XMIR VRWB IB VSS VSS sg13_hv_nmos w=30u l=2u ng=3  ; 15 uA

* OUTPUT SELECT
* window off: both references follow V_CM
XNW1 VWB WIN VW VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; window on, carries no DC
XPW1 VWB WINB VW VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; pmos half for levels near 2 V
XNW0 VCM WINB VW VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; window off
XPW0 VCM WIN VW VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; pmos half
XNR1 VRWB WIN VRW VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; as XNW1
XPR1 VRWB WINB VRW VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; as XPW1
XNR0 VCM WINB VRW VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; as XNW0
XPR0 VCM WIN VRW VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; as XPW0
.ends refgen

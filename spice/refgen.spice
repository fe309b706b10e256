.subckt refgen IB VCM VW VRW WIN WINB VRST VLOG VDD VSS
* BIAS
XMB IB IB VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA diode, also the reference of the window replica
XMB1 PRD IB VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA into the pmos diode, equal to XMB
XMPR PRD PRD VDD VDD sg13_hv_pmos w=2.8u l=4u ng=1  ; gm/ID 2.6, one 12.6th of XMPS

* V_CM FILTER
* XMPS copies the reference 12.6 times into the follower, so its gate is filtered to about 50 kHz
* by a pmos in triode and XCPR, a time constant of 3 to 4 us at power-up.
XMRP PRD VSS PR PRD sg13_hv_pmos w=0.5u l=20u ng=1  ; 0.65 to 1 MOhm over the corners, own well at PRD
XCPR VDD PR cap_cmim w=51.6u l=51.6u  ; 4 pF

* V_CM
* a pmos follower with its gate at ground, so V_CM is one VSG (about 0.85 V) and ignores VDD;
* a poly divider from VRST stalled the simulator (its model leaves its range 2.8 V above the substrate)
XMPF VSS VSS VCM VCM sg13_hv_pmos w=30u l=0.45u ng=3  ; sinks the C_R kick at XFER, 1/gm about 2 kOhm at 69 uA
XMPS VCM PR VDD VDD sg13_hv_pmos w=35.2u l=4u ng=4  ; 69 uA at gm/ID 2.6, low gm so its own noise stays below the follower's
XCDEC VCM VSS cap_cmim w=40u l=40u  ; 2.4 pF holds V_CM while the follower takes over

* WINDOW REPLICA
* reference current 0.7 nA into a stack ten times the pixel's, so it sits at the pixel's level for 70 pA
XMD1 PD1 IB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1  ; 250 nA
XMD2 PD1 PD1 VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XMD3 ND3 PD1 VDD VDD sg13_hv_pmos w=1u l=4u ng=1  ; 12.5 nA
XMD4 ND3 ND3 VSS VSS sg13_hv_nmos w=18u l=4u ng=2
XMD5 PHR ND3 VSS VSS sg13_hv_nmos w=1u l=4u ng=1  ; 0.7 nA sink
XMLA XLR XLR VLOG VLOG sg13_hv_pmos w=20u l=2u ng=2  ; pixel load times ten, own well
XMLB PHR PHR XLR XLR sg13_hv_pmos w=20u l=2u ng=2

* replica followers, five times the pixel's follower and row select at five times the column current
XMSW VDD PHR SW VSS sg13_hv_nmos w=10u l=0.6u ng=2
XMRW SW VDD VWB VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMIW VWB IB VSS VSS sg13_hv_nmos w=30u l=2u ng=3  ; 15 uA
XMSR VDD VRST SR VSS sg13_hv_nmos w=10u l=0.6u ng=2
XMRR SR VDD VRWB VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMIR VRWB IB VSS VSS sg13_hv_nmos w=30u l=2u ng=3  ; 15 uA

* OUTPUT SELECT
* window off: both references follow V_CM
XNW1 VWB WIN VW VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPW1 VWB WINB VW VDD sg13_hv_pmos w=4u l=0.45u ng=1
XNW0 VCM WINB VW VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPW0 VCM WIN VW VDD sg13_hv_pmos w=4u l=0.45u ng=1
XNR1 VRWB WIN VRW VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPR1 VRWB WINB VRW VDD sg13_hv_pmos w=4u l=0.45u ng=1
XNR0 VCM WINB VRW VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPR0 VCM WIN VRW VDD sg13_hv_pmos w=4u l=0.45u ng=1
.ends refgen

.subckt refgen IB VCM VW VRW WIN WINB VRST VLOG VDD VSS
* BIAS
XMB IB IB VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA diode
XMB1 PR IB VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA into the pmos diode
XMPR PR PR VDD VDD sg13_hv_pmos w=10u l=2u ng=1

* V_CM
* a pmos follower with its gate at ground, so V_CM is one VSG (about 0.8 V) and ignores VDD;
* a poly divider from VRST stalled the simulator (its model leaves its range 2.8 V above the substrate)
XMPF VSS VSS VCM VCM sg13_hv_pmos w=30u l=0.45u ng=3  ; sinks the C_R kick at XFER, 1/gm about 1.6 kOhm at 60 uA
XMPS VCM PR VDD VDD sg13_hv_pmos w=120u l=2u ng=12  ; 60 uA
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

.subckt cds COL X VCM VW VRW SHS SHSB SHR SHRB XS XSB XFER XFERB VDD VSS
* sampling capacitors, 1 pF for 64 uV kT/C each
XCS ST SB cap_cmim w=25.8u l=25.8u  ; C_S, 1 pF
XCR RT RB cap_cmim w=25.8u l=25.8u  ; C_R, equal to C_S so gain 1 needs equal C_F

* SAMPLE SIDE
* top plates from the column, bottom plates opened first by XS
XNSHS COL SHS ST VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; 2 kOhm with the pmos, 2 ns into 1 pF
XPSHS COL SHSB ST VDD sg13_hv_pmos w=2u l=0.45u ng=1  ; pmos half, conducts near the reset level
XNSHR COL SHR RT VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; as XNSHS, so both samples see the same column
XPSHR COL SHRB RT VDD sg13_hv_pmos w=2u l=0.45u ng=1  ; as XPSHS
XNXSS SB XS VW VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; bottom plate, wider so it opens the sampling path cleanly
XPXSS SB XSB VW VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; pmos half, the window level can reach 2 V
XNXSR RB XS VCM VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; as XNXSS, opened first for C_R
XPXSR RB XSB VCM VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; as XPXSS

* TRANSFER SIDE
XNTS ST XFER X VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; into the virtual ground, 1 kOhm keeps the loop pole above 150 MHz
XPTS ST XFERB X VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; pmos half, matched by the transfer dummy on X
XNTR RB XFER X VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; as XNTS
XPTR RB XFERB X VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; as XPTS
XNBS SB XFER VRW VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; C_S bottom to V_B, 1 kOhm keeps it out of the settling
XPBS SB XFERB VRW VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; pmos half for the window level
XNBR RT XFER VCM VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; C_R top to V_CM, as XNBS
XPBR RT XFERB VCM VDD sg13_hv_pmos w=4u l=0.45u ng=1  ; pmos half, C_R top comes from the reset level

* wiring estimate
Cw_ST ST VSS 15f  ; C_S top plate route
Cw_SB SB VSS 30f  ; C_S bottom plate to substrate and route
Cw_RT RT VSS 15f  ; C_R top plate route
Cw_RB RB VSS 30f  ; C_R bottom plate to substrate and route
.ends cds

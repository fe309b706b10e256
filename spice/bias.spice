.subckt bias IBIAS NB IB_OTA IB_REF IB_TST VTB BYP BYPB VDD VSS
* input mirror
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2  ; 10 uA reference, long L for matching
XMN1 PB IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2  ; 10 uA into the pmos diode
XMP0 PB PB VDD VDD sg13_hv_pmos w=20u l=2u ng=2  ; pmos reference, 10 uA

* 5 uA outputs
XMPO IB_OTA PB VDD VDD sg13_hv_pmos w=10u l=2u ng=1  ; ota
XMPR IB_REF PB VDD VDD sg13_hv_pmos w=10u l=2u ng=1  ; refgen
XMPT IB_TST PB VDD VDD sg13_hv_pmos w=10u l=2u ng=1  ; testin, also its amplifier load

* column sink gate
* The branch runs at the sink's own current and size, so its noise reaches the column once, and a
* pmos in triode with XCNB filters it above about 50 kHz, where the double sampling passes it.
XMPN NBD PB VDD VDD sg13_hv_pmos w=6u l=2u ng=1  ; 3 uA
XMNB NBD NBD VSS VSS sg13_hv_nmos w=4u l=8u ng=1  ; equal to colsrc
XMRN NBD VSS NB NBD sg13_hv_pmos w=0.5u l=12u ng=1  ; 1.7 MOhm over the corners, own well at NBD
XCNB NB VSS cap_cmim w=36.5u l=36.5u  ; 2 pF
XMBN NBD BYP NB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; shorts the filter while the sequencer holds reset; at 1 um its charge at release moved NB 1.2 to 1.7 mV

* test gate level, two VGS above ground so it tracks the test switch
XMPV VTB PB VDD VDD sg13_hv_pmos w=4u l=2u ng=1  ; 2 uA
XMV1 VTB VTB VT2 VSS sg13_hv_nmos w=1u l=1u ng=1  ; with MV2 about 1.9 V at tt
XMV2 VT2 VT2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends bias

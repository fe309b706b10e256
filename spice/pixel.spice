.subckt pixel PH VRST VLOG COL RSTB RS TSTG TLINE VDD VSS
* hard reset
XMRST PH RSTB VRST VDD sg13_hv_pmos w=0.5u l=0.45u ng=1  ; minimum size, smallest junction on PH

* log loads, each in its own n-well tied to its source
XMLA XL XL VLOG VLOG sg13_hv_pmos w=2u l=2u ng=1  ; W/L 1 keeps I_0 near 1 pA at ff_hot (knee shift), IC 0.15 at 20 nA
XMLB PH PH XL XL sg13_hv_pmos w=2u l=2u ng=1  ; equal to MLA so the two share the swing, 4 um2 for matching

* readout
XMSF VDD PH SF VSS sg13_hv_nmos w=2u l=0.6u ng=1  ; follower, area for 1/f noise, moderate inversion at 3 uA
XMRS SF RS COL VSS sg13_hv_nmos w=8u l=0.45u ng=1  ; row select, 6 mV drop at 3 uA with PH at 2.9 V at ss_cold (37 mV at 1 um)

* test switch, common gate onto the test line
XMTST PH TSTG TLINE VSS sg13_hv_nmos w=1u l=1u ng=1  ; long L keeps leakage off PH when TSTG is low
.ends pixel

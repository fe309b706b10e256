.subckt colsrc COL NB VSS
XMSRC COL NB VSS VSS sg13_hv_nmos w=30u l=2u ng=2  ; 3 uA at inversion coefficient near 0.5, 0.15 V headroom
.ends colsrc

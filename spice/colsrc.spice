.subckt colsrc COL NB VSS
XMSRC COL NB VSS VSS sg13_hv_nmos w=4u l=8u ng=1  ; 3 uA at gm/ID 5, a quarter of the follower's gm for noise, 0.31 V VDSAT
.ends colsrc

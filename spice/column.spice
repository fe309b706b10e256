.subckt column PH VOUT AZO ITEST IBIAS VRST VLOG RST_PX RS TEST SHS SHR XS AZ XFER G0 G1 G2 G3 WIN WLO BYP VDD VDDA VDD_D VSS
* LEVEL SHIFTERS
XLRST RST_PX RSTH RSTB VDD VDD_D VSS ls  ; pixel reset is a pmos, so it takes OUTB
XLRS RS RSH RSHB VDD VDD_D VSS ls
XLTEST TEST TESTH TESTHB VDD VDD_D VSS ls
XLSHS SHS SHSH SHSHB VDD VDD_D VSS ls
XLSHR SHR SHRH SHRHB VDD VDD_D VSS ls
XLXS XS XSH XSHB VDD VDD_D VSS ls
XLAZ AZ AZH AZHB VDD VDD_D VSS ls
XLXF XFER XFH XFHB VDD VDD_D VSS ls
XLG0 G0 G0H G0HB VDD VDD_D VSS ls
XLG1 G1 G1H G1HB VDD VDD_D VSS ls
XLG2 G2 G2H G2HB VDD VDD_D VSS ls
XLG3 G3 G3H G3HB VDD VDD_D VSS ls
XLWIN WIN WINH WINHB VDD VDD_D VSS ls
XLWLO WLO WLOH WLOHB VDD VDD_D VSS ls
XLBYP BYP BYPH BYPHB VDD VDD_D VSS ls

* PIXELS
* row 0 is read, rows 1 to 15 are held in reset with their row select and test switch off
XP0 PH VRST VLOG COL RSTB RSH TSTG TLINE VDD VSS pixel
XP1 PH1 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP2 PH2 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP3 PH3 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP4 PH4 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP5 PH5 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP6 PH6 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP7 PH7 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP8 PH8 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP9 PH9 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP10 PH10 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP11 PH11 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP12 PH12 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP13 PH13 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP14 PH14 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
XP15 PH15 VRST VLOG COL VSS VSS VSS TLINE VDD VSS pixel
Cw_COL COL VSS 0.2p  ; column line, 16 rows
Cw_TLINE TLINE VSS 0.15p  ; test line, 16 rows

* READOUT
XSRC COL NB VSS colsrc
XCDS COL X VCM VW VRW SHSH SHSHB SHRH SHRHB XSH XSHB XFH XFHB VDD VSS cds
XGAIN X VCM VOUT AZO AZH AZHB XFH XFHB G0H G1H G2H G3H G0HB G1HB G2HB G3HB IBO VDDA VSS gainstage  ; own supply pin, so a bench can probe its current
Cw_AZO AZO VSS 100f  ; auto-zero return from the core's pin, routed beside VOUT and tied to it at the column edge
Cw_X X VSS 20f  ; summing node route, about 150 um of Metal2 and Metal3 from the cds switches to the core's pin
Cw_VOUT VOUT VSS 100f  ; output route from the drawn core to the column edge

* REFERENCES AND TEST INPUT
XBIAS IBIAS NB IBO IBR IBT VTB BYPH BYPHB VDD VSS bias
XREF IBR VCM VW VRW WINH WINHB WLOH WLOHB BYPH BYPHB VRST VLOG VDD VSS refgen
XTIN ITEST TLINE TSTG TESTH TESTHB IBT VTB VDD VSS testin
.ends column

* ROUTE FROM THE SEQUENCER
* each output runs about 1 mm on Metal2 from its kit driver (NAME_DRV) to the column (500 Ohm, 100 fF)
Rw_rst_px RST_PX_DRV RST_PX 500
Cw_rst_px RST_PX 0 100f
Rw_rs RS_DRV RS 500
Cw_rs RS 0 100f
Rw_test TEST_DRV TEST 500
Cw_test TEST 0 100f
Rw_shs SHS_DRV SHS 500
Cw_shs SHS 0 100f
Rw_shr SHR_DRV SHR 500
Cw_shr SHR 0 100f
Rw_xs XS_DRV XS 500
Cw_xs XS 0 100f
Rw_az AZ_DRV AZ 500
Cw_az AZ 0 100f
Rw_xfer XFER_DRV XFER 500
Cw_xfer XFER 0 100f
Rw_g0 G0_DRV G0 500
Cw_g0 G0 0 100f
Rw_g1 G1_DRV G1 500
Cw_g1 G1 0 100f
Rw_g2 G2_DRV G2 500
Cw_g2 G2 0 100f
Rw_g3 G3_DRV G3 500
Cw_g3 G3 0 100f
Rw_win WIN_DRV WIN 500
Cw_win WIN 0 100f
Rw_wlo WLO_DRV WLO 500
Cw_wlo WLO 0 100f
Rw_dec0 DEC0_DRV DEC0 500
Cw_dec0 DEC0 0 100f
Rw_dec1 DEC1_DRV DEC1 500
Cw_dec1 DEC1 0 100f
Rw_done DONE_DRV DONE 500
Cw_done DONE 0 100f
Rw_byp BYP_DRV BYP 500
Cw_byp BYP 0 100f

.subckt sequencer CLK RST_N START TEST_EN REGION OSEL WPOS GAIN0 GAIN1 TINT0 TINT1 TINT2 TINT3
+ RST_PX RS TEST SHS SHR XS AZ XFER G0 G1 G2 G3 WIN WLO DEC0 DEC1 DONE BYP VDD_D VSS

* INPUT BRIDGE
* CLK is already digital: the bench's clock source feeds the co-simulated RTL as events, which
* spares the analog side a breakpoint at every clock edge
Ainputs [RST_N START TEST_EN REGION OSEL WPOS GAIN0 GAIN1 TINT0 TINT1 TINT2 TINT3]
+ [rst_n_d start_d test_en_d region_d osel_d wpos_d gain0_d gain1_d tint0_d tint1_d tint2_d tint3_d]
+ sequencer_in
.model sequencer_in adc_bridge in_low={vdd_d/2} in_high={vdd_d/2} rise_delay=50p fall_delay=50p

* LOGIC
* The deck defines amilog_seq_sim, because only the deck text gets $ROOT.
Alogic [CLK rst_n_d start_d test_en_d region_d osel_d wpos_d gain0_d gain1_d tint0_d tint1_d tint2_d tint3_d]
+ [rst_px_n_d rs_d test_d shs_n_d shr_n_d xs_n_d az_n_d xfer_d g0_d g1_d g2_d g3_d win_d wlo_d dec0_d dec1_d done_d
+ byp_n_d]
+ amilog_seq_sim

* OUTPUT BRIDGES
* The logic sends the outputs that are high at rest or in reset inverted, and kit inverters restore them;
* the others pass kit buffers. The operating point, taken while every co-simulated output is
* still 0, then sees the rest state.
Aoutputs [rst_px_n_d rs_d test_d shs_n_d shr_n_d xs_n_d az_n_d xfer_d g0_d g1_d g2_d g3_d win_d wlo_d dec0_d dec1_d
+ done_d byp_n_d]
+ [rst_px_n_l rs_l test_l shs_n_l shr_n_l xs_n_l az_n_l xfer_l g0_l g1_l g2_l g3_l win_l wlo_l dec0_l dec1_l done_l
+ byp_n_l]
+ sequencer_out
* 3 ns ramps into the kit drivers, whose own edges reach the route; with 1 ns the ff_hot logic
* pass stopped at the first frame edge (notes/009-logic-pass-stops-at-ff-hot.md)
.model sequencer_out dac_bridge out_low=0 out_high={vdd_d} out_undef={vdd_d/2} t_rise=3n t_fall=3n

* OUTPUT DRIVERS
Xinv_rst_px RST_PX rst_px_n_l VDD_D VSS sg13g2_inv_2
Xbuf_rs RS rs_l VDD_D VSS sg13g2_buf_2
Xbuf_test TEST test_l VDD_D VSS sg13g2_buf_2
Xinv_shs SHS shs_n_l VDD_D VSS sg13g2_inv_2
Xinv_shr SHR shr_n_l VDD_D VSS sg13g2_inv_2
Xinv_xs XS xs_n_l VDD_D VSS sg13g2_inv_2
Xinv_az AZ az_n_l VDD_D VSS sg13g2_inv_2
Xbuf_xfer XFER xfer_l VDD_D VSS sg13g2_buf_2
Xbuf_g0 G0 g0_l VDD_D VSS sg13g2_buf_2
Xbuf_g1 G1 g1_l VDD_D VSS sg13g2_buf_2
Xbuf_g2 G2 g2_l VDD_D VSS sg13g2_buf_2
Xbuf_g3 G3 g3_l VDD_D VSS sg13g2_buf_2
Xbuf_win WIN win_l VDD_D VSS sg13g2_buf_2
Xbuf_wlo WLO wlo_l VDD_D VSS sg13g2_buf_2
Xbuf_dec0 DEC0 dec0_l VDD_D VSS sg13g2_buf_2
Xbuf_dec1 DEC1 dec1_l VDD_D VSS sg13g2_buf_2
Xbuf_done DONE done_l VDD_D VSS sg13g2_buf_2
Xinv_byp BYP byp_n_l VDD_D VSS sg13g2_inv_2

.ends sequencer

* SWITCH CONTROLS WITHOUT THE SEQUENCER
* The sequencer's normal frame, repeated every tframe from tfirst, from held sources with
* 2 ns edges through 1 kOhm: few edges, so long benches need no clocked logic. Cycle numbers
* follow the frame table in rtl/amilog_seq.sv (R = 4, N = 1024 TINT); before tfirst every
* output holds its rest state. Needs .params tclk, tint, tfirst and tframe.
.param nintegrate={1024*tint} redge=2n
.param tsig={tfirst + (4 + nintegrate)*tclk}

* reset from the signal sample to the next integration, the reset level sampled with it on
VRST1 RSTA 0 PWL(0 {vdd_d} {tfirst + 4*tclk} {vdd_d} {tfirst + 4*tclk + redge} 0)
VRST2 RSTB RSTA PULSE(0 {vdd_d} {tsig + 5*tclk} {redge} {redge} {20*tclk - redge} {tframe})
RRSTPX RSTB RST_PX 1k

* row select on from the first frame, as the sequencer holds it through back-to-back frames
VRS1 RSA 0 PWL(0 0 {tfirst} 0 {tfirst + redge} {vdd_d})
RRS RSA RS 1k

VSHS1 SHSA 0 PWL(0 {vdd_d} {tfirst} {vdd_d} {tfirst + redge} 0)
VSHS2 SHSB SHSA PULSE(0 {vdd_d} {tsig} {redge} {redge} {4*tclk - redge} {tframe})
RSHS SHSB SHS 1k

VSHR1 SHRA 0 PWL(0 {vdd_d} {tfirst} {vdd_d} {tfirst + redge} 0)
VSHR2 SHRB SHRA PULSE(0 {vdd_d} {tsig + 8*tclk} {redge} {redge} {4*tclk - redge} {tframe})
RSHR SHRB SHR 1k

VXS1 XSA 0 PWL(0 {vdd_d} {tfirst} {vdd_d} {tfirst + redge} 0)
VXS2 XSB XSA PULSE(0 {vdd_d} {tsig} {redge} {redge} {3*tclk - redge} {tframe})
VXS3 XSC XSB PULSE(0 {vdd_d} {tsig + 8*tclk} {redge} {redge} {3*tclk - redge} {tframe})
RXS XSC XS 1k

* auto-zero closed from the second cycle of a frame to one cycle before the transfer
VAZ1 AZA 0 PULSE({vdd_d} 0 {tsig + 16*tclk} {redge} {redge} {6*tclk - redge} {tframe})
RAZ AZA AZ 1k

VXF1 XFA 0 PULSE(0 {vdd_d} {tsig + 17*tclk} {redge} {redge} {4*tclk - redge} {tframe})
RXF XFA XFER 1k

VDONE1 DNA 0 PULSE(0 {vdd_d} {tsig + 20*tclk} {redge} {redge} {tclk - redge} {tframe})
RDONE DNA DONE 1k

* gain, window, test and filter bypass held; gain 1 closes all four groups, gain 4 only G0
VTEST TEST 0 0
VG0 G0 0 {vdd_d}
VG1 G1 0 {(gain < 3.5 ? 1 : 0)*vdd_d}
VG2 G2 0 {(gain < 2.5 ? 1 : 0)*vdd_d}
VG3 G3 0 {(gain < 1.5 ? 1 : 0)*vdd_d}
VWIN WIN 0 0
VWLO WLO 0 0
VBYP BYP 0 0

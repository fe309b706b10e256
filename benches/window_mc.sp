AMILOG log test window over mismatch, gain 4, V_LOG 3.0 V, both window positions
* The decades' outputs are built by benches/window_mc.py from parts that each carry their own
* mismatch, so a sample takes seconds where the testmode bench takes minutes.
.include $ROOT/benches/include/photodiode.inc

* CURRENT TOLERANCE
* the node carries 20 pA
.option abstol=1e-16

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDD vdd_d 0 {vdd_d}
IBIAS vdd ibias 10u
XBIAS ibias nb ib_ota ib_ref ib_tst vtb 0 vdd vdd 0 bias
VRST vrst 0 2.8
VLOG vlog 0 3.0

* DC STEPS
* One sweep of VSTEP reads every level from one solution to the next: 0 to 3 are the pin currents
* of the four decades, 4 the read pixel in reset (pin at 20 nA), 5 the window one decade lower. Between
* the points each control moves smoothly, so no point starts far from its neighbour.
VSTEP step 0 0
BWLO wlo 0 V = {vdd}*min(max(v(step) - 4.1, 0), 0.5)/0.5
BWLOB wlob 0 V = {vdd} - v(wlo)

* WINDOW
XREF ib_ref vcm vw vrw vdd 0 wlo wlob 0 vdd vrst vlog vdd 0 refgen

* TEST PATH AND READ PIXEL
* the tester sinks the pin current; VTL reads the node current that the divider passes to the pixel
BPIN itest 0 I = 20u*pow(10, -min(v(step), 3))
XTIN itest tline_in tstg vdd 0 ib_tst vtb vdd 0 testin
VTL tline_in tline 0
BRSTB rstb 0 V = {vdd}*(1 - min(max(v(step) - 3.1, 0), 0.5)/0.5)
XPIX ph vrst vlog col rstb vdd tstg tline vdd 0 pixel
XPD ph 0 photodiode
XSRC col nb 0 colsrc

* GAIN STAGE
* Two transfers at gain 4, with the column from a source and the window from the references in
* their upper position. The first samples 0.25 V of difference and transfers onto 0.2 V of window,
* the second 0.45 V onto 0.45 V, after which V_B runs a triangle through both clipping ends and
* back while XFER stays closed. The levels are those of the decades (reset level 1.7 V, window
* near V_A = VW), so the switches' charge is that of the test. The two slopes of the triangle lag
* alike, so their mean is the static transfer. SHR is closed at the start as well, so that no
* plate floats at the operating point.
.param ramp=2.5u
VCOLT colt 0 PWL(0 1.7 100n 1.7 110n 1.45 360n 1.45 370n 1.7 1350n 1.7 1360n 1.25 1760n 1.25 1770n 1.7)
BWT vwt 0 V = v(vw)
BRWT vrwt 0 V = v(vw) + v(shift)
VSHIFT shift 0 PWL(0 0.2 1300n 0.2 1320n 0.45 2.7u 0.45 {2.7u + 0.55*ramp} 1 {2.7u + 1.85*ramp} -0.3
+ {2.7u + 3.15*ramp} 1)
VXS xs_drive 0 PWL(0 {vdd_d} 300n {vdd_d} 300.5n 0 400n 0 400.5n {vdd_d} 700n {vdd_d} 700.5n 0
+ 1400n 0 1400.5n {vdd_d} 1700n {vdd_d} 1700.5n 0 1800n 0 1800.5n {vdd_d} 2100n {vdd_d} 2100.5n 0)
VSHS shs_drive 0 PWL(0 {vdd_d} 330n {vdd_d} 330.5n 0 1400n 0 1400.5n {vdd_d} 1730n {vdd_d} 1730.5n 0)
VSHR shr_drive 0 PWL(0 {vdd_d} 80n {vdd_d} 80.5n 0 400n 0 400.5n {vdd_d} 730n {vdd_d} 730.5n 0
+ 1800n 0 1800.5n {vdd_d} 2130n {vdd_d} 2130.5n 0)
VAZ az_drive 0 PWL(0 {vdd_d} 760n {vdd_d} 760.5n 0 1330n 0 1330.5n {vdd_d} 2160n {vdd_d} 2160.5n 0)
VXFER xfer_drive 0 PWL(0 0 800n 0 800.5n {vdd_d} 1300n {vdd_d} 1300.5n 0 2200n 0 2200.5n {vdd_d})
RXS xs_drive xs_in 1k
RSHS shs_drive shs_in 1k
RSHR shr_drive shr_in 1k
RAZ az_drive az_in 1k
RXFER xfer_drive xfer_in 1k
XLXS xs_in xs xsb vdd vdd_d 0 ls
XLSHS shs_in shs shsb vdd vdd_d 0 ls
XLSHR shr_in shr shrb vdd vdd_d 0 ls
XLAZ az_in az azb vdd vdd_d 0 ls
XLXFER xfer_in xfer xferb vdd vdd_d 0 ls
* gain 4: G0 alone, as the sequencer sets it
XCDS colt x vcm vwt vrwt shs shsb shr shrb xs xsb xfer xferb vdd 0 cds
XGAIN x vcm vout vout az azb xfer xferb vdd 0 0 0 0 vdd vdd vdd ib_ota vdd 0 gainstage
Cw_X x 0 20f  ; routes as in spice/column.spice
Cw_VOUT vout 0 100f
CADC vout 0 2p

.control
set num_threads=1

* GAIN STAGE
* The node's tolerance would hold every step of the transfer to picoseconds, so the transfer
* runs first with a looser one.
option abstol=1e-12
save v(vout) v(shift) v(vcm) v(col) v(vw) v(vrw) i(vtl)
tran 2n 10.6u 0 20n
write window_mc.raw v(vout) v(shift) v(vcm)

* LEVELS
option abstol=1e-16
dc VSTEP 0 5 0.5
let window = v(vw) - v(vrw)
let node = -i(vtl)
meas dc col_0 find v(col) at=0
meas dc col_1 find v(col) at=1
meas dc col_2 find v(col) at=2
meas dc col_3 find v(col) at=3
meas dc col_reset find v(col) at=4
meas dc node_0 find node at=0
meas dc node_3 find node at=3
meas dc window_0 find window at=0
meas dc window_1 find window at=5
meas dc vcm find v(vcm) at=0

.endc
.end

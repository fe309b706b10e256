AMILOG gain stage settling at gain 4 into 2 pF for a full-scale step

* The reset level sits 0.465 V above the signal level. The stage's gain at setting 4 is near 3.75, so
* the output goes from V_CM to V_CM + 1.74 V, the top of the output range at a 3.0 V supply.
.param v_signal=1.5 v_reset=1.965

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDD vdd_d 0 {vdd_d}
IBIAS vdd ibias 10u
VRST vrst 0 2.8
VLOG vlog 0 3.0
XBIAS ibias nb ib_ota ib_ref ib_tst vtb 0 vdd vdd 0 bias
XTSTLOAD ib_tst ib_tst 0 0 sg13_hv_nmos w=1.1u l=1u ng=1  $ stands in for the testin bias input
XREF ib_ref vcm vw vrw win winb 0 vdd 0 vdd vrst vlog vdd 0 refgen

* COLUMN LEVEL
* Pixel follower as a source behind 20 kOhm, with the column line capacitance
VCOL col_drive 0 pwl(0 {v_signal} 900n {v_signal} 920n {v_reset})
RCOL col_drive col 20k
CCOL col 0 0.2p

* CONTROL INPUTS
* 1.2 V logic edges of 0.5 ns through 1 kOhm into the level shifters
VXS xs_drive 0 pwl(0 {vdd_d} 800n {vdd_d} 800.5n 0 1000n 0 1000.5n {vdd_d} 1800n {vdd_d} 1800.5n 0)
VSHS shs_drive 0 pwl(0 {vdd_d} 850n {vdd_d} 850.5n 0)
VSHR shr_drive 0 pwl(0 0 1000n 0 1000.5n {vdd_d} 1850n {vdd_d} 1850.5n 0)
VAZ az_drive 0 pwl(0 {vdd_d} 1900n {vdd_d} 1900.5n 0)
VXFER xfer_drive 0 pwl(0 0 2000n 0 2000.5n {vdd_d})
VG0 g0_drive 0 {vdd_d}
VG1 g1_drive 0 0
VG2 g2_drive 0 0
VG3 g3_drive 0 0
VWIN win_drive 0 0
RXS xs_drive xs_in 1k
RSHS shs_drive shs_in 1k
RSHR shr_drive shr_in 1k
RAZ az_drive az_in 1k
RXFER xfer_drive xfer_in 1k
RG0 g0_drive g0_in 1k
RG1 g1_drive g1_in 1k
RG2 g2_drive g2_in 1k
RG3 g3_drive g3_in 1k
RWIN win_drive win_in 1k

* LEVEL SHIFTERS
XLXS xs_in xs xsb vdd vdd_d 0 ls
XLSHS shs_in shs shsb vdd vdd_d 0 ls
XLSHR shr_in shr shrb vdd vdd_d 0 ls
XLAZ az_in az azb vdd vdd_d 0 ls
XLXFER xfer_in xfer xferb vdd vdd_d 0 ls
XLG0 g0_in g0 g0b vdd vdd_d 0 ls
XLG1 g1_in g1 g1b vdd vdd_d 0 ls
XLG2 g2_in g2 g2b vdd vdd_d 0 ls
XLG3 g3_in g3 g3b vdd vdd_d 0 ls
XLWIN win_in win winb vdd vdd_d 0 ls

* SAMPLING AND GAIN STAGE
XCDS col x vcm vw vrw shs shsb shr shrb xs xsb xfer xferb vdd 0 cds
XGAIN x vcm vout vout az azb xfer xferb g0 g1 g2 g3 g0b g1b g2b g3b ib_ota vdd 0 gainstage
Cw_X x 0 20f  ; X and output routes between the blocks, as in spice/column.spice
Cw_VOUT vout 0 100f
CADC vout 0 2p

* The plates that hold charge float at DC, so the operating point needs a leak. At 1e12 Ohm it moves
* the 1 pF samples by less than 1 uV in the 2 us run.
.options rshunt=1e12

.control
set noaskquit
save v(vout) v(vcm) v(x)
tran 0.1n 2600n 0 0.2n
write settle.raw v(vout)

* LEVELS
meas tran v_az find v(vout) at=1890n
meas tran v_start find v(vout) at=1990n
meas tran v_final avg v(vout) from=2550n to=2600n
meas tran vcm_before find v(vcm) at=1990n
meas tran vcm_after find v(vcm) at=2050.25n
let step = v_final - v_start
let error = abs(v(vout) - v_final)

* SETTLING
* Each time is the last crossing of its band, taken from the XFER edge at the shifter input. The time
* constant is taken between the 10% and 1% bands, below which the V_CM recovery of refgen shapes the tail.
let band_settle = 0.0005 * abs(step)
let band_slew = 0.1 * abs(step)
let band_1pct = 0.01 * abs(step)
meas tran t_settle when error=$&band_settle cross=last
meas tran t_slew when error=$&band_slew cross=last
meas tran t_1pct when error=$&band_1pct cross=last

let edge = 2000.25e-9
let t_settle_ns = (t_settle - edge) * 1e9
let slew_ns = (t_slew - edge) * 1e9
let tau_ns = (t_1pct - t_slew) / ln(10) * 1e9
let vcm_err_mv = abs(vcm_after - vcm_before) * 1e3
let step_v = step
let az_shift_mv = (v_start - v_az) * 1e3
echo t_settle_ns = $&t_settle_ns
echo slew_ns = $&slew_ns
echo tau_ns = $&tau_ns
echo vcm_err_mv = $&vcm_err_mv
echo step_v = $&step_v
echo az_shift_mv = $&az_shift_mv
.endc
.end

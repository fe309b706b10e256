AMILOG gain of the charge transfer at gains 1 to 4, 0.2 and 0.4 V between reset and signal, 2 pF load

* The reset level sits 0.2 V, then 0.4 V, above the signal level, so gain 4 takes the output up to
* V_CM + 1.6 V. The gain groups hold 3, 1, 2 and 6 of the 12 feedback units, and GSEL sets them as
* the sequencer does. The gain is the output's rise between the two differences over 0.2 V, so the
* terms that do not move with the difference stay out of it: the amplifier's offset, which the
* transfer carries to the output (1 + 2G) times (Architecture, charge transfer), the charge of
* C_S's top-plate wiring, and the switches' charge. They are printed apart, as the output at zero
* difference, referred to V_CM.
.param v_signal=1.5 v_reset=1.9
.param g1_on=1 g2_on=1 g3_on=1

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
VG1 g1_drive 0 {g1_on*vdd_d}
VG2 g2_drive 0 {g2_on*vdd_d}
VG3 g3_drive 0 {g3_on*vdd_d}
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
set num_threads=1
save v(vout) v(vcm)
* gain 1 takes all four groups (twelve units), gain 2 drops G3, gain 3 also G2, gain 4 keeps G0
* alone (three units)
foreach g 1 2 3 4
  alterparam g1_on = 1
  alterparam g2_on = 1
  alterparam g3_on = 1
  if $g > 1
    alterparam g3_on = 0
  end
  if $g > 2
    alterparam g2_on = 0
  end
  if $g > 3
    alterparam g1_on = 0
  end
  * reset level 0.2 V, then 0.4 V, above v_signal (1.5 V)
  foreach k 1 2
    let vr = 1.5 + 0.2 * $k
    alterparam v_reset = $&vr
    reset
    tran 1n 2600n 0 2n
    meas tran v_final avg v(vout) from=2550n to=2600n
    meas tran vcm_final avg v(vcm) from=2550n to=2600n
    let out = v_final - vcm_final
    set out_$k = $&out
    destroy all
  end
  let gain = ($out_2 - $out_1) / 0.2
  let err_pct = (gain / $g - 1) * 100
  let offset_mv = ($out_2 - 0.4 * gain) * 1e3
  echo gain_{$g} = $&gain
  echo gain_err_{$g}_pct = $&err_pct
  echo out_offset_{$g}_mv = $&offset_mv
end
.endc
.end

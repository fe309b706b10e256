AMILOG gain stage loop gain in auto-zero and transfer into 2 pF

* Phase states, set per case by alterparam
.param az_on=1 xfer_on=0 g0_on=1 g1_on=1 g2_on=1 g3_on=1

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VRST vrst 0 2.8
VLOG vlog 0 3.0
XBIAS ibias nb ib_ota ib_ref ib_tst vtb 0 vdd vdd 0 bias
XTSTLOAD ib_tst ib_tst 0 0 sg13_hv_nmos w=1.1u l=1u ng=1  $ stands in for the testin bias input
XREF ib_ref vcm vw vrw 0 vdd 0 vdd 0 vdd vrst vlog vdd 0 refgen

* SWITCH LEVELS
* Static shifter outputs, each through 1 kOhm
VAZ az_drive 0 {az_on*vdd}
VAZB azb_drive 0 {(1-az_on)*vdd}
VXF xfer_drive 0 {xfer_on*vdd}
VXFB xferb_drive 0 {(1-xfer_on)*vdd}
VG0 g0_drive 0 {g0_on*vdd}
VG0B g0b_drive 0 {(1-g0_on)*vdd}
VG1 g1_drive 0 {g1_on*vdd}
VG1B g1b_drive 0 {(1-g1_on)*vdd}
VG2 g2_drive 0 {g2_on*vdd}
VG2B g2b_drive 0 {(1-g2_on)*vdd}
VG3 g3_drive 0 {g3_on*vdd}
VG3B g3b_drive 0 {(1-g3_on)*vdd}
RAZ az_drive az 1k
RAZB azb_drive azb 1k
RXF xfer_drive xfer 1k
RXFB xferb_drive xferb 1k
RG0 g0_drive g0 1k
RG0B g0b_drive g0b 1k
RG1 g1_drive g1 1k
RG1B g1b_drive g1b 1k
RG2 g2_drive g2 1k
RG2B g2b_drive g2b 1k
RG3 g3_drive g3 1k
RG3B g3b_drive g3b 1k

* SAMPLING CAPACITORS AND GAIN STAGE
* Sampling switches and XS stay open, as after the reset sample.
VCOL col_drive 0 1.6
RCOL col_drive col 10k
XCDS col x vcm vw vrw 0 vdd 0 vdd 0 vdd xfer xferb vdd 0 cds
XGAIN x vcm vout vout az azb xfer xferb g0 g1 g2 g3 g0b g1b g2b g3b ib_ota vdd 0 gainstage
Cw_X x 0 20f  ; X and output routes between the blocks, as in spice/column.spice
Cw_VOUT vout 0 100f
CADC vout 0 2p

* X floats at DC in transfer, so this path sets the operating point. It is 60 dB above C_F at 1 MHz.
RDC vout x 1G

* The open sampling switches leave the cds plates floating, which stalls the operating point at ff_hot.
.options rshunt=1e12

* LOOP PROBES
* The loop cannot be cut by a series source, because every path from VOUT back to the OTA is inside gainstage.
* Two current injections give the impedance matrix of X and VOUT instead. The return ratio of the non-reciprocal
* part of the coupling from X to VOUT is T = z12 (z12 - z21) / (z11 z22 - z12^2), which counts the path through
* C_S, C_R and V_CM into INP that a Tian probe at INN would leave closed.
IX 0 x dc 0 ac 1
IO 0 vout dc 0 ac 0

.control
set noaskquit
set pm_worst = 360

* case 0 is auto-zero at gain 4, cases 1 to 4 are transfer at gains 1 to 4, cases 5 to 8 are the hold
* between transfer and auto-zero (both open, X held by C_F alone) at gains 1 to 4, case 9 auto-zero at gain 1
foreach k 0 1 2 3 4 5 6 7 8 9
  set name = g$k
  let g = $k
  alterparam az_on=0
  alterparam xfer_on=1
  if $k = 0
    set name = az
    alterparam az_on=1
    alterparam xfer_on=0
    let g = 4
  end
  if $k > 4 & $k < 9
    let g = $k - 4
    set name = hold_g$&g
    alterparam xfer_on=0
  end
  if $k = 9
    set name = az_g1
    alterparam az_on=1
    alterparam xfer_on=0
    let g = 1
  end
  alterparam g1_on=0
  alterparam g2_on=0
  alterparam g3_on=0
  if g = 1
    alterparam g3_on=1
  end
  if g = 1 | g = 2
    alterparam g2_on=1
  end
  if g < 4
    alterparam g1_on=1
  end
  reset

  * current into X
  alter ix acmag=1
  alter io acmag=0
  ac dec 50 1 3g
  set first = $curplot
  let vx_x = v(x)
  let vo_x = v(vout)

  * current into VOUT
  alter ix acmag=0
  alter io acmag=1
  ac dec 50 1 3g
  let z11 = {$first}.vx_x
  let z21 = {$first}.vo_x
  let z12 = v(x)
  let z22 = v(vout)
  let loop = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)

  * margin at the first and the last unity crossing
  meas ac ugf when mag=0 fall=1
  meas ac ph_first find phase when mag=0 fall=1
  meas ac ph_last find phase when mag=0 cross=last
  let pm = 180 + ph_first
  if ph_last < ph_first
    let pm = 180 + ph_last
  end
  * the continuous phase can start a turn away from the usual one (X held by C_F alone in hold)
  if pm > 180
    let pm = pm - 360
  end
  if pm < -180
    let pm = pm + 360
  end
  let ugf_mhz = ugf/1e6
  echo pm_{$name}_deg = $&pm
  echo ugf_{$name}_mhz = $&ugf_mhz
  if pm < $pm_worst
    set pm_worst = $&pm
  end
end

echo pm_deg = $pm_worst
.endc
.end

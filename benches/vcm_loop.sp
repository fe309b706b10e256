AMILOG V_CM follower with its switched loads, loop gain at refgen's pin in the transfer and the auto-zero

.param xfer=1 gain=1

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VRST vrst 0 2.8
VLOG vlog 0 3.0
XBIAS ibias nb ib_ota ib_ref ib_tst vtb 0 vdd vdd 0 bias
* the read pixel's level on the column, where the open sampling switches meet it
VCOL col 0 1.5

* SWITCH LEVELS
* static shifter outputs, each through 1 kOhm; the transfer at gain 1 or 4, or the auto-zero with
* C_R's reset sample on V_CM
VXF xf_drive 0 {xfer*vdd}
VXFB xfb_drive 0 {(1-xfer)*vdd}
VAZ az_drive 0 {(1-xfer)*vdd}
VAZB azb_drive 0 {xfer*vdd}
VG g_drive 0 {(gain < 1.5 ? 1 : 0)*vdd}
VGB gb_drive 0 {(gain < 1.5 ? 0 : 1)*vdd}
VHI hi_drive 0 {vdd}
VLO lo_drive 0 0
RXF xf_drive xfer 1k
RXFB xfb_drive xferb 1k
RAZ az_drive az 1k
RAZB azb_drive azb 1k
RG0 hi_drive g0 1k
RG0B lo_drive g0b 1k
RG1 g_drive g1 1k
RG1B gb_drive g1b 1k
RG2 g_drive g2 1k
RG2B gb_drive g2b 1k
RG3 g_drive g3 1k
RG3B gb_drive g3b 1k
RSHS lo_drive shs 1k
RSHSB hi_drive shsb 1k
RSHR az_drive shr 1k
RSHRB azb_drive shrb 1k
RXS az_drive xs 1k
RXSB azb_drive xsb 1k

* V_CM AND ITS LOADS
* VCMB breaks the net at refgen's pin, and with voltage injection T = -v(vcm) / v(vcm_load). The loop
* runs through the loads' impedance against refgen's, and also through the amplifier's input, X and
* C_S back into refgen's VRW, which sets T's phase of -90 deg at low frequency. The zeros of 1 + T
* are the poles of V_CM with its loads.
XREF ib_ref vcm vw vrw 0 vdd 0 vdd 0 vdd vrst vlog vdd 0 refgen
VCMB vcm_load vcm dc 0 ac 1
XCDS col x vcm_load vw vrw shs shsb shr shrb xs xsb xfer xferb vdd 0 cds
XGAIN x vcm_load vout vout az azb xfer xferb g0 g1 g2 g3 g0b g1b g2b g3b ib_ota vdd 0 gainstage
Cw_X x 0 20f  ; as in the column
Cw_VOUT vout 0 100f  ; as in the column
CADC vout 0 2p
* The summing node has no DC path in the transfer. A noiseless 1 nS from the output holds the
* operating point where the auto-zero leaves it; against C_F it counts only below 200 Hz.
GDC x vout x vout 1n

.control
set noaskquit
set margin_worst = 100
set fail = 0

* The margin is the least distance of T from -1 over the band, |1 + T| in dB. V_CM's response
* loaded is 1 / (1 + T) times its response unloaded, so minus the margin is the peaking that the
* loads cause. Below -6 dB T has come within 0.5 of -1, as it does for a phase margin under 29 deg
* or a gain margin under 6 dB.
* cases: transfer at gain 1, transfer at gain 4, auto-zero at gain 1
foreach case 1 2 3
  set name = xfer1
  alterparam xfer = 1
  alterparam gain = 1
  if $case = 2
    set name = xfer4
    alterparam gain = 4
  end
  if $case = 3
    set name = az1
    alterparam xfer = 0
  end
  reset
  ac dec 40 100k 10g
  if length(frequency) < 160
    echo Error: no ac result in $name
    set fail = 1
  end
  let loop = -v(vcm) / v(vcm_load)
  let loop_db = db(loop)
  let margin = vecmin(db(mag(1 + loop)))
  let peak = vecmax(loop_db)

  echo vcm_margin_{$name}_db = $&margin
  echo vcm_loop_peak_{$name}_db = $&peak
  if margin < $margin_worst
    set margin_worst = $&margin
  end
end
echo vcm_margin_db = $margin_worst
if $fail > 0
  echo Error: a case of the bench could not be measured
end
.endc
.end

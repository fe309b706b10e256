AMILOG gain stage in the hold between transfer and auto-zero, ringing after an output step

* Between the transfer and the next auto-zero both switches are open and C_F alone closes the loop,
* nearly in unity feedback. The small-signal loop bench probes the loop through X; this bench also
* sees the local loops inside the amplifier (cascode compensation and output stage). A charge taken
* from X sets the output level, as the transfer leaves it, and a second, 50 mV step 300 ns later
* is small enough not to slew, so the ring left 20 ns after it shows the damping rather than the
* slew. Below about 0.12 damping ratio it reads over 1% of the step.

.param g0_on=1 g1_on=1 g2_on=1 g3_on=1 ik=70u ik_small=5u

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VRST vrst 0 2.8
VLOG vlog 0 3.0
XBIAS ibias nb ib_ota ib_ref ib_tst vtb 0 vdd vdd 0 bias
XTSTLOAD ib_tst ib_tst 0 0 sg13_hv_nmos w=1.1u l=1u ng=1  $ stands in for the testin bias input
XREF ib_ref vcm vw vrw 0 vdd 0 vdd 0 vdd vrst vlog vdd 0 refgen

* SWITCH LEVELS
* Static shifter outputs through 1 kOhm; auto-zero opens at 1 us, the transfer stays open
VAZ az_drive 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
VAZB azb_drive 0 PWL(0 0 1u 0 1.002u {vdd})
RAZ az_drive az 1k
RAZB azb_drive azb 1k
RXF 0 xfer 1k
RXFB vdd xferb 1k
VG1 g1_drive 0 {g1_on*vdd}
VG1B g1b_drive 0 {(1-g1_on)*vdd}
VG2 g2_drive 0 {g2_on*vdd}
VG2B g2b_drive 0 {(1-g2_on)*vdd}
VG3 g3_drive 0 {g3_on*vdd}
VG3B g3b_drive 0 {(1-g3_on)*vdd}
RG0 vdd g0 1k
RG0B 0 g0b 1k
RG1 g1_drive g1 1k
RG1B g1b_drive g1b 1k
RG2 g2_drive g2 1k
RG2B g2b_drive g2b 1k
RG3 g3_drive g3 1k
RG3B g3b_drive g3b 1k

* SAMPLING CAPACITORS AND GAIN STAGE
* Sampling and transfer switches open, as after the transfer.
VCOL col 0 1.6
XCDS col x vcm vw vrw 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 cds
XGAIN x vcm vout vout az azb 0 vdd g0 g1 g2 g3 g0b g1b g2b g3b ib_ota vdd 0 gainstage
Cw_X x 0 20f  ; X and output routes between the blocks, as in spice/column.spice
Cw_VOUT vout 0 100f
CADC vout 0 2p

* OUTPUT STEPS
* A charge of ik * 10 ns taken from X at 1.2 us moves the output by that charge over C_F.
IK x 0 PULSE(0 {ik} 1.2u 1n 1n 10n 1)
IKS x 0 PULSE(0 {ik_small} 1.5u 1n 1n 10n 1)

* The open cds plates float at DC, as in the loop bench.
.options rshunt=1e12

.control
set noaskquit
set worst = 0
* gain 1 (C_F 1 pF) and gain 4 (0.25 pF), at V_CM - 0.45 V, V_CM + 0.7 V and V_CM + 1.6 V
foreach k 0 1 2 3 4 5
  if $k < 3
    set name = g1
    alterparam g1_on=1
    alterparam g2_on=1
    alterparam g3_on=1
    set cf = 1e-12
  else
    set name = g4
    alterparam g1_on=0
    alterparam g2_on=0
    alterparam g3_on=0
    set cf = 0.25e-12
  end
  let m = $k % 3
  let dv = -0.45
  if m = 1
    let dv = 0.7
  end
  if m = 2
    let dv = 1.6
  end
  let ikv = dv * $cf / 10e-9
  let iksv = 0.05 * $cf / 10e-9
  alterparam ik = $&ikv
  alterparam ik_small = $&iksv
  reset
  save v(vout)
  tran 0.1n 1.75u 0.9u 1n
  meas tran v_level find v(vout) at=1.49u
  meas tran v_after avg v(vout) from=1.65u to=1.75u
  let error = abs(v(vout) - v_after)
  meas tran ring max error from=1.532u to=1.75u
  let step = abs(v_after - v_level)
  let ring_pct = 100 * ring / step
  let step_mv = step * 1e3
  echo hold_{$name}_{$k}_level_v = $&v_level
  echo hold_{$name}_{$k}_step_mv = $&step_mv
  echo hold_{$name}_{$k}_ring_pct = $&ring_pct
  if ring_pct > $worst
    set worst = $&ring_pct
  end
  destroy all
end
echo hold_ring_pct = $worst
.endc
.end

AMILOG test input loop gain and pin time constant

.param dec0=1 dec1=1 step=0 cpin=15p
* The default abstol of 1 pA would swamp the 20 pA node current. 1e-16 held the time step near
* 0.2 ns with the pad cell on the pin, so the pin step never finished (notes/072).
.option abstol=1e-14

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VRST vrst 0 2.8
VLOG vlog 0 3.0
XBIAS ibias nb ib_ota ib_ref ib_tst vtb 0 vdd vdd 0 bias
XOTALOAD ib_ota ib_ota 0 0 sg13_hv_nmos w=10u l=2u ng=1  ; stands in for the ota bias input

* TEST MODE LEVELS
* Static shifter outputs, each through 1 kOhm
VTEST test_drive 0 {vdd}
VTESTB testb_drive 0 0
RTEST test_drive test 1k
RTESTB testb_drive testb 1k

* TESTER AND PAD
* The bench's tester on the kit's analog pad cell, DEC 3 (20 nA) or 0 (20 uA). ISTEP adds a 10% step
* of the lowest pin current at 0.2 ms for the time constant.
.include benches/include/tester.inc
VDDD vdd_d 0 {vdd_d}
VEN en 0 {vdd_d}
VDEC0 dec0 0 {dec0*vdd_d}
VDEC1 dec1 0 {dec1*vdd_d}
XTST pin dec0 dec1 en vdd vdd_d 0 tester cpad={cpin}
ISTEP pin 0 dc 0 pwl(0 0 0.2m 0 0.2001m {step})

* The loop closes inside testin (XMA's gate and XMC's source share the pin), so the pin is
* the only break a bench can reach. A series source there gives T = Z_pin / Z_testin, whose
* zeros are the closed-loop poles (Middlebrook's voltage injection at a one-node break).
VINJ pin pin_in dc 0 ac 0

* TEST INPUT
* VTL reads the current that testin passes onto the line
XTIN pin_in tline_in tstg test testb ib_tst vtb vdd 0 testin
VTL tline_in tline dc 0

* TEST LINE AND PIXELS
* Row 0 is in a log frame at V_LOG 3.0 V, so its own loads feed the tester current into PH.
* Rows 1 to 15 are held in reset with their test switches off.
VRSTB rstb_drive 0 {vdd}
RRSTB rstb_drive rstb 1k
* VP0 reads the current that row 0 draws from PH through its test switch onto the line
XP0 ph vrst vlog col rstb 0 tstg tline_p0 vdd 0 pixel
VP0 tline_p0 tline dc 0
CPD ph 0 10f  ; photodiode
XP1 ph1 vrst vlog col 0 0 0 tline vdd 0 pixel
XP2 ph2 vrst vlog col 0 0 0 tline vdd 0 pixel
XP3 ph3 vrst vlog col 0 0 0 tline vdd 0 pixel
XP4 ph4 vrst vlog col 0 0 0 tline vdd 0 pixel
XP5 ph5 vrst vlog col 0 0 0 tline vdd 0 pixel
XP6 ph6 vrst vlog col 0 0 0 tline vdd 0 pixel
XP7 ph7 vrst vlog col 0 0 0 tline vdd 0 pixel
XP8 ph8 vrst vlog col 0 0 0 tline vdd 0 pixel
XP9 ph9 vrst vlog col 0 0 0 tline vdd 0 pixel
XP10 ph10 vrst vlog col 0 0 0 tline vdd 0 pixel
XP11 ph11 vrst vlog col 0 0 0 tline vdd 0 pixel
XP12 ph12 vrst vlog col 0 0 0 tline vdd 0 pixel
XP13 ph13 vrst vlog col 0 0 0 tline vdd 0 pixel
XP14 ph14 vrst vlog col 0 0 0 tline vdd 0 pixel
XP15 ph15 vrst vlog col 0 0 0 tline vdd 0 pixel
Cw_TLINE tline 0 0.15p  ; test line, 16 rows
XSRC col nb 0 colsrc

* REFERENCES
* refgen loads the bias block's reference output; V_CM with its loads is judged in vcm_loop.sp
XREF ib_ref vcm vw vrw 0 vdd 0 vdd 0 vdd vrst vlog vdd 0 refgen

.control
set noaskquit
set pm_worst = 360
set fail = 0

* TEST INPUT LOOP GAIN
foreach current 20n 20u
  foreach pad 12p 15p
    if $current = 20n
      alterparam dec0 = 1
      alterparam dec1 = 1
    else
      alterparam dec0 = 0
      alterparam dec1 = 0
    end
    alterparam cpin = $pad
    reset
    alter vinj acmag=1
    ac dec 40 0.1 1g
    let loop = -v(pin) / v(pin_in)
    let mag = db(loop)
    let phase = 180/pi*cph(loop)

    * a failed measure must not leave an earlier case's value
    let fc = -1
    let ph_first = 0
    let ph_last = 0
    meas ac fc when mag=0 fall=1
    meas ac ph_first find phase when mag=0 fall=1
    meas ac ph_last find phase when mag=0 cross=last
    if fc < 0
      echo Error: no unity crossing at $current and $pad
      set fail = 1
    end
    let pm = 180 + ph_first
    if ph_last < ph_first
      let pm = 180 + ph_last
    end
    let fc_hz = fc
    echo testin_pm_{$current}_{$pad}_deg = $&pm
    echo testin_fc_{$current}_{$pad}_hz = $&fc_hz
    if pm < $pm_worst
      set pm_worst = $&pm
    end
  end
end
echo testin_pm_deg = $pm_worst

* PIN TIME CONSTANT
* A 10% step of the lowest pin current (20 nA, node current 20 pA) at 0.2 ms with 15 pF. tau is the
* time that the current drawn from PH takes to reach 63.2% of its step, so the line's own capacitance
* counts; the current that testin passes onto the line is printed beside it. The final current is
* taken 1.9 ms after the step, more than six times the row's limit.
alterparam dec0 = 1
alterparam dec1 = 1
alterparam step = 2n
alterparam cpin = 15p
reset
tran 0.5u 2.2m
* vp0 draws from PH, vtl passes onto the line
foreach probe vp0 vtl
  meas tran i_before avg i($probe) from=0.15m to=0.2m
  meas tran i_after avg i($probe) from=2.1m to=2.2m
  let i_63 = i_before + 0.632 * (i_after - i_before)
  let t_63 = -1
  meas tran t_63 when i($probe)=i_63 cross=1 td=0.2m
  if t_63 < 0
    echo Error: the current of $probe never reached 63% of its step
    set fail = 1
  end
  let tau_$probe = (t_63 - 0.20005m) * 1e3
  let step_$probe = abs(i_after - i_before) * 1e12
end
echo tau_pin_ms = $&tau_vp0
echo tau_line_ms = $&tau_vtl
echo tau_step_pa = $&step_vp0

if $fail > 0
  echo Error: a case of the bench could not be measured
end
.endc
.end

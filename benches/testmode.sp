AMILOG production test against the photodiode, gain 4, TINT 1 and 3, both window positions, tester with pad and channel
* Run by benches/cosim.py in two passes: pass 1 co-simulates the sequencer and records its
* drivers, pass 2 replays them into the column and the tester (the logic has no analog input).
.param pass=2
.csparam pass={pass}
.param gain=4 tint=1 tint_later=3 tclk=1u
.param tdlin={2150*tclk} tdlin0={tdlin + tclk} tlin={1049*tclk}
.param tlog={4300*tclk} tframe={3097*tclk}
.param tdiode={tlog + 5*tframe + 15*tclk} tdiode0={tdiode + tclk}
.param tlow={tdiode0 + 3*tframe + 10*tclk} tlow0={tlow + tclk}
.param tint_at={tlog - 50*tclk}

.if (pass == 1)
.model amilog_seq_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/amilog_seq"]
.include $ROOT/benches/include/sequenced.inc

* SEQUENCE
* The tester sets V_LOG, OSEL, WPOS and TINT before each START, as the frame table asks.
* linear test at V_LOG 2.4 V, window off, TINT 1: two frames of 1061 cycles from the START seen at 6 us
* photodiode linear frames, same settings: two normal frames of 1049 cycles from 2151 us
* log test at V_LOG 3.0 V, window on, TINT 3: five frames of 3097 cycles from 4300 us, the window
* one decade lower from the fourth
* photodiode log frames, same settings: three frames with the window up (WPOS 0), then two with it
* one decade lower (WPOS 1), each sequence from its own START
VSTART STARTS 0 PWL(0 0 {5*tclk} 0 {5*tclk + 2n} {vdd_d} {20*tclk} {vdd_d} {20*tclk + 2n} 0
+ {tdlin} 0 {tdlin + 2n} {vdd_d} {tdlin0 + 1.5*tlin} {vdd_d} {tdlin0 + 1.5*tlin + 2n} 0
+ {tlog - tclk} 0 {tlog - tclk + 2n} {vdd_d} {tlog + 20*tclk} {vdd_d} {tlog + 20*tclk + 2n} 0
+ {tdiode} 0 {tdiode + 2n} {vdd_d} {tdiode0 + 2.5*tframe} {vdd_d} {tdiode0 + 2.5*tframe + 2n} 0
+ {tlow} 0 {tlow + 2n} {vdd_d} {tlow0 + 1.5*tframe} {vdd_d} {tlow0 + 1.5*tframe + 2n} 0)
VTEN TEN 0 PWL(0 {vdd_d} {tdlin - 10*tclk} {vdd_d} {tdlin - 10*tclk + 2n} 0
+ {tlog - 50*tclk} 0 {tlog - 50*tclk + 2n} {vdd_d} {tdiode - 5*tclk} {vdd_d} {tdiode - 5*tclk + 2n} 0)
VREG REGS 0 PWL(0 0 {tlog - 50*tclk} 0 {tlog - 50*tclk + 2n} {vdd_d})
VOSEL OSELS 0 PWL(0 0 {tlog - 50*tclk} 0 {tlog - 50*tclk + 2n} {vdd_d})
VWPOS WPOSS 0 PWL(0 0 {tlow - 5*tclk} 0 {tlow - 5*tclk + 2n} {vdd_d})
.else
.include $ROOT/benches/include/column_bench.inc
.include $ROOT/benches/include/route.inc
.include $ROOT/benches/include/tester.inc
.include replay.inc
VLOGS VLOGS 0 PWL(0 2.4 {tlog - 50*tclk} 2.4 {tlog - 50*tclk + 100n} 3.0)

* TESTER AND LIGHT
* The tester follows DEC while the sequencer asserts TEST. A frame collects charge from the
* reset's release to the opening of XS, N + 3 cycles, so a linear test frame sees the tester's
* current for 19 cycles. Its photodiode frames see a flash of the same current over the same 19
* cycles before XS opens (cycles 1012 to 1031 of a normal frame), because at 70 C the loads'
* leakage over a whole 1 ms frame depends on PH and bends the step. The log frames see 20 nA,
* 2 nA and 200 pA with the window up, then 200 pA and 20 pA with it down, a decade a frame from
* two cycles into each frame.
XTST ITEST DEC0 DEC1 TEST VDD VDD_D 0 tester cpad=15p
.param tflash={1012*tclk} tflash_end={1031.5*tclk}
IFLASH PH 0 PWL(0 0 {tdlin0 + tflash} 0 {tdlin0 + tflash + 2n} 20p {tdlin0 + tflash_end} 20p
+ {tdlin0 + tflash_end + 2n} 0 {tdlin0 + tlin + tflash} 0 {tdlin0 + tlin + tflash + 2n} 200p
+ {tdlin0 + tlin + tflash_end} 200p {tdlin0 + tlin + tflash_end + 2n} 0)
BIPH PH 0 I = time < {tdiode0 + 2*tclk} ? 0 : (time < {tlow0 + 2*tclk}
+ ? 20n*pow(10, -min(floor((time - {tdiode0} - 2*{tclk})/{tframe}), 2))
+ : 200p*pow(10, -min(floor((time - {tlow0} - 2*{tclk})/{tframe}), 1)))
.endif

.tran 1u {tlow0 + 2*tframe + 5*tclk} 0 10u

.control
set num_threads=1
if pass = 1
  save v(rst_px_drv) v(rs_drv) v(test_drv) v(shs_drv) v(shr_drv) v(xs_drv) v(az_drv) v(xfer_drv) v(g0_drv) v(g1_drv) v(g2_drv) v(g3_drv) v(win_drv) v(wlo_drv) v(dec0_drv) v(dec1_drv) v(done_drv) v(byp_drv)
  run
  write logic.raw
else
  save v(vout) v(done) v(itest) v(test)
  run
  write testmode.raw
end
.endc
.end

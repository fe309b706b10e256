AMILOG whole column with its sequencer at the typical corner, V_LOG 2.4, 2.7 and 3.0 V, 1 ms, dark to saturation
* Run by benches/cosim.py in two passes: pass 1 co-simulates the sequencer and records its
* drivers, pass 2 replays them into the column (the logic has no analog input).
.param pass=2
.csparam pass={pass}
.param gain=1 tint=1 test_en=0 region=0 osel=0
.param tint_later={tint} tint_at={tclk}
.param tclk=1u tstart=5u
.param tfirst={6*tclk} tframe={(1024*tint + 25)*tclk}
.param tstep={tfirst + 2*tclk}

.if (pass == 1)
.model amilog_seq_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/amilog_seq"]
.include $ROOT/benches/include/sequenced.inc
.include $ROOT/benches/include/modes.inc
.else
.include $ROOT/benches/include/column_bench.inc
.include $ROOT/benches/include/route.inc
.include replay.inc

* PHOTOCURRENT AND V_LOG
* benches/cosim.py runs pass 2 once at each V_LOG, 2.4, 2.7 and 3.0 V, in parallel
* a first frame lets the references settle, then dark, then 1 pA to 1 uA a decade a frame;
* steps fall two cycles into a frame's reset
.param vlog_run=3.0
BIPH PH 0 I = time < {tstep + tframe} ? 0 :
+ pwl(floor((time - {tstep})/{tframe}) - 1, 0, 0, 1, 1p, 2, 10p, 3, 100p, 4, 1n, 5, 10n, 6, 100n, 7, 1u)
VLOGS VLOGS 0 {vlog_run}
.endif

.tran 1u {tfirst + 9*tframe + 2*tclk} 0 10u

.control
set num_threads=1
if pass = 1
  save v(rst_px_drv) v(rs_drv) v(test_drv) v(shs_drv) v(shr_drv) v(xs_drv) v(az_drv) v(xfer_drv) v(g0_drv) v(g1_drv) v(g2_drv) v(g3_drv) v(win_drv) v(wlo_drv) v(dec0_drv) v(dec1_drv) v(done_drv) v(byp_drv)
  run
  write logic.raw
else
  save v(vout) v(done) v(xcol.vcm) v(xcol.col) v(xs) v(ph)
  run
  write column_typ.raw
end
.endc
.end

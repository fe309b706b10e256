AMILOG knee shift, V_LOG 2.4 V and 3.0 V, 1 ms, gain 1, 0.1 pA to 100 pA
.param gain=1 tint=1
.param tclk=1u tfirst={5*tclk} tframe={(1024*tint + 25)*tclk}
.include $ROOT/benches/include/column_bench.inc
.include $ROOT/benches/include/controls.inc

* PHOTOCURRENT AND V_LOG
* benches/cosim.py runs the deck once at each V_LOG, 2.4 V and 3.0 V, in parallel
* twelve frames: the first settles the references and is not used, then dark, then
* 0.1 pA to 100 pA at three points a decade; steps fall two cycles into a frame's reset
.param vlog_run=3.0
.param tstep={tfirst + 2*tclk}
BIPH PH 0 I = pwl(max(floor((time - {tstep})/{tframe}), 0),
+ 0, 0, 1, 0, 2, 0.1p, 3, 0.2154p, 4, 0.4642p,
+ 5, 1p, 6, 2.154p, 7, 4.642p, 8, 10p, 9, 21.54p, 10, 46.42p, 11, 100p)
VLOGS VLOGS 0 {vlog_run}

.tran 1u {tfirst + 12*tframe + 2*tclk} 0 10u

.control
set num_threads=1
save v(vout) v(done) v(xcol.col) v(xs) v(shs) v(ph)
run
write knee.raw
.endc
.end

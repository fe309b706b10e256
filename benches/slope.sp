AMILOG log slope at the output, V_LOG 3.0 V, gain 1, 20 pA to 20 nA
.param gain=1 tint=1
.param tclk=1u tfirst={5*tclk} tframe={(1024*tint + 25)*tclk}
.include $ROOT/benches/include/column_bench.inc
.include $ROOT/benches/include/controls.inc

* PHOTOCURRENT
* frame 0 is dark and lets the references settle, then 20 pA to 20 nA a decade a frame,
* each step taken two cycles into the frame's reset
.param tstep={tfirst + 2*tclk}
VLOGS VLOGS 0 3.0
BIPH PH 0 I = time < {tstep + tframe} ? 0 : 20p*pow(10, floor((time - {tstep})/{tframe}) - 1)

.tran 1u {tfirst + 5*tframe + 2*tclk} 0 10u

.control
set num_threads=1
save v(vout) v(done) v(xcol.vcm) v(xcol.col) v(xs) v(shs) v(shr)
run
write slope.raw
.endc
.end

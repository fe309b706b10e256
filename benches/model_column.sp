AMILOG column against the model: output at 20 pA and 20 nA, V_LOG 3.0 V, gain 1, 1 ms
.param gain=1 tint=1
.param tclk=1u tfirst={5*tclk} tframe={(1024*tint + 25)*tclk}
.include $ROOT/benches/include/column_bench.inc
.include $ROOT/benches/include/controls.inc

* PHOTOCURRENT
* 20 pA in the first frame, 20 nA in the second, the step taken two cycles into the second
* frame's reset
.param tstep={tfirst + tframe + 2*tclk}
VLOGS VLOGS 0 3.0
BIPH PH 0 I = time < {tstep} ? 20p : 20n

.tran 1u {tfirst + 2*tframe + 2*tclk} 0 10u

.control
set num_threads=1
save v(vout) v(done)
run
write model_column.raw
.endc
.end

AMILOG log-region output over mismatch, 2 nA against dark, V_LOG 3.0 V, gain 1
.param gain=1 tint=1
.param tclk=1u tfirst={5*tclk} tframe={(1024*tint + 25)*tclk}
.include $ROOT/benches/include/column_bench.inc
.include $ROOT/benches/include/controls.inc

* a settling frame, a dark frame, then 2 nA
.param tstep={tfirst + 2*tclk}
VLOGS VLOGS 0 3.0
BIPH PH 0 I = time < {tstep + 2*tframe} ? 0 : 2n

.tran 1u {tfirst + 3*tframe + 2*tclk}

.control
set num_threads=1
save v(vout) v(done)
run
write fpn.raw
.endc
.end

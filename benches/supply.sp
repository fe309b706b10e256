AMILOG column supply current over one frame, V_LOG 2.7 V, 100 pA
.param gain=1 tint=1
.param tclk=1u tfirst={5*tclk} tframe={(1024*tint + 25)*tclk}
.include $ROOT/benches/include/column_bench.inc
.include $ROOT/benches/include/controls.inc

* the first frame settles the references, the second is measured
VLOGS VLOGS 0 2.7
IPH PH 0 100p

.tran 1u {tfirst + 2*tframe + 2*tclk} 0 10u

.control
set num_threads=1
save v(done) i(vdd) i(vddd)
run
write supply.raw
.endc
.end

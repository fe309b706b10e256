AMILOG log-region output over mismatch, 2 nA referred to V_CM, V_LOG 3.0 V, gain 1
.param gain=1 tint=1
.param tclk=1u tfirst={5*tclk} tframe={(1024*tint + 25)*tclk}
.include $ROOT/benches/include/column_bench.inc
.include $ROOT/benches/include/controls.inc

* 2 nA from the start; the first frame is read, because it matches a frame that follows another
* within 0.1 mV (notes/092)
VLOGS VLOGS 0 3.0
IPH PH 0 2n

.tran 1u {tfirst + tframe + 2*tclk} 0 10u

.control
set num_threads=1
save v(vout) v(xcol.vcm) v(done)
run
write fpn.raw
.endc
.end

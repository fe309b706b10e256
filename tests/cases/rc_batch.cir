RC low-pass in batch mode, generates rc_batch.raw (run ngspice -b -r rc_batch.raw rc_batch.cir here)
V1 in 0 DC 0 PULSE(0 1 1u 1n 1n 1 2) AC 1
R1 in out 1k
C1 out 0 1n
.tran 0.1u 8u 0 0.1u
.ac dec 5 1k 10meg
.end

RC low-pass, generates rc_lowpass_binary.raw and rc_lowpass_ascii.raw (run ngspice -b rc_lowpass.cir here)
V1 in 0 DC 0 PULSE(0 1 1u 1n 1n 1 2) AC 1
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
set appendwrite
op
tran 0.1u 8u 0 0.1u
ac dec 5 1k 10meg

* same run in both formats
set filetype=binary
setplot op1
write rc_lowpass_binary.raw
setplot tran1
write rc_lowpass_binary.raw
setplot ac1
write rc_lowpass_binary.raw
set filetype=ascii
setplot op1
write rc_lowpass_ascii.raw
setplot tran1
write rc_lowpass_ascii.raw
setplot ac1
write rc_lowpass_ascii.raw
quit
.endc
.end

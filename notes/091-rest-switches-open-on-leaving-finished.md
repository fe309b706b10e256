# Rest switches open for a cycle when a test sequence ends

The sequencer's bench (seq_tb) holds the rest state: SHS, SHR, XS and AZ are closed at rest, and
open only in the one cycle after XFER opens. Every test sequence broke it. When FINISHED gave way to
idle, at the edge after START fell, all four switches opened for one cycle and closed again. With
START already low at the end of the test, the gap after XFER became two cycles instead of one.
seq_tb printed failures = 4, all of them rest.switches, one in each test sequence it runs (log with
START held, linear with START dropped and raised, linear at TINT 0 and log at TINT 2 with START
dropped).

Cause: the rest decode in rtl/amilog_seq.sv closed the switches only when the phase stayed the same
(`phase == phase_next`). That makes the gap after TRANSFER, but a change from FINISHED to IDLE is a
phase change too, so it opened them as well.

Fix: the switches close unless the phase being left is TRANSFER (`phase != TRANSFER`). seq_tb then
prints failures = 0 and seq_reset unknown_outputs = 0, and the planted fault autozero_gap is caught
by logic_bench.

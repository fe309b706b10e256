# Rest switches open for a cycle when a test sequence ends

The sequencer's bench (seq_tb) holds the rest state to the fix of case R8 in the design review: SHS,
SHR, XS and AZ are closed at rest, and open only in the one cycle after XFER opens. Every test
sequence breaks it. When FINISHED gives way to idle, at the edge after START falls, all four
switches open for one cycle and close again. With START already low at the end of the test, the gap
after XFER becomes two cycles instead of one. seq_tb prints failures = 4, all of them rest.switches,
one in each test sequence it runs (log with START held, linear with START dropped and raised, linear
at TINT 0 and log at TINT 2 with START dropped).

Cause: the rest decode in rtl/amilog_seq.sv closes the switches only when the phase stays the same
(`phase == phase_next`). That makes the gap after TRANSFER, but a change from FINISHED to IDLE is a
phase change too, so it opens them as well.

Fix, not applied: close them unless the phase being left is TRANSFER (`phase != TRANSFER`). In a
scratch copy with that change seq_tb printed failures = 0 and seq_reset unknown_outputs = 0. On the
same copy, `signoff run --only faults` with a configuration that held only seq_tb and the planted
fault autozero_gap found the fault caught by logic_bench (52 failures). Until the sequencer is changed, the row
logic_bench and the fault stay on the pending list.

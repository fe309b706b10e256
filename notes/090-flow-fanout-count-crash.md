# 090 OpenROAD crash in the sequencer's timing session

What failed: the first version of flow/seq_flow.py timed the routed sequencer and then asked for `sta::max_fanout_violation_count`. OpenROAD stopped with signal 11 in `sta::CheckFanouts::check` at both corners, after it had printed the worst slacks. The same call ran cleanly in a session without `check_setup`, and it crashed again after `check_setup -verbose -loops` alone, on the same 6_final.odb and SPEF.

Cause: a fault in the installed OpenROAD (26Q2) when the fanout count follows `check_setup`. The design is not involved, since the flow's own final report counts fanout violations without a crash.

Fix: the session writes `report_check_types -max_slew -max_capacitance -max_fanout -violators` to a file, and the script counts the violated pins in it. That command runs cleanly after `check_setup`, and a planted limit of 0.15 ns on slew and 3 on fanout showed that it lists the violators.

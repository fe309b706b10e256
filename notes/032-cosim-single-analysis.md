# Sequencer co-simulation runs once per ngspice session

A deck that ran its `.tran` line and then `run` again from a `.control` block got correct results from the first transient only. In the second one ngspice warned "mismatched XSPICE/co-simulator input counts: 12/0" and "output counts: 16/0", every sequencer output stayed at 0 and every measure failed.

The cause is the Icarus side of d_cosim. The compiled image is started once per process, and a second analysis finds no ports.

A deck that contains the sequencer must therefore run exactly one transient, and must not use `reset` or a second `tran`. The failure is loud (failed measures), so it cannot pass silently.

Shown by an own deck of the sequencer and eight `ls` instances at tt (ngspice, kit models loaded directly, outside signoff).

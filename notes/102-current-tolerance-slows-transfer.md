# 102 Node-current tolerance held a transfer to picosecond steps

What failed: the transfer part of window_mc took 12 ps steps with nothing moving, about 5 minutes
for 26 us.

Cause: the deck needs abstol 1e-16 for its 20 pA node, and the gain stage's extracted netlist
cannot meet that tolerance with normal steps.

Fix: the control block runs the transfer first with `option abstol=1e-12`, then sets 1e-16 for
the DC sweep of the pixel and window. The transfer takes a few seconds.

# 101 Shunt resistance bent the 20 pA decade of a DC bench

What failed: the first window_mc deck read the 20 pA decade 140 mV above the 200 pA one at the
column (184 mV between the others) and a window step between the positions of 153 mV, and with
rshunt at 1e15 Ohm the window step fell to 98 mV with no change to the circuit.

Cause: the deck set rshunt to 1e12 Ohm for the floating sampling plates of the gain stage. That
puts 2 to 3 pA from every node near 2.5 V to ground, which is a tenth of the 20 pA node current and
adds to the replica's stack current. Why the window moved at 1e15 Ohm was not traced further.

Fix: no rshunt. SHR is closed with SHS at the start of the transient, so every plate is driven at
the operating point, and the deck's DC sweep sees only the devices' own leakage.

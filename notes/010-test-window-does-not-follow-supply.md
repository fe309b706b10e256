# Test window clips the 20 pA decade at ff_hot

What failed: testmode at ff_hot (gain 4, window on) put the 20 pA decade at 0.126 V (tester)
and 0.090 V (photodiode), below the 0.3 V floor of the output range. Its decade error read
11.75%, while the other three decades stayed within 1.2%. The window margins were -210 mV low
and 882 mV high. At tt they were 2.4 mV and 695 mV, and at ss_hot 115 mV and 98 mV.

Cause: the replica sets the output at V_CM for a pixel at 70 pA, and V_CM is one VSG above
ground, so the four decades sit at a fixed place above ground at every corner. The top of the
range moves with VDD (3.0, 3.3 and 3.6 V). The range's centre is reached at ss_hot with no
shift, at tt with about +0.35 V and at ff_hot with about +0.55 V. No fixed replica current
serves all three, because ss_hot has only 213 mV of margin in all.

Fix: not made yet. A window that moves by about a quarter of the VDD change at the pixel (the
output shift divided by the gain of 4) would centre the decades at every corner. The testmode
bench now prints the least margin as a figure, and the project row testmode_window holds it to
zero or more; it stands on signoff/pending.

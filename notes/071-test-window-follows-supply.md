# 071 Test window made to follow the supply

What failed: testmode_window read -210 mV at ff_hot (notes/010). The replica put the decades at a
fixed height above ground while the top of the output range moves with VDD.

Cause: no fixed replica current centres the decades at 3.0 and 3.6 V, because ss_hot has only
about 130 mV of margin in all (2.17 V of decades in a 2.3 V range).

Fix: the replica stack's reference current now comes from a weak-inversion pmos pair that compares
VDD/7 with VRST/7 (two stacks of seven equal pmos diodes, each in its own well). As VDD rises above
VRST the pair steers its tail away from the stack, and the stack turns the current ratio back into
about twice the pair's input difference, with the same U_T, so the shift does not move with
temperature. V_CM is not touched. An own DC estimate of the four decades (pixel, colsrc, bias and
refgen at DC, output taken as V_CM + 4 ((reset - signal) - (VRW - VW))) moved the decades' centre
from 1.30, 1.34, 1.44 and 1.29 V (tt, ss_cold, ss_hot, ff_hot) to 1.61, 1.43, 1.51 and 1.84 V,
against range centres of 1.60, 1.45, 1.45 and 1.75 V. The estimate is not the bench: it ignores
the transfer offset and the finite frame, and it read 30 to 100 mV above the old bench.

# 084 Layout faults that the build refuses are no catch

What failed: once layout/core.py checked the C_F array map, `signoff run signoff/core.toml` ended in SIGNOFF FAIL on faults: "the fault's build failed, which is no catch". The fault core_unit_group changed the middle row of the map from "0313D" to "3313D". The new check stopped the build on the unit count (group 0 with 2 units in the map against 3 in the schematic), so LVS never ran.

Cause: signoff counts a fault as caught only when a check that passes on the clean copy fails on the faulty one. A build that exits with an error is treated as a crash, whatever its message says.

Fix: each fault is now aimed at the test that must catch it.
- core_unit_swap swaps the first two units of the middle row ("0313D" to "3013D"). Counts stay right and LVS passes such a layout, so only the centroid check can catch it. Its entry runs the build as the fault's own test (`command = "python3 layout/core.py"`, `says = "off centre"`). The build passes on the clean copy and exits with "C_F group 0 is off centre by +0.33 columns" on the faulty one.
- core_unit_group keeps its slip, the unit at the left end of the middle row wired to group 3, but now as a wiring slip in the drawing loop, with the map left right. The map check passes it and LVS catches it (group 0 with 111 um2 of MIM against 167 um2, group 3 with 389 against 333 um2).

A related hazard: layout/core.py also writes the extracted netlist through `signoff extract`, which matches the layout against the schematic and exits with an error on a mismatch. The build would then have failed on the same fault. A mismatching layout now leaves the GDS and no extracted netlist, and the build prints why. signoff's LVS reports the mismatch, and every simulation of the extracted core fails for want of the file.

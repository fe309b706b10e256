# 083 Via arrays of the supply rails failed DRC

What failed: the first GDS with wide supply rails and straps had about 51,000 KLayout DRC errors in seven rules (`signoff run signoff/core.toml`, drc): V1.b1, V2.b1 and V3.b1 (14,438, 14,171 and 8,066 places) and V1.a, V1.b, V2.a and V2.b (about 3,600 to 3,800 places each). No LVS error.

Cause: two faults in layout/core.py.
- The via arrays used a 0.41 um pitch (0.22 um space). That is the minimum space for a few cuts, but an array of more than three rows and three columns needs 0.29 um in one direction (V1.b1 to V3.b1).
- Every supply rail got its Via1 and Via2 arrays twice, once when its row was drawn and again when the rail was run out to its strap, each array centred on its own box. The two arrays overlapped at offsets, which merged cuts into shapes of the wrong width (V1.a, V2.a) and left slivers of space (V1.b, V2.b). A VSS rail also got a third Via2 array under the strap, where its Metal3 already runs into the strap.

Fix: arrays are drawn on a 0.48 um pitch (0.29 um space) in both directions. A supply rail gets its arrays once, over its full length, when it is run to its strap, and a VSS rail gets no extra Via2 array under the strap. Only the tail rail of the pair rows gets its arrays with its row. The next `signoff run signoff/core.toml` found no DRC violation. The bad run also took 341 s for DRC against 9 to 16 s for a clean layout.

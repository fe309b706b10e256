# Loads' inversion coefficient at 20 nA and the readout floor

Not a failure: the two figures that "AMILOG column architecture" (section Blocks, pixel) budgets
for the pixel, design review R3 and R4.

Inversion coefficient of each load (hv PMOS 2/2 um) at 20 nA, from the gm/ID tables of
sizing/gmid.py (L = 2 um): IC = (1/r - 0.5)^2 - 0.25, where r is gm/ID at 10 nA/um over its
weak-inversion value.

| corner of the table | gm/ID at 20 nA | weak-inversion gm/ID | IC |
|---|---|---|---|
| ss, 0 C | 23.8 /V | 28.4 /V | 0.23 |
| tt, 27 C | 22.1 /V | 25.6 /V | 0.19 |
| ff, 70 C | 19.6 /V | 21.9 /V | 0.13 |

That budget asks for 0.03 at ff_hot. W/L 1 was kept for the knee shift (notes/001), and the slope
bench holds the slope inside 90 to 210 mV/dec at every corner with these loads.

Readout floor: the PH level at which the follower's gain (column line over PH, follower, row
select and the column sink at 3 uA from the bias block) has fallen 10% below its peak. PH at
20 nA is the pixel alone at DC, V_LOG 3.0 V, with the loads carrying the current. Own DC decks
(pixel, colsrc and bias at the corner's process, temperature and VDD).

| corner | follower gain | floor (PH) | column line there | PH at 20 nA | margin |
|---|---|---|---|---|---|
| tt | 0.837 | 0.82 V | 0.11 V | 1.79 V | 0.97 V |
| ss_cold | 0.828 | 0.88 V | 0.10 V | 1.62 V | 0.74 V |
| ss_hot | 0.821 | 0.88 V | 0.12 V | 1.82 V | 0.94 V |
| ff_hot | 0.843 | 0.77 V | 0.13 V | 2.02 V | 1.25 V |

The sink itself is 10% below its current at a column level of 0.15 to 0.22 V (PH 0.82 to
1.03 V), inside the 1.05 V budgeted at ss_cold in the same document (section Operation, readout floor).

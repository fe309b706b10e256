# 082 Wiring coupling of the drawn core adds to C_F

What failed: with the first layout, the column's slope bench at tt gave 146.3 mV/dec on the extracted core against 158.2 mV/dec on the schematic (`signoff sim signoff/amilog.toml slope --corner tt`, with and without `--schematic`), 7.5% low. The settle bench's step at gain 4 fell from 1.501 to 1.449 V.

Cause: the extraction held about 83 fF between nets of the summing-node side (X and the C_F top plates) and nets of the output side (VOUT and the bottom plates), for example 18 fF between bottom2 and top3 and 13 fF between bottom0 and top1. The channel tracks were placed in the order in which their nets first appeared in a row, so a top-plate track often ran beside a bottom-plate track for 50 um or more. In transfer, every such coupling is in parallel with C_F. At gain 1 all twelve units are in the loop, so nearly all of it counted (83 fF against 1 pF, 8%). At gain 4 only the group 0 couplings and X to VOUT counted (about 9.5 fF against 250 fF).

Fix: layout/core.py orders the tracks of every channel, and the trunks, by side, with the summing-node nets at one end, the output nets at the other, and bias, gate and supply nets between them. The coupling fell to 21 fF, most of it between the plates of one group (about 1 fF a unit, the same in every unit). The slope bench at tt then gave 154.95 mV/dec against 158.2 mV/dec on the schematic, and the settle bench's step was 1.475 V against 1.503 V, both with the amplifier's new sizes.

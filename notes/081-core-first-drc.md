# 081 First DRC of the drawn core

What failed: the first GDS of layout/core.py had five kinds of KLayout DRC errors and no LVS error.
- Cnt.c and M1.c1: the last contact of two tap strips ended 0.01 um past the tap's Activ.
- M2.d (54 places): the source and drain bars of one-strip bars were 0.29 x 0.26 um, under the 0.144 um2 minimum area. Four port tracks with a single terminal (AZ, AZB, XFER, XFERB) were 0.4 x 0.24 um.
- M4.d (4 places): the Metal4 stub from a top-plate island to its riser was 0.47 um long in one row of the array.
- M4.c1 (16 places): the Metal4 strap of a dummy unit stopped short of its Via3 where the riser lay to the right of the island.

Cause: each was a fixed length in the script that held for the first device or row and not for the others.

Fix: the contact count of a tap leaves 0.07 um of Activ, one-strip bars are 0.6 um long, every track is at least 0.6 um long, the island stubs are at least 0.6 um long, and the dummy strap reaches past its riser. `signoff run signoff/core.toml --only drc` then found no violation, and LVS matched.

A later failure of the same kind: with the amplifier's new sizes, the 23.8 um Miller capacitors failed TM1.a. The PCell draws the TopMetal1 of a cap_cmim around its Vmim array, 0.56 um inside the MIM edge at that size and 0.055 um outside it at 7.45 um, so the top-plate tab stuck out above the plate by 0.18 um. The tab now sits 2 um below the top edge of every capacitor.

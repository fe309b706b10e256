# 103 Long-channel mirror output carried more than its W/L

What failed: the lower window position moved the decades by 0.82 of a decade at ss_hot
(testmode, window step 597 mV against a 729 mV decade), so the 20 pA decade sat 137 mV below the
200 pA one of the upper position.

Cause: XMD6 (4/20 um) was sized by W/L as a tenth of XMD5 (8.1/4 um), but in weak inversion the
20 um channel carries more than its W/L against a 4 um one. The stack currents were 2.74 nA and
0.373 nA, a ratio of 7.35.

Fix: XMD6 at 3.7/20 um against XMD5 at 10.4/4 um, about 1/14 of its W/L. The stack carries
3.55 nA and 0.343 nA at ss_hot (ratio 10.3) and 1.45 nA and 0.144 nA at tt (10.1).

# 100 Test window clipped by mismatch at ss_hot

What failed: with the single window the four log test decades spanned 2.19 V of the 2.3 V output
range at ss_hot (3.0 V, 70 C, gain 4) and kept 43.3 mV at the bottom and 64.3 mV at the top.
Mismatch moves the decades by 40 to 48 mV sigma at the output, so a fifth to a quarter of parts
would clip a decade and void the slope. The window's own share was 8 to 10 mV sigma at VW - VRW
(32 to 40 mV at the output): the two seven-diode stacks of 10 um2 diodes, the pair on 20 um2, and
mirrors of 1 to 5 um2 (XMD1, XMD5) that carry 250 nA and 1 to 3 nA in weak inversion, where a
current's error is its VT mismatch over n U_T.

Cause: four decades at 730 mV a decade leave no room at gain 4, however the window is placed.

Fix: the window has two positions. The sequencer reads 20 nA, 2 nA and 200 pA with WLO low and
200 pA and 20 pA with WLO high, where the replica's stack current is a tenth (XMD6 in place of
XMD5), so every position spans two decades and about 840 mV of spare range at ss_hot is shared by both ends.
The replica current was raised so that the union of both positions is centred at ss_hot. The
mirrors, pair, stack diodes and replica followers were enlarged to 16 um2 or more. The row
testmode_window_mismatch holds the least margin, less three sigma, over 20 samples at tt and
ss_hot (runs/attempts/testmode_window_mismatch.md).

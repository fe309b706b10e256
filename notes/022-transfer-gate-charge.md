# 022 Transfer gates take charge from the summing node

What failed: the settle bench gave an output step of 1.40 V at gain 4 at tt for a 0.4 V difference of the sampled levels, where C_S / C_F predicts 1.59 V.

Cause: when XFER closes, the two transfer gates of the cds on X (XNTS and XNTR, nmos 4/0.45 um, with their pmos partners) form their channels from the charge of the summing node, about 40 fC at tt. The charge is independent of the signal, so it is an offset of about -170 mV at gain 4 and -40 mV at gain 1, and it moves with the threshold and oxide over the corners.

Fix: gainstage uses its XFER and XFERB ports for two dummies on X (nmos 8/0.45 um on XFERB, pmos 8/0.45 um on XFER). They match the W*L of the transfer gates and give their channel charge back as XFER closes. The step is now 1.51 V at tt. About 12 fC remains, which is the charge that the parasitic capacitance of the C_S top plate (Cw_ST and the sampling gate junctions) gives up as that plate falls from the signal level to V_CM. That part is proportional to the signal and appears as a gain error of about 3%.

Run: `signoff sim signoff/amilog.toml settle --corner tt`, with the charge on each plate of C_S, C_R and C_F read from the same deck run outside signoff.

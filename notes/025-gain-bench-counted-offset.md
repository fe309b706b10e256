# Gain bench counted the output offset as gain error

What failed: the gain bench read the gain error as (VOUT - V_CM) / (G * 0.4 V) - 1: -6 to -10%
over 20 mismatch samples at tt, with sigma 1.25% at gain 1 and 0.94% at gain 4 against the
0.5% of the mismatch rows (runs/mismatch/20261223-1955.md; design review G3).

Cause: the figure holds every term that does not move with the input difference. The transfer
carries the amplifier's offset to the output (1 + 2G) times (Architecture, charge transfer): at
tt, X sat 4.1 mV below V_CM in one sample and 2.9 mV above it in another, which alone moves the
figure by 3.5% at every gain. The charge of C_S's top-plate wiring (Cw_ST, 15 fF, from the
signal level to X, about 8 fC) and the transfer switches' charge (about 7 fC) add a fixed part.

Fix: the bench reads the gain between 0.2 V and 0.4 V of difference and prints the output at
zero difference apart (out_offset_G_mv). signoff sim runs/mismatch/mismatch.toml gain --corner
tt, 20 samples: gain error -3.06 to -3.19% at gain 1 (sigma 0.038%) and -3.07 to -3.33% at
gain 4 (sigma 0.085%); output offset -9 to -30 mV at gain 1 (sigma 5.0 mV), -46 to -106 mV at
gain 4 (sigma 14.9 mV). Of the -3% left, C_S against twelve units (perimeter capacitance)
accounts for -1.1%; the rest is not split.

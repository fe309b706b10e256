# 020 Loop probe at the OTA input misreads the transfer phase

What failed: a Tian probe placed at the OTA's INN pin (in a private copy of gainstage) gave a loop gain in the transfer phase whose phase went from 0 to +90 degrees between 100 Hz and 100 kHz at gain 1, and 8.5 dB too much gain at gain 4. A margin read from it was meaningless. A first bench that took T as the plain product of the two port ratios at X and VOUT disagreed as well (61.7 deg in auto-zero where the probe gave 66 deg).

Cause: in transfer, C_S and C_R tie X to V_CM, and V_CM is the OTA's INP. Through the 4.5 kOhm of the refgen buffer, V_CM moves by about 0.6% of X at 100 kHz, which is more than the residual signal at INN when the loop gain is large. A probe at INN leaves this positive path closed, and on its own that path has a loop gain near 2. The plain product also counts C_F and the auto-zero switch, which couple X and VOUT both ways, as loop gain.

Fix: the bench takes the impedance matrix of X and VOUT from two current injections and prints the return ratio of the non-reciprocal part of the coupling, T = z12 (z12 - z21) / (z11 z22 - z12^2). Every path from VOUT back into the OTA passes X and VOUT, so both loops are cut. With V_CM made ideal, this agrees with a full Tian probe at INN within 0.5 deg and 1.5% in unity-gain frequency for auto-zero, gain 1 and gain 4.

Run: own copies of the tt loop deck in /tmp, one with the probe inserted at INN and one with an ideal V_CM, compared with `signoff sim signoff/amilog.toml loop --corner tt`.

# Noise bench: amplifier at a rail in the transfer phase

What failed: chain_noise read 303 uV at tt and 521 uV at ff_hot. At tt the transfer phase's
output noise was 0.9 nV/rtHz, flat: far too little for the amplifier alone.

Cause: in the transfer phase the summing node X has no DC path. The bench's 1e12 Ohm to ground
on every node (`.option rshunt`) was its only DC path, so the operating point put X at 0.13 V and
VOUT at 3.3 V at tt (printed with `op` before the transfer `.noise`). A railed amplifier passes
no noise, so the tt, ss_cold and ss_hot figures were too low. At ff_hot the leakage put it
elsewhere and the figure was too high.

Fix: a noiseless conductance (a G source, 1 nS) from VOUT to X in the noise bench holds the
summing node at the auto-zero level (VOUT 0.72 V, X 0.754 V, V_CM 0.756 V at ff_hot). The
transfer phase then reads 379 uV at ff_hot (before: 410 uV). The bench prints that operating
point in its log. The corrected figure is above the 400 uV limit; see signoff/pending.

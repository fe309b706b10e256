# Test input loop at 59.7 deg with slow transistors and fast passives

What failed: make crossings (runs/crossings/20261223-1910.log) gave testin_stability 59.68 deg at
ss_cold_bcs (20 nA pin current, 12 pF), under the 60 deg row.

Cause: the regulated cascode's second pole is at AMP, whose resistance is the amplifier load's
and XMA's output conductance at 10 uA. At 20 nA the crossover (0.94 MHz) sits close to it.

Fix: the amplifier load XMPL 8 um to 10 um, 12.5 uA. Both conductances grow with the current
while XMA's gm grows less (moderate inversion), so the second pole moves out more than the
crossover. signoff sim runs/crossings/crossings.toml loop_aux: ss_cold_bcs 61.9 deg, crossover
0.97 MHz, tau_pin 0.206 ms; ff_hot_wcs 67.1 deg, tau_pin 0.258 ms (limit 0.3 ms). The current
flows in test mode only.

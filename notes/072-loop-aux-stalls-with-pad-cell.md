# 072 loop_aux did not finish with the pad cell

What failed: loop_aux at tt with the kit's pad cell on the pin ran out of signoff's 30 minutes.
The loop-gain part had finished (phase margin 61.4 deg at 20 nA and 12 pF, 98 deg at 20 uA).

Cause: the bench's `.option abstol=1e-16`, set so that the default 1 pA would not swamp the 20 pA
node current. With sixteen pixels and the pad cell it held the time step near 0.2 ns: 2 us of the
pin-step transient took 4 minutes 15 seconds at tt. With abstol 1e-14, as the column benches use,
the same 2 us took 1.6 seconds, and 1e-14 A is still 0.5% of the 2 pA node step.

Fix: abstol 1e-14. The whole bench now runs in 3.3 minutes at tt (`signoff sim
signoff/amilog.toml loop_aux --corner tt`), and about 8.5 minutes at the other corners while the
machine was shared.

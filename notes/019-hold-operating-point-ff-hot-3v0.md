# Hold bench read 1.09% ringing at ff, 3.0 V, 70 C

What failed: make crossings (runs/crossings/20261223-1910.log) gave hold_ringing 1.09% at
ff_hot_3v0, gain 1, at every output level, over the 1% row. The noise bench at ff_cold_3v6 gave
no figure: its operating point failed.

Cause: not a ring. At gain 1 the hold bench's operating point failed (dynamic and true gmin
stepping and source stepping all failed) and ngspice went on from a transient operating point,
which left V_CM at 0.728 V instead of 0.750 V and still rising 4.6 mV/us through the V_CM
filter (XMRP and XCPR, 3 to 4 us). X follows V_CM and the output drifted 3.9 mV/us, which the
bench reads as the ring left 20 ns after the step. At gain 4 the operating point converged and
the output was flat.

Fix: `itl1=1000` in the [spice] options of signoff/amilog.toml (100 Newton iterations before
the stepping methods, by default). The operating point then converges directly to V_CM 0.7498 V.
signoff sim runs/crossings/crossings.toml hold --corner ff_hot_3v0: 0.281% (gain 4 the worst,
gain 1 0.030%); noise --corner ff_cold_3v6: 262.6 uV. hold at ff_hot is unchanged (0.274%).
It does not mend the column's operating point at ss_cold (notes/017), whose rshunt retry stays.

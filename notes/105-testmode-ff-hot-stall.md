# 105 Testmode stalls at ff_hot on the pad cell's diode

Failure: with five tester and five photodiode log frames, the testmode bench's analog pass at
ff_hot stops at 13.6 ms with "Timestep too small" on the pad cell's diode
(d.xtst.xpad.xdcndiode.xdcdiode[0].d1). signoff runs it again with reltol 8e-5, which passes and
costs about 440 s. It happened in both clean-clone CI runs of the two-position window (commits
69d58ab and 3788f48) at the same time point.

Cause: not found yet.

Fix: none yet. The retry keeps the figures (testmode_slope 0.363%, testmode_window 594.5 mV at
ff_hot in the CI run of 3788f48), and the retry is the main cost above the earlier CI time.

# CI over 30 minutes: time steps of 1 us and the logic pass's load

What failed: the clean-clone CI of a570a69 took 2117 s on 8 cores, over the 1800 s that the
project keeps to; the test mode bench alone was 5387 s of the 15,760 s of run time.

Cause, two parts.
- Every long deck had `.tran 1u STOP`, and ngspice takes the smaller of TSTEP and STOP/50 as the
  largest step, so the quiet part of each frame ran at 1 us steps. In testmode at tt, 29,400 of
  the 65,547 time points were these (exactly 100 points in each quiet 100 us).
- Pass 1 of the sequenced benches loaded the route with the 13 level shifters, 221 transistors
  that are evaluated at every clock edge. Pass 1 of testmode took 357 to 384 s a corner.

Fix.
- The long decks give a largest step of 10 us (`.tran 1u STOP 0 10u`). The breakpoints of the
  replayed and held drivers still put a point on every edge, and the step is held by the
  truncation error elsewhere. Same netlists at tt (signoff sim, one bench at one corner):
  testmode 39,201 points, 620 s, slope_err_pct 0.571 (0.571 before), linear_gain_err_pct 2.36
  (2.32), testmode_window 249.3 mV (249.5); slope 156.28 mV/dec (same); knee_ratio 3.854
  (3.861); function 152.8 mV (same).
- Pass 1 loads each route with 21 fF, the level shifter's input charge over VDD_D (21.1 fF at
  tt, 19.2 fF at ss, 0 C, VDD_D 1.08 V, 22.8 fF at ff, 70 C, VDD_D 1.32 V). A first try on 3 ms
  of the test sequence at tt, with 12 fF, ran in 7.6 s instead of 50.4 s. With 21 fF, over the
  whole test sequence at tt, the driver edges moved by at most 31 ps against the CI run's pass with
  the shifters, and the pass took 23 s (357 to 384 s a corner in the CI run, under load). Pass 2
  keeps the real shifters.

Tried and dropped: testmode split into a tester half and a photodiode half, each from the
sequencer's reset and run in parallel (14.7 ms each). At tt both halves stopped with "timestep
too small" 1.2 to 1.9 us into their first log frame, at the pad cell's diodes (half 2 has no test
at all), and every retry failed the same way; the cause was not found and the single run was kept.

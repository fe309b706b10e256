# Long column runs stopped with "timestep too small" at node vrst

What failed: the knee bench stopped at 7.323 ms at ff_hot and 1.045 ms at tt, and the column,
column_typ and testmode benches stopped in their column pass, each with "Timestep too small ...
trouble with node vrst", at a step of 1.25e-18 s.

Cause: the stops fell on the row-select edge before the signal sample (7.323 ms is cycle 1024
of frame 6). With row select off through the integration, the column sink pulls the column line
to ground and the follower's output floats on femtoampere currents. The first step after RS
rose then never converged. The node named is only the first of the list; the failing evaluation
is elsewhere. Runs that showed it at tt, all to 13 ms:

| change | result |
|---|---|
| abstol 1e-14 (default 1 pA) | stop moved to 12.568 ms |
| abstol 1e-15, maxord 1 or 2, trtol 1, chgtol 1e-18, itl4 50 or 200, reltol 1e-3, tmax 10 us, method trap, 20 ns edges | stop at another edge |
| rows 1 to 15 removed, testin removed, refgen off VRST | stop at 7.323 ms |
| a clamp holding the idle line at 0.1 V | stop at the next SHS edge |
| RS held on through the frames | no stop, 25 ms at tt and at ff_hot |

Fix: the sequencer holds RS from the first reset cycle to the end of the frame, and
benches/include/controls.inc does the same. The line is then always driven by the pixel, and
the only RS edges fall in reset, where PH is held at VRST. The sink's 3 uA now flows through
the integration too. `.option abstol=1e-14` stays in benches/include/column_bench.inc, because
the photodiode node carries 1 fA; in every bench it stalled the logic pass of the sequenced
benches, so it is kept out of signoff/amilog.toml.

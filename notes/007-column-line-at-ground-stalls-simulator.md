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

Fix, first part: the sequencer holds RS from the first reset cycle to the end of the frame, and
benches/include/controls.inc does the same. The line is then always driven by the pixel, and
the only RS edges fall in reset, where PH is held at VRST. The sink's 3 uA now flows through
the integration too.

That was not enough. The next full run stopped the same way at the SHR edge (slope at tt,
4.188 ms, and three of the twenty fpn samples at 2.09 ms) and in the first frame of testmode at
tt (6.7 us). Rerun of the slope deck at tt to its full length: it stopped as in CI as it was,
and ran through with any one of abstol at its default, reltol 1e-3, 15 pF on VRST and VLOG, or
0.1 fF on every node (cshunt). A shorter .tran of the same deck ran through unchanged, so the
stop depends on the step sequence, not on the circuit's state.

Fix, second part: benches/include/column_bench.inc gives VRST and VLOG the 15 pF of the analog
pad that brings them onto the chip, and sets `.option abstol=1e-14`, because the photodiode
node carries 1 fA. In every bench abstol stalled the logic pass of the sequenced benches, so it
stays with the column benches and out of signoff/amilog.toml. The 0.1 fF on every node was
tried as well and dropped: it made the operating point of the column bench fail at ss_cold
(three attempts), and the run passed without it. Stops that remain are handled as in
notes/011-retry-of-stalled-runs.md.

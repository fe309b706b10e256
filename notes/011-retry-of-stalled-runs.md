# Long column runs still stopped at random edges

What failed: after notes/007, a whole run still lost about one long run in ten with "Timestep
too small ... trouble with node vrst": knee at ff_hot (10.47 ms) and ss_hot (4.19 ms), one fpn
sample (2.09 ms), the column pass of column at ss_cold, and the column pass of testmode at
ff_hot, 6.68 us into its first frame. Each of these had run through in an earlier run with a
slightly different deck.

Cause: not found. VRST is only the first free node of every deck, so the stop is a failed
Newton step on the whole circuit, not a fault at that node. The testmode stop at ff_hot repeats
in 13 s. Removing the tester, rows 1 to 15, testin, or the options abstol and cshunt each let the
whole run through, and so did a shorter .tran of the same slope deck. Saving every node showed
nothing out of range before the stop, only the test input's start-up.

Fix: the long benches (slope, knee, fpn, supply, column, column_typ, testmode) run through
benches/cosim.py. A run that stops with "timestep too small" is run again with reltol 8e-5,
then 1.25e-4, around the header's 1e-4; any other failure, or a third stop, fails the bench.
Every attempt keeps its deck and log in the run folder, and retries.log lists them.

In the first whole run with retries, six runs stopped once and one (column at ss_cold) three
times; that one was an operating point that failed with 0.1 fF on every node, since dropped
(notes/007).

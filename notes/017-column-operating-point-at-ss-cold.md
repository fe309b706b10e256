# Column operating point failed at ss_cold

What failed: in the CI run of a570a69 the column bench at ss_cold gave no figure. Pass 2 (the
column with the sequencer's drivers replayed) stopped at its first operating point: dynamic and
true gmin stepping and source stepping failed, then "Timestep too small; initial timepoint:
trouble with node vrst". The two retries with reltol 8e-5 and 1.25e-4 failed the same way. The
same bench had passed at ss_cold an hour earlier (131.3 mV), before the window replica's current
was raised by a third (runs/attempts/testmode_window.md).

Cause: the whole column's operating point at ss_cold is marginal. With the replica's old current
the gmin and source stepping also failed, and ngspice went on from a transient start; with XMD5 at
1.25 to 1.4 um it stopped. abstol 1e-13 or 1e-12, gmin 1e-13, itl1 1000, more gmin or source
steps and method=trap did not help. The nodes that float at DC are the pA-level diode stacks of
the window replica (VDD and VRST in sevenths) and the plates that the open switches leave.

Fix: benches/cosim.py gives a run whose operating point still fails a last try with
`.option rshunt=1e15` (1e15 Ohm from every node to ground, about 3 fA at 3 V). With it the
operating point converges by dynamic gmin stepping; 1e12 and 1e14 also converged, 1e16 and 1e17
did not. Only runs that fail otherwise use it, and their retries.log says so.

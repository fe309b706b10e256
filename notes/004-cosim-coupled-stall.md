# Sequencer co-simulated inside the column stalled

- Failed: with the d_cosim sequencer driving the column in one transient, the runs stopped at switching edges with "timestep too small" (every node nan) or with "time reversal in Icarus Shim VPI", at every corner and with every solver setting tried (gear and trap, Sparse and KLU, reltol 1e-3, abstol 1e-10, maxord 1, rshunt, an analog or a digital clock, slower driver edges).
- Cause: d_cosim advances Icarus once a time step has converged, but ngspice can still reject that step on its truncation error. Icarus can't step back, so the two simulators part. Edges in a small circuit (sequencer, kit drivers, level shifters) pass; in the whole column the rejections are frequent.
- Fix: the sequencer has no analog input, so the sequenced benches (column_typ, column, testmode) run in two passes through benches/cosim.py. Pass 1 co-simulates the RTL with its kit drivers, the route and the level shifters as load; pass 2 replays each driver's waveform into the same route and the column. The long benches (slope, knee, fpn, supply) take the frame from held sources with few edges (benches/include/controls.inc), which follows the sequencer's frame table.
- Shown by: `signoff sim signoff/amilog.toml slope --corner tt,ss_cold,ss_hot,ff_hot` with the sequencer in the loop (all four stopped) and `signoff sim signoff/amilog.toml column --corner tt` in two passes (134 mV smallest decade step).

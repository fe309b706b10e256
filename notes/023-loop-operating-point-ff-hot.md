# 023 Loop bench operating point fails at ff_hot

What failed: `signoff sim signoff/amilog.toml loop --corner ff_hot` stopped with "Transient op failed, timestep too small" after gmin and source stepping had failed, and every node read nan.

Cause: in both phases the sampling switches and XS are open, so the plates of C_S and C_R that are not on X float at DC. The solver has only junction leakage to place them, and at ff_hot it did not converge. The same deck converged at tt, ss_cold and ss_hot.

Fix: the loop and settle benches set `.options rshunt=1e12`. At that value the shunt moves a 1 pF sample by less than 1 uV over a 2 us run, and it is 60 dB below the 1 GOhm path that sets X in the loop bench.

Run: the operating point of the ff_hot loop deck alone, with and without rshunt, outside signoff.

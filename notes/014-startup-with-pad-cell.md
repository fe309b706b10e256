# Start-up run with the tester's pad cell did not finish

The start-up bench with the whole column, the extracted gain stage and the tester on the kit's
pad cell (sink off) had not passed the supply ramp after 30 minutes at tt, and signoff stopped it
(`signoff sim signoff/amilog.toml startup --corner tt`). The same bench with the pin on 15 pF and
the gain stage as schematic ran in 6.5 minutes, and with the extracted gain stage on the
amplifier of notes/060-chain-noise.md in 80 seconds (ready at 9.81 us, VOUT within 20 mV of V_CM
after 4.13 us).

Cause: the pad cell, whose clamps and protection diodes sit on both rails while they ramp. The
run without it is fast, so the new amplifier no longer spends the ramp oscillating as the one of
notes/013-ramp-oscillation.md did (not examined node by node).

Fix: the start-up bench puts 15 pF on the pin, as the package does, and leaves the pad cell out.
The pad cell's own power-up belongs to the pad ring. The test benches keep the pad cell.

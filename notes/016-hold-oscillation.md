# Gain stage oscillated in the hold after the transfer

What failed: the column runs at ss_cold and ss_hot crawled after a frame's transfer
(notes/015-ci-slow-at-ss-with-extracted-core.md), and the CI run of 26a97e2 took 5710 s. Saving
every node of the slope deck at ss_cold (schematic gain stage, 3.1510 to 3.1545 ms) showed no
numerical chatter but a real oscillation: as XFER opened at 3152 us with VOUT at 1.63 V (gain 1),
VOUT, X and the amplifier's gate nodes rang at 256 MHz and grew to 1.5 V peak to peak within
60 ns; the ring went on at 300 MHz and 0.5 V through the next auto-zero. The sub-millivolt
motion on device-internal nodes seen first was this ring coupled through gate capacitance.

Cause: the nulling resistors in series with the compensation capacitors (transmission gates,
0.5 kOhm near V_CM and 1.5 kOhm at the top of the swing). The capacitors feed the sources of the
cascodes, so the inner loop output device -> capacitor -> cascode -> gate node -> output device
is two integrators; the series resistance put the capacitor's corner near 60 MHz, below that
loop's crossing, and took away its damping. A gain stage alone in the hold (AZ and XFER open,
gain 1, ss_cold, output stepped by a charge taken from X) rang at 278 MHz with a damping ratio of
0.02 at 1.62 V and kept oscillating at 2.2 V; with the resistors shorted it did not ring at
0.44, 1.62 or 2.2 V. The loop bench did not see it: it probes the loop through X, and its
return ratio read 86 to 89 deg for every phase, the hold included.

Fix: the capacitors go straight from the output to the cascodes' sources (no right-half-plane
zero to cancel there), and grow from 0.85 to 1.13 pF for main-loop phase margin at the fast
corner. Figures (extracted core): loop 66.6 deg at ff_hot, 65.8 at ff_hot_3v0; settling 224.8 ns
at ss_hot (`signoff sim signoff/amilog.toml settle --corner ss_hot`); the slope run takes about
150 s at tt, ss_hot and ff_hot. A new bench, hold, sets the output in the hold at three levels
at gains 1 and 4, then steps it by 50 mV and prints the ring left 20 ns after that step (row
hold_ringing, at most 1%). It reads 0.26% at ss_cold on the new amplifier and 92.8% on the old
one. The loop bench also prints the hold at gains 1 to 4 and the auto-zero at gain 1.

# Gain stage oscillates in auto-zero during the supply ramp

The start-up bench with the whole column took 6.5 minutes at tt, and 40,000 of its 44,000 time points
fell between 4 and 8 us of the 10 us ramp, at steps near 30 ps. Saving every node over that window
showed the gain stage in auto-zero (unity feedback) swinging by about 1 V at VOUT, with the class-AB
control gates (gate_p, gate_n) moving by up to 1 V, while VDD rose from 1.5 to 2.6 V. It stops once
the supply passes about 2.6 V, and the column then settles to its expected state.

Cause: below about 2.6 V the cascode and class-AB biases of the amplifier collapse, the folding and
mirror poles fall, and the auto-zero loop, closed from the start, loses its margin.

The run that found it: `signoff sim signoff/amilog.toml startup --corner tt`, then the same deck to
5.2 us with every node saved.

Status: with the amplifier of notes/060-chain-noise.md (own sink bias, 1 pF on each bias gate,
0.85 pF compensation) the start-up run at tt takes 80 seconds in place of 6.5 minutes, and VOUT is
within 20 mV of V_CM 4.13 us into the ramp, so the ramp is no longer spent oscillating. The ramp
was not examined node by node again.

# Row select out of gate drive near the reset level

The row select (1 um / 0.45 um, gate at VDD) ran short of gate drive when the photodiode node sat near
the reset level. A DC sweep of pixel, colsrc and bias at ss_cold gave a readout gain COL/PH of 0.827 at
PH 2.0 V, 0.769 at 2.8 V and 0.692 at 2.9 V, while the follower alone holds 0.84. Integration starts
60 to 70 mV above VRST because of the reset release, so the knee bench fitted its low-light line where
the readout was compressed, and knee_ratio came out high at the ss corners.

Cause: the row select's source sits near 1.8 V, so its body effect leaves little overdrive with the
gate at a 3.0 V supply, and a 1 um device needs all of it at 3 uA.

Fix: the row select is 8 um, one finger. The drop at 2.9 V was swept with the same deck for 1, 4, 8
and 16 um:

| width | drop at ss_cold | drop at ss_hot | drop at tt | gain at 2.9 V, ss_cold |
|---|---|---|---|---|
| 1 um | 36.5 mV | 47.3 mV | 17.6 mV | 0.692 |
| 4 um | 10.5 mV | 13.0 mV | 4.4 mV | 0.793 |
| 8 um | 6.4 mV | 7.3 mV | 2.4 mV | 0.810 |
| 16 um | 3.3 mV | 3.7 mV | 1.2 mV | 0.826 |

The bench readout prints the drop at 2.9 V and the gain at 2.85 V on the pixel subcircuit, with the
project row row_select_drop (at most 10 mV). `signoff sim signoff/amilog.toml readout --corner ss_cold`
gives 6.4 mV and a gain of 0.824 at 2.85 V (schematic).

Drawn in two fingers (8 um, ng=2), the same width stalled the knee run at tt with "timestep too
small" on node vrst at the 2.4 V run's third signal sample, at reltol 1e-4 and 8e-5 alike. One finger
and 6 um in two fingers both ran through that point, so the row select is one finger.
